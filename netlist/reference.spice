.subckt enstak_reference VDD VSS MODE IREP ILOB IOTA ISF ISFQ IXT

* beta multiplier core
* 100/1 keeps the unit device at Vgs - Vth of -60 mV or lower at the fast corner
xn_unit ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xn_wide pgate ngate wide_source VSS sky130_fd_pr__nfet_01v8 w=800 l=1 nf=160 ad=116 as=117.4 pd=846.4 ps=857
* about 13.7 kohm, 5 uA at tt
xres wide_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=58.5
* every PMOS mirror finger is 2/2 at 0.56 uA, so leg ratios are finger counts
xp_diode pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xp_mirror ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9

* start-up
* the 1:8 loop is regenerative at leakage level, so the clamp holds ngate down
* while startup is high and only xstart can bring the core up
xstart_load_a start_load VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.3 uA
xstart_load_b startup VSS start_load VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense startup ngate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 2 uA when running
xclamp_a ngate startup clamp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=20 gives nan at ss, -40 C
xclamp_b clamp startup VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart pgate startup VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the start overshoot

* mode logic
xmode_inv_p sniff MODE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmode_inv_n sniff MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmode_buf_p full sniff VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmode_buf_n full sniff VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* irep leg
* the stack legs keep 3 of 9 units on in sniff, the follower and ota legs 4 of 9. the
* switches sit on the drain side, so the mirror gate line keeps the same load in both
* modes and is never charge-shared with a parked gate line at a MODE edge.
xrep_on IREP pgate VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.93 pd=34.35 ps=38.93
xrep_unit rep_switch pgate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xrep_switch IREP sniff rep_switch VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ilob leg
xlob_on ILOB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.93 pd=34.35 ps=38.93
xlob_unit lob_switch pgate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xlob_switch ILOB sniff lob_switch VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* iota sink
xsink_feed sink_gate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink_diode sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota_on IOTA sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xota_unit ota_switch sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
xota_switch IOTA full ota_switch VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isf leg
xsf_on ISF pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsf_unit sf_switch pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xsf_switch ISF sniff sf_switch VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isfq leg
* the q followers carry no signal in sniff, so their whole leg switches off
xsfq_unit sfq_switch pgate VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xsfq_switch ISFQ sniff sfq_switch VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ixt leg
xxt IXT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
.ends enstak_reference
