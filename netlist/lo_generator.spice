.subckt enstak_lo_generator VDDLO VSS LO2P LO2N LO_BIAS LIP LIN LQP LQN

* input coupling
XCNP gate_np LO2P sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF, many times the 0.6 um2 n gate
XCPP gate_pp LO2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF against the 1.2 um2 p gate
XCNN gate_nn LO2N sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCPN gate_pn LO2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRNP bias_n gate_np VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kohm, far above the coupling reactance
XRPP bias_p gate_pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRNN bias_n gate_nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRPN bias_p gate_pn VSS sky130_fd_pr__res_high_po w=0.35 l=40

* input bias
XRBN VDDLO bias_n VSS sky130_fd_pr__res_high_po w=0.35 l=320 $ about 4 uA a leg at tt, less starves the edge at the crossing
XBN bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP bias_p bias_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBP bias_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=320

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
XMWPPD mwp_up slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ smallest stacks, the predriver ratio takes up their slower rise
XMWPPC master_p clock_b mwp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWPNC master_p clock mwp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWPND mwp_down slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWNPD mwn_up slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWNPC master_n clock_b mwn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMWNNC master_n clock mwn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWNND mwn_down slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHPPD mhp_up master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMHPPC master_p clock mhp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMHPNC master_p clock_b mhp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHPND mhp_down master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNPD mhn_up master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMHNPC master_n clock mhn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMHNNC master_n clock_b mhn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNND mhn_down master_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
XSWPPD swp_up master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWPPC slave_p clock swp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWPNC slave_p clock_b swp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWPND swp_down master_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWNPD swn_up master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWNPC slave_n clock swn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSWNNC slave_n clock_b swn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWNND swn_down master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHPPD shp_up slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSHPPC slave_p clock_b shp_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSHPNC slave_p clock shp_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHPND shp_down slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHNPD shn_up slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSHNPC slave_n clock_b shn_up VDDLO sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSHNNC slave_n clock shn_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHNND shn_down slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase buffers
* each phase is high for a quarter period, the and of one master and one slave output, so only
* one quad device of a tail conducts at a time and its noise cannot steer current into the
* other channel. the input that turns a phase on drives the upper nmos of every nand, and each
* latch output drives one upper and one lower gate, so all four paths and loads are alike.
XAIPN1 drive_ip master_p nand_ip VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ series pair at twice the inverter's width
XAIPN2 nand_ip slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAIPP1 drive_ip master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XAIPP2 drive_ip slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBIPN buffer_ip drive_ip VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XBIPP buffer_ip drive_ip VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XAQPN1 drive_qp slave_n nand_qp VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAQPN2 nand_qp master_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAQPP1 drive_qp slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XAQPP2 drive_qp master_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBQPN buffer_qp drive_qp VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XBQPP buffer_qp drive_qp VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XAINN1 drive_in master_n nand_in VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAINN2 nand_in slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAINP1 drive_in master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XAINP2 drive_in slave_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBINN buffer_in drive_in VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XBINP buffer_in drive_in VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XAQNN1 drive_qn slave_p nand_qn VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAQNN2 nand_qn master_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XAQNP1 drive_qn slave_p VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XAQNP2 drive_qn master_n VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBQNN buffer_qn drive_qn VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XBQNP buffer_qn drive_qn VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98

* gate coupling and feed
XCIP LIP buffer_ip sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ about 74 fF against about 0.31 pF of quad gates and wire gives a near 0.18 V
XCIN LIN buffer_in sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCQP LQP buffer_qp sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCQN LQN buffer_qn sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XRIP LO_BIAS LIP VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 185 kohm, 70 ns with the gate node and 1.7 % droop in a half period
XRIN LO_BIAS LIN VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRQP LO_BIAS LQP VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRQN LO_BIAS LQN VSS sky130_fd_pr__res_high_po w=0.35 l=200

.ends enstak_lo_generator
