.subckt enstak_lo_generator VDDLO VSS LO2P LO2N LO_BIAS LIP LIN LQP LQN

* input coupling
XCNP gate_np LO2P sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, ten times the n gate and its loop devices
XCPP gate_pp LO2P sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF against the 1.2 um2 p gate; larger slows the duty loop
XCNN gate_nn LO2N sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCPN gate_pn LO2N sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRNP bias_n gate_np VSS sky130_fd_pr__res_high_po w=0.35 l=75 $ about 70 kohm, far above the coupling reactance; sets the duty loop's range
XRPP bias_p gate_pp VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRNN bias_n gate_nn VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRPN bias_p gate_pn VSS sky130_fd_pr__res_high_po w=0.35 l=75

* input bias
XRBN VDDLO bias_n VSS sky130_fd_pr__res_high_po w=0.35 l=640 $ about 2 uA a leg at tt into half-size diodes, the gates' bias as before
XBN bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP bias_p bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP bias_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=640

* input inverters
* no keeper on the slow stage-1 nodes, because its hysteresis moved each edge
* by its own amount. the cross-coupled pair in the second stage holds the
* clocks complementary, also with the lo absent.
X1NP stage1_p gate_np VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short and wide for a fast edge into the drivers, its own n and p mismatch sets the duty
X1PP stage1_p gate_pp VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X1NN stage1_n gate_nn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1PN stage1_n gate_pn VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverters
X2NP stage2_p stage1_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2PP stage2_p stage1_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
X2NN stage2_n stage1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2PN stage2_n stage1_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* the cross-coupled pair makes the latches see clock and clock_b switch at one
* instant; a gap or overlap between them skews the latches' rise against fall.
XXNP stage2_p stage2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXPP stage2_p stage2_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXNN stage2_n stage2_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXPN stage2_n stage2_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock drivers
X3NN clock stage2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the eight clock gates of both latches
X3PN clock stage2_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X3NP clock_b stage2_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3PP clock_b stage2_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master latch
* a cross-coupled pair holds each latch in place of clocked hold stages. on a write the
* nmos stack pulls one output down and the pair lifts the other, so the rising output
* follows the falling one by the pair's delay. with clocked hold stages each output rose
* on its own pmos stack, which at sf, -40 C and 1.62 V trailed the other's fall by 250 ps
* and cut the pulses to 21 %.
XMWPPD mwp_up slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ smallest stacks, the pair is all they overturn
XMWPPC master_p clock_b mwp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWPNC master_p clock mwp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWPND mwp_down slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWNPD mwn_up slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWNPC master_n clock_b mwn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWNNC master_n clock mwn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWNND mwn_down slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKPP master_p master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair, still divides a 1005 MHz input at slow
XMKPN master_p master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNP master_n master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNN master_n master_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
XSWPPD swp_up master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWPPC slave_p clock swp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWPNC slave_p clock_b swp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWPND swp_down master_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWNPD swn_up master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWNPC slave_n clock swn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWNNC slave_n clock_b swn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWNND swn_down master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKPP slave_p slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKPN slave_p slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKNP slave_n slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKNN slave_n slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase buffers
* each phase is high for a quarter period, the and of one master and one slave output, so only
* one quad device of a tail conducts at a time and its noise cannot steer current into the
* other channel. the input that turns a phase on drives the upper nmos of every nand, and each
* latch output drives one upper and one lower gate, so all four paths and loads are alike.
* the on edge of a pulse passes the nand's series nmos and the buffer's pmos, the off edge
* the nand's pmos and the buffer's nmos. the sizes give both edges a like share of nmos and
* of pmos delay, so a skewed process moves them together and the width holds from sf to fs.
XAIPN1 drive_ip master_p nand_ip VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow series pair, its fall matches the buffer's nmos in the off edge
XAIPN2 nand_ip slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAIPP1 drive_ip master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ its rise matches the latch and buffer pmos in the on edge, and sets 25 %
XAIPP2 drive_ip slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XBIPN buffer_ip drive_ip VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near equal rise and fall into the coupling at tt
XBIPP buffer_ip drive_ip VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XAQPN1 drive_qp slave_n nand_qp VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAQPN2 nand_qp master_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAQPP1 drive_qp slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XAQPP2 drive_qp master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XBQPN buffer_qp drive_qp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBQPP buffer_qp drive_qp VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XAINN1 drive_in master_n nand_in VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAINN2 nand_in slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAINP1 drive_in master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XAINP2 drive_in slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XBINN buffer_in drive_in VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBINP buffer_in drive_in VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XAQNN1 drive_qn slave_p nand_qn VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAQNN2 nand_qn master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAQNP1 drive_qn slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XAQNP2 drive_qn master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XBQNN buffer_qn drive_qn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBQNP buffer_qn drive_qn VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* gate coupling and feed
XCIP LIP buffer_ip sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ about 74 fF against about 0.31 pF of quad gates and wire gives a near 0.18 V
XCIN LIN buffer_in sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCQP LQP buffer_qp sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCQN LQN buffer_qn sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XRIP LO_BIAS LIP VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 185 kohm, 70 ns with the gate node and 1.7 % droop in a half period
XRIN LO_BIAS LIN VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRQP LO_BIAS LQP VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRQN LO_BIAS LQN VSS sky130_fd_pr__res_high_po w=0.35 l=200


