.subckt enstak_core VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN

* lna pair
xm1_1 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_2 XP GP RFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2 XN GN RFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* i and q quads
xm3_1 YIP LIP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4_1 YIN LIN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5_1 YIP LIN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6_1 YIN LIP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_1 YQP LQP XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_1 YQN LQN XP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9_1 YQP LQN XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10_1 YQN LQP XN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load resistors
xrl1a VDD rl1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl1b rl1 YIP VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl2a VDD rl2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl2b rl2 YIN VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl3a VDD rl3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl3b rl3 YQP VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl4a VDD rl4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.54
xrl4b rl4 YQN VSS sky130_fd_pr__res_high_po w=2.85 l=3.54

.ends enstak_core
