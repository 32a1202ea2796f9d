enstak whole receiver through the channel filter, one tone

* tone=1: 403.5 MHz (signal), tone=-1: 400.5 MHz (image), 1 mV available (-50 dBm), lo at 402 MHz from t = 0
* the tone rises over a 3 us raised cosine: a tone switched on at once rings the filter's passband
* poles, which decay with about 2 us, and at 6 us left the image reading 49 dB where the composition
* reads 61; window 6.0 us to 6.6667 us, one period of the if
* build/receiver_nodeset.spice, which make receiver writes, starts the filter's operating point
.param vdd=1.8 vstart={vdd} tramp=1n
.param tone=1 code=16
.param va1={tone > 0 ? 1m : 0} f1=403.5e6 va2={tone < 0 ? 1m : 0} f2=400.5e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam tone={tone}
.csparam code={code}

.include ../netlist/enstak.spice
.include ../netlist/receiver.spice
.include parts/supply.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/mode.spice
.include trim/code.spice
.include ../build/receiver_nodeset.spice

* rf port, the tone's emf twice the available voltage
.param tramp_tone=3u
brf port_e 0 v=2*({va1}*sin(6.283185307*{f1}*time) + {va2}*sin(6.283185307*{f2}*time))
+ * (time < {tramp_tone} ? 0.5*(1 - cos(3.141592654*time/{tramp_tone})) : 1)
rport port_e port 50
vsense port balun_p dc 0

* the divider's latches start resolved, as in the other benches
.ic v(xdut.xfront.xlo.master_p)={vdd} v(xdut.xfront.xlo.master_n)=0 v(xdut.xfront.xlo.slave_p)=0
+ v(xdut.xfront.xlo.slave_n)={vdd}


* next stage at the if pins, and the filter outputs' load
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p
coutip outip 0 2p
coutin outin 0 2p
coutqp outqp 0 2p
coutqn outqn 0 2p

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode trim4 trim3 trim2 trim1 trim0 outip outin outqp outqn ifip ifin ifqp ifqn
+ enstak_receiver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the parameters this run had, for the post script where signoff does not name them
print tone code > receiver_params.txt

save v(outip) v(outin) v(outqp) v(outqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 50p 6.6667u 0 50p
wrdata receiver.txt v(outip) v(outin) v(outqp) v(outqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
