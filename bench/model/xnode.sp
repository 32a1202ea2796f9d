enstak model, admittance of the x nodes in each lo state, full mode

* the quad gates are held at the measured plateau levels of the four lo states
* and the rf pins at their dc level, so the rf current that the lna delivers
* meets only the x node. an ac current drives xp and xn in antiphase.
* held, one quad device would pull its load down by a whole tail, so sources
* hold the if loads at their running level, where the lo's average current holds them.
* the generator is left out and the gates are driven by sources, so no .nodeset
* is needed here.
.include header.spice
.include cells.spice
.include model_bias.spice
.include model_lo_states.spice
.param vstart={vdd} tramp=1n
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include bench/parts/supply.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

* cells as in the top level
xref vdd 0 mode xr ilob iota isf isfq ixt enstak_reference
xrep vdd vddlo 0 ilob iota ixt xr xr lo_bias lo_bias gp gn enstak_replica_bias
xcore vdd 0 rfp rfn gp gn lip lin lqp lqn yip yin yqp yqn enstak_core
xbufi vdd 0 isf yip yin ifip ifin enstak_if_buffer
xbufq vdd 0 isfq yqp yqn ifqp ifqn enstak_if_buffer

* lo gates, rf pins and if loads
vlip lip 0 {v_lo_bias}
vlin lin 0 {v_lo_bias}
vlqp lqp 0 {v_lo_bias}
vlqn lqn 0 {v_lo_bias}
vrfp rfp 0 {v_rfp}
vrfn rfn 0 {v_rfn}
vyip yip 0 {v_yip}
vyin yin 0 {v_yip}
vyqp yqp 0 {v_yip}
vyqn yqn 0 {v_yip}

* differential test current into the x nodes
ixp 0 xcore.xp dc 0 ac 1
ixn 0 xcore.xn dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let state = 0
let count = states
while state < count
  foreach gate lip lin lqp lqn
    set level = {$gate}_{$&state}
    let value = $level
    alter v{$gate} dc = $&value
  end
  op
  print v(xcore.xp) > xnode_op_{$&state}.txt
  ac lin 1 403.5e6 403.5e6
  let x_real = real(v(xcore.xp))
  let x_imag = imag(v(xcore.xp))
  print x_real x_imag > xnode_{$&state}.txt
  let state = state + 1
end
.endc
.end