* duty-correction loop
* taps ahead of the coupling capacitors, one per buffer, pole near 25 MHz
XTIP buffer_ip sense_i VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kohm, 6 uW each; a longer body switches more capacitance
XTIN buffer_in sense_i VSS sky130_fd_pr__res_high_po w=0.35 l=100
XTQP buffer_qp sense_q VSS sky130_fd_pr__res_high_po w=0.35 l=100
XTQN buffer_qn sense_q VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCSI sense_i VSS sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ about 0.14 pF against 47 kohm
XCSQ sense_q VSS sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

* integrator
XOT ota_tail bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=12 l=0.6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1.4 uA, so the load's pole sits well above the crossover
XOA ota_d sense_q ota_tail VDDLO sky130_fd_pr__pfet_01v8 w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48 um2 for about 1 mV of offset, wide and short for headroom at 1.62 V
XOB vc sense_i ota_tail VDDLO sky130_fd_pr__pfet_01v8 w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XOLA ota_d ota_d VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long load, its gm small beside the pair's
XOLB vc ota_d VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCI vc VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ about 2.9 pF; at 0.94 pF the loop rang at ss, 85 C, 1.98 V

* lo-present detector
XDPU det bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.15 uA, far above the switches' leakage when hot
XCD det VDDLO sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ holds det at the supply through a ramp
XDS1 det clock pump VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for little leakage
XDS2 pump clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP pump VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ each clock period takes about 20 fF of charge off det
XDIN run det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIP run det VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDAN absent run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDAP absent run VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* while the lo is absent the taps are shorted, so they resume at their running level, and vc is
* held at the integrator's balanced output; a running integrator would flip the squarer's static
* state and clock the divider
XHIN sense_i absent sense_q VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold and wide, so the four taps leave little between the inputs
XHVC vc absent ota_d VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* actuator
* each side of the squarer gets its own share of the tail, sunk from both its n and p gates through
* their feeds, against a fixed half tail each. vc above ota_d raises the lo2p side's gates, lowers
* the lo2n side's and lengthens the clock's high time. ota_d also moves with the error, which adds
* a proportional path and the loop's zero.
XAT act_tail bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units of about 0.6 uA, long so the fixed halves match at any drain voltage
XAT2 act_tail bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAA act_n vc act_tail VDDLO sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom at 1.62 V
XAB act_p ota_d act_tail VDDLO sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XADN act_n act_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADP act_p act_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNP gate_np act_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKPP gate_pp act_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNN gate_nn act_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKPN gate_pn act_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNP gate_np bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit each, so the sides' common level stays put
XSPP gate_pp bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSNN gate_nn bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSPN gate_pn bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends enstak_lo_generator
