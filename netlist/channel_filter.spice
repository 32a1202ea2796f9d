.subckt enstak_channel_filter VDD VSS MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IFIP IFIN IFQP IFQN OUTIP OUTIN OUTQP OUTQN

* mode logic
xmode_inv_p sniff MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmode_inv_n sniff MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmode_buf_p full sniff VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmode_buf_n full sniff VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim inverters
xtrim4_p trim4b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_n trim4b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3_p trim3b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_n trim3b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_p trim2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_n trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_p trim1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_n trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_p trim0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_n trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias
* constant-gm cell in the input pairs' own device type, at the pairs' current density. every
* input pair's gm then goes as 1 / R of this res_high_po, and each ota's unit-gain frequency as
* 1 / (R Cc), the same poly x mim product as the filter's time constants and lead capacitors
xbias_unit pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ about 2 uA
xbias_wide ngate pbias bias_source VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=145.28 ps=163.44
xbias_res bias_source VDD VSS sky130_fd_pr__res_high_po w=0.69 l=77.33 $ 37 kohm
* l=8 on the nmos mirror: its output sits at VDD - 0.5 V, its diode at 0.8 V, and a shorter
* device lets the bias current, and with it the filter's gain, move with the supply
xbias_diode ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_mirror pbias ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias cut in sniff
xbias_off_p pbias full VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off_n ngate sniff VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick stays high until ngate rises, and is held low in sniff so that it never fights the cut
xkick_load_a kick_mid sniff VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=8, as l=20 fails the model check at ss and -40 C
xkick_load_b kick sniff kick_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_sense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_hold kick sniff VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick pbias kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input switches
xswitch_ip_n IFIP full ip VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_ip_p IFIP sniff ip VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_in_n IFIN full in VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_in_p IFIN sniff in VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_qp_n IFQP full qp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_qp_p IFQP sniff qp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_qn_n IFQN full qn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_qn_p IFQN sniff qn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode reference
* the otas hold their outputs at the common mode of their own channel's if pins, so the input
* resistors carry no dc and the level follows the followers over supply and process
xcm_ip ip cmref_i VSS sky130_fd_pr__res_high_po w=0.35 l=500.81 $ 500 kohm
xcm_in in cmref_i VSS sky130_fd_pr__res_high_po w=0.35 l=500.81
xcm_qp qp cmref_q VSS sky130_fd_pr__res_high_po w=0.35 l=500.81
xcm_qn qn cmref_q VSS sky130_fd_pr__res_high_po w=0.35 l=500.81

* integrators
xi1 VDD VSS pbias sniff cmref_i TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b i1a i1b i1p i1n enstak_filter_integrator
xi2 VDD VSS pbias sniff cmref_i TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b i2a i2b i2p i2n enstak_filter_integrator
xi3 VDD VSS pbias sniff cmref_i TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b i3a i3b i3p i3n enstak_filter_integrator
xq1 VDD VSS pbias sniff cmref_q TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b q1a q1b q1p q1n enstak_filter_integrator
xq2 VDD VSS pbias sniff cmref_q TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b q2a q2b q2p q2n enstak_filter_integrator
xq3 VDD VSS pbias sniff cmref_q TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4b trim3b trim2b trim1b trim0b q3a q3b q3p q3n enstak_filter_integrator

* i ladder
* a leapfrog rather than a cascade of biquads: three otas a channel for a third order, and the
* doubly terminated ladder's low sensitivity to the element values keeps the shape under trim
* g = 1, 2, 1 with equal capacitors: R0 = 252.6 kohm sets the 150 kHz low-pass edge, the middle
* integrator takes 2 R0, and the input resistor is 0.955 R0 / 2, which makes up the 0.4 dB that
* the otas' finite gain and the lead capacitors cost at the centre
xrin_ip ip i1b VSS sky130_fd_pr__res_high_po w=0.69 l=254.62 $ 120.6 kohm
xrin_in in i1a VSS sky130_fd_pr__res_high_po w=0.69 l=254.62
xr11_p i1p i1a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45 $ 252.6 kohm
xr11_n i1n i1b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xr21_p i2p i1a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45 $ 252.6 kohm
xr21_n i2n i1b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xr12_p i1p i2b VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02 $ 505.3 kohm
xr12_n i1n i2a VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xr32_p i3p i2a VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02 $ 505.3 kohm
xr32_n i3n i2b VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xr23_p i2p i3b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45 $ 252.6 kohm
xr23_n i2n i3a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xr33_p i3p i3a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xr33_n i3n i3b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45

* q ladder
xrin_qp qp q1b VSS sky130_fd_pr__res_high_po w=0.69 l=254.62
xrin_qn qn q1a VSS sky130_fd_pr__res_high_po w=0.69 l=254.62
xs11_p q1p q1a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs11_n q1n q1b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs21_p q2p q1a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs21_n q2n q1b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs12_p q1p q2b VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xs12_n q1n q2a VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xs32_p q3p q2a VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xs32_n q3n q2b VSS sky130_fd_pr__res_high_po w=0.69 l=1070.02
xs23_p q2p q3b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs23_n q2n q3a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs33_p q3p q3a VSS sky130_fd_pr__res_high_po w=0.69 l=534.45
xs33_n q3n q3b VSS sky130_fd_pr__res_high_po w=0.69 l=534.45

