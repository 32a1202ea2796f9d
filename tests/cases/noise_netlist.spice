* top level as the noise bench runs it
vdd vdd 0 1.8
vsrc src 0 dc 0 ac 1
rport src RFP 50 dtemp=-10.15
rbal RFP RFN 400
xdut VDD 0 RFP RFN LOP LON MODE IFP IFN enstak

.subckt enstak VDD VSS RFP RFN LOP LON MODE IFP IFN
xcore VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN enstak_core $ lna and quads
xbuf VDD VSS ISF YIP YIN IFP IFN enstak_if_buffer ; followers
.ends

.subckt enstak_core VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN
* lna
xm1 XP GP
* a comment inside a continued line
+ RFP VSS sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=18
+ ad = 6.525 as=7.25 pd=75.22 ps=83.7   $ shared drains
* quad
xm3 YIP LIP XP VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=9 ad=13.05 as=14.5 pd=110.6 ps=123.5 ; drain on YIP
* load
xrl1 VDD YIP VSS sky130_fd_pr__res_high_po w=1 l=3.4
.ends

.subckt enstak_if_buffer VDD VSS ISF YP YN IFP IFN
xm9 VDD YP IFP IFP sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
