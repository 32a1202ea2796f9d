enstak model, one finger of each device at its operating point

* model_devices.spice holds one finger each of the lna, the quad, the follower,
* its sink and the if load capacitor, copied from the simulated cells with new nodes
.include header.spice
.include model_bias.spice
.include model_devices.spice

* ngspice's klu solver, which the configurations choose, has no .noise, so this deck takes the sparse one
.option sparse

* lna finger, drain current sensed across 1 ohm
vlna_d lna_d_supply 0 {v_xp}
rlna_sense lna_d_supply lna_d 1
vlna_g lna_g 0 {v_gp}
vlna_s lna_s 0 {v_rfp} ac 1

* quad finger, source at the x node, gate swept from it
vquad_d quad_d 0 {v_yip}
vquad_s quad_s 0 {v_xp}
vquad_g quad_g quad_s 0

* follower with its sink, gate swept about the load node
vfollower_d follower_d 0 {v_vdd}
vfollower_bias follower_bias 0 {v_yip}
vfollower_g follower_g follower_bias 0
vsink_g sink_g 0 {v_isf}

* if load capacitor
vload load_top 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print @m.xlna.msky130_fd_pr__nfet_01v8[id] @m.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xlna.msky130_fd_pr__nfet_01v8[gmbs] @m.xlna.msky130_fd_pr__nfet_01v8[gds] > lna_op.txt
noise v(lna_d, lna_d_supply) vlna_s lin 1 403.5e6 403.5e6 1
print all > lna_noise.txt

dc vquad_g 0 1.2 2m
wrdata quad_iv.txt i(vquad_d)

dc vfollower_g -0.3 0.3 2m
wrdata follower_dc.txt v(follower_s)

ac lin 1 1.5e6 1.5e6
wrdata load_ac.txt i(vload)
.endc
.end
