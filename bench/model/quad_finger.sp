enstak model, one quad finger over gate and source voltage

* model_quad.spice holds one quad finger copied from the simulated cells, as in devices.sp.
* the drain sits at the if load's level and the bulk at ground, so the x node's
* movement under the lo shows in the finger's threshold as it does in the quad.
.include header.spice
.include model_bias.spice
.include model_quad.spice

vquad_d quad_d 0 {v_yip}
vquad_g quad_g 0 0
vquad_s quad_s 0 {v_xp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vquad_g 0 1.6 4m vquad_s 0.1 0.9 10m
wrdata quad_finger.txt i(vquad_d) v(quad_s)
.endc
.end
