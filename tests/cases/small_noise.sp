small front end for the noise figure of a schematic or an extracted core
* the test writes the kit's path in place of PDK_ROOT and puts the core under test in core.spice
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core.spice

* port and balun
vsrc src 0 dc 0 ac 1
rport src port 50
lbal1 port 0 0.5u
lbal2 rfp rfn 2u
kbal lbal1 lbal2 0.999

* input inductors
lin1 rfp 0 222n
rin1 rfp 0 5.6k
lin2 rfn 0 222n
rin2 rfn 0 5.6k

* bias and cross-coupling
vdd vdd 0 1.8
vg vg 0 0.8
rgp vg gp 20k
rgn vg gn 20k
ccp gp rfn 1p
ccn gn rfp 1p
vlo lo 0 1.2
rlip lo lip 20k
rlin lo lin 20k
rlqp lo lqp 20k
rlqn lo lqn 20k

xdut vdd 0 rfp rfn gp gn lip lin lqp lqn yip yin yqp yqn enstak_core
xbuf vdd 0 yip yin ifp ifn enstak_if_buffer

.subckt enstak_if_buffer VDD VSS YP YN IFP IFN
xmfp VDD YP IFP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
xmfn VDD YN IFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
rsp IFP VSS 20k
rsn IFN VSS 20k
.ends

.control
set num_threads=1
noise v(xdut.xp, xdut.xn) vsrc lin 1 402e6 402e6 1
print all > noise.txt
.endc
.end