* frequency shift
* Rx = R0 / 10 moves every pole up by 1.5 MHz. q feeds i with the sign that passes the tone
* whose q leads i, and i feeds q with the opposite sign. the capacitor across each Rx leads
* by about the otas' own lag at 1.5 MHz, which would otherwise raise the pass band's q. the lead
* goes as Rx Cx and the lag as Cc / gm, which the bias cell makes R Cc, so one size holds at
* every corner
xxq1_p q1p i1b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32 $ 25.3 kohm
xcq1_p i1b q1p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxq1_n q1n i1a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xcq1_n i1a q1n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxq2_p q2p i2b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xcq2_p i2b q2p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxq2_n q2n i2a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xcq2_n i2a q2n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxq3_p q3p i3b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xcq3_p i3b q3p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxq3_n q3n i3a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xcq3_n i3a q3n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi1_p i1p q1a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci1_p q1a i1p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi1_n i1n q1b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci1_n q1b i1n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi2_p i2p q2a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci2_p q2a i2p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi2_n i2n q2b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci2_n q2b i2n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi3_p i3p q3a VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci3_p q3a i3p sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65
xxi3_n i3n q3b VSS sky130_fd_pr__res_high_po w=1.41 l=108.32
xci3_n q3b i3n sky130_fd_pr__cap_mim_m3_1 w=8.65 l=8.65

* outputs
* 4 kohm keeps the 2 pF load off the last otas' output nodes
xout_ip i3p OUTIP VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
xout_in i3n OUTIN VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
xout_qp q3p OUTQP VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
xout_qn q3n OUTQN VSS sky130_fd_pr__res_high_po w=0.69 l=7.37

.ends enstak_channel_filter

.subckt enstak_filter_integrator VDD VSS PBIAS SNIFF CMREF T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B SA SB OUTP OUTN
xota VDD VSS PBIAS SNIFF CMREF SB SA OUTP OUTN enstak_filter_ota
xbank_a VSS T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B SA OUTP enstak_filter_bank
xbank_b VSS T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B SB OUTN enstak_filter_bank
.ends enstak_filter_integrator

.subckt enstak_filter_bank VSS T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B SUM OUT

* fixed part, 0.74 of 4 pF nominal in two units
xcf_a SUM OUT sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05
xcf_b SUM OUT sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05

* binary bits, 0.69 / 31 of nominal for the lsb
* each switch sits at the virtual ground and scales with its capacitor. a bit that is off
* has its free plate tied to the output, so it neither floats nor loads the ota
xc0 n0 OUT sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xs0 n0 T0 SUM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh0 n0 T0B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 n1 OUT sky130_fd_pr__cap_mim_m3_1 w=9.29 l=9.29
xs1 n1 T1 SUM VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xh1 n1 T1B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 n2 OUT sky130_fd_pr__cap_mim_m3_1 w=13.19 l=13.19
xs2 n2 T2 SUM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xh2 n2 T2B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 n3 OUT sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xs3 n3 T3 SUM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh3 n3 T3B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 n4 OUT sky130_fd_pr__cap_mim_m3_1 w=26.54 l=26.54
xs4 n4 T4 SUM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xh4 n4 T4B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends enstak_filter_bank

.subckt enstak_filter_ota VDD VSS PBIAS SNIFF CMREF INP INN OUTP OUTN

* input pair
* lvt pmos in its own well, tied to the tail: no body effect, so the pair sits at the bias
* cell's current density and gm, and the tail keeps its headroom at 1.62 V and -40 C
* every mirrored device keeps the finger width of the device it copies, 8 um here and 0.42 um in
* the loads, because the kit's models are binned by finger width and a 4 um finger runs about
* 45 % more current than an 8 um one at the same gate drive
xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=145.28 ps=163.44 $ 8 uA
xin_p fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
xin_n fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
* loads in strong inversion: about 40 uS against 100 uS in weak inversion, which cuts their
* share of the noise by half. 4:1 to the cm diode, so the cm pair balances at the tail current
xload_a fa cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=4 ad=0.24 as=0.37 pd=2.84 ps=4.26
xload_b fb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=4 ad=0.24 as=0.37 pd=2.84 ps=4.26

* keep-alive
* with every output high the virtual grounds follow, the input pair cuts off and the
* common-mode loop loses control. 0.1 uA into each first-stage node turns the drive
* devices on from that state, so the filter cannot latch there at power-up
xkeep_a fa PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_b fb PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* 12 uA a side carries the integrating capacitor and the shift resistor at the peak in-band swing
xsource_p OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=24 ad=27.84 as=29.0 pd=217.92 ps=227.04
xsource_n OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=24 ad=27.84 as=29.0 pd=217.92 ps=227.04
xdrive_p OUTP fa VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=26.9 ps=40.4
xdrive_n OUTN fb VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=26.9 ps=40.4

* miller compensation
xzero_p fa zp VSS sky130_fd_pr__res_high_po w=0.35 l=2.85 $ about 1 / gm of the drive device
xzero_n fb zn VSS sky130_fd_pr__res_high_po w=0.35 l=2.85
xcc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 0.12 pF
xcc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* common-mode feedback
* output common mode against CMREF, steering the first-stage loads
xsense_p OUTP cms VSS sky130_fd_pr__res_high_po w=0.35 l=500.81 $ 500 kohm
xsense_n OUTN cms VSS sky130_fd_pr__res_high_po w=0.35 l=500.81
xsense_cp cms OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsense_cn cms OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* the sense pair is degenerated to about a third of its gm, so the loop crosses over well below the
* last otas' output pole with the 2 pF load behind 4 kohm
xcm_tail cmtail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ 1 uA
xcm_tail_ref cmtail_ref PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xcm_degen cmtail cmtail_ref VSS sky130_fd_pr__res_high_po w=0.35 l=149.59 $ 150 kohm
xcm_sense cmfb cms cmtail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_ref cmd CMREF cmtail_ref VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_diode cmfb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_dump cmd cmd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sniff clamps
xclamp_p OUTP SNIFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_n OUTN SNIFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends enstak_filter_ota
