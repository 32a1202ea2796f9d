enstak model, quasi-static noise of the quad, loads and followers at the i output

* the lo gates are held at the measured levels of one lo state at a time, the
* four plateaus and instants through each edge, and .noise runs at the if. each
* state also gives the small-signal gain to the i output from a test current
* across each quad device, drain to source. ngspice has no periodic noise
* analysis, so the states are weighted by their measured durations afterwards.
* the generator is left out and the gates are driven by sources, so no .nodeset
* is needed here.
.include header.spice
.include cells.spice
.include model_bias.spice
.include model_states.spice
.param vstart={vdd} tramp=1n
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u

.include bench/parts/supply.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

* ngspice's klu solver, which the configurations choose, has no .noise, so this deck takes the sparse one
.option sparse

* cells as in the top level
xref vdd 0 mode xr ilob iota isf isfq ixt enstak_reference
xrep vdd vddlo 0 ilob iota ixt xr xr lo_bias lo_bias gp gn enstak_replica_bias
xcore vdd 0 rfp rfn gp gn lip lin lqp lqn yip yin yqp yqn enstak_core
xbufi vdd 0 isf yip yin ifip ifin enstak_if_buffer
xbufq vdd 0 isfq yqp yqn ifqp ifqn enstak_if_buffer

* lo gates and rf pins
vlip lip 0 {v_lo_bias}
vlin lin 0 {v_lo_bias}
vlqp lqp 0 {v_lo_bias}
vlqn lqn 0 {v_lo_bias}
vrfp rfp 0 {v_rfp} ac 1
vrfn rfn 0 {v_rfn}

* test currents, one for each drain and source pair of the quads
itest_yip_xp yip xcore.xp dc 0 ac 0
itest_yin_xp yin xcore.xp dc 0 ac 0
itest_yqp_xp yqp xcore.xp dc 0 ac 0
itest_yqn_xp yqn xcore.xp dc 0 ac 0
itest_yip_xn yip xcore.xn dc 0 ac 0
itest_yin_xn yin xcore.xn dc 0 ac 0
itest_yqp_xn yqp xcore.xn dc 0 ac 0
itest_yqn_xn yqn xcore.xn dc 0 ac 0

.control
set num_threads=1
let state = 0
let count = states
while state < count
  foreach gate lip lin lqp lqn
    set level = {$gate}_{$&state}
    let value = $level
    alter v{$gate} dc = $&value
  end
  noise v(ifip, ifin) vrfp lin 1 1.5e6 1.5e6 1
  print all > quad_noise_{$&state}.txt

  * one ac run for each test current
  foreach source itest_yip_xp itest_yin_xp itest_yqp_xp itest_yqn_xp itest_yip_xn itest_yin_xn itest_yqp_xn itest_yqn_xn
    alter $source acmag = 1
    ac lin 1 1.5e6 1.5e6
    let gain_real = real(v(ifip) - v(ifin))
    let gain_imag = imag(v(ifip) - v(ifin))
    print gain_real gain_imag > quad_gain_{$&state}_{$source}.txt
    alter $source acmag = 0
  end
  let state = state + 1
end
.endc
.end
