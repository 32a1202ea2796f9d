enstak two-tone intermodulation, full

* tones of pin dBm available each at 403 and 404.5 MHz, lo at 402 MHz running
* if tones at 1 and 2.5 MHz, im3 at 401.5 MHz (if 0.5 MHz) and 406 MHz (if 4 MHz)
* window 0.5 us to 2.5 us, one period of 0.5 MHz; tones=1 turns the second tone off
.param vdd=1.8 vstart={vdd} tramp=1n
.param pin=-35 tones=2
.param va1={sqrt(2*50*1e-3*pwr(10, pin/10))} f1=403e6 va2={tones > 1.5 ? va1 : 0} f2=404.5e6 va3=0 f3=405e6
.param vlo=0.3 flo=804e6 tlo=0
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam pin={pin}
.csparam tones={tones}

.include ../netlist/enstak.spice
.include parts/supply.spice
.include parts/rf_port.spice
.include parts/balun.spice
.include parts/input_inductors.spice
.include parts/pads.spice
.include parts/lo.spice
.include parts/divider_state.spice
.include parts/mode.spice
.include parts/if_load.spice

xdut vdd vddlo 0 rfp rfn lo2p lo2n mode ifip ifin ifqp ifqn enstak

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the parameters this run had, for the post script where signoff does not name them
print pin tones > iip3_params.txt

save v(ifip) v(ifin)
tran 40p 2.5u 0 40p
wrdata iip3.txt v(ifip) v(ifin)
.endc
