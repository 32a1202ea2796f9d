enstak model, quasi-static noise of the quad, loads and followers at the if

* the quad gates are held at one lo phase at a time, lo_bias plus and minus
* half the measured gate swing times sin(phase), and .noise runs at the if.
* ngspice has no periodic noise analysis, so the average over the phases is
* an estimate. the cells are placed one by one so that the gates can be driven.
.include header.spice
.include cells.spice
.include model_bias.spice
.param vstart={vdd} tramp=1n
.param mode0=1 mode1=1 mode2=1 tsniff=10u tfull=20u
.csparam v_lo_bias={v_lo_bias} lo_gate={lo_gate} phases={phases}

.include bench/parts/supply.spice
.include bench/parts/mode.spice
.include bench/parts/if_load.spice

xref vdd 0 mode xr ilob iota isf ixt enstak_reference
xrep vdd 0 ilob iota ixt xr xr lo_bias lo_bias lop lon gp gn qp_unused qn_unused enstak_replica_bias
xcore vdd 0 rfp rfn gp gn qp qn yp yn enstak_core
xbuf vdd 0 isf yp yn ifp ifn enstak_if_buffer
vlop lop 0 0
vlon lon 0 0
vqp qp 0 {v_lo_bias}
vqn qn 0 {v_lo_bias}
vrfp rfp 0 {v_rfp} ac 1
vrfn rfn 0 {v_rfn}

.control
set num_threads=1
let step = 0
while step < phases
  let phase = (step + 0.5) * pi / phases
  let gate_p = v_lo_bias + lo_gate / 2 * sin(phase)
  let gate_n = v_lo_bias - lo_gate / 2 * sin(phase)
  alter vqp dc = $&gate_p
  alter vqn dc = $&gate_n
  noise v(ifp, ifn) vrfp lin 1 1.5e6 1.5e6 1
  print all > quad_noise_{$&step}.txt
  let step = step + 1
end
.endc
.end
