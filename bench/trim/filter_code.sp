enstak trim, channel filter at the code found: power, input, passband, image and sniff

* the followers' gates carry i at 0 degrees and q at +90 (passband) or -90 (image), 1 V differential
.include header.spice
.include cells.spice
.include trim_filter.spice
.include bench/trim/filter_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let filter_power = -i(vddf)*v(vddf)
print filter_power v(ifip) v(ifin) v(ifqp) v(ifqn) i(vmip) i(vmin) i(vmqp) i(vmqn) v(outip) v(outin) v(outqp) v(outqn) > filter_op.txt

* passband, fine about the centre, then the image sense
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(outip) v(outin) v(outqp) v(outqn) i(vmip) i(vmin) i(vmqp) i(vmqn)
ac lin 401 0.9e6 2.1e6
wrdata filter_pass.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(outip) v(outin) v(outqp) v(outqn) i(vmip) i(vmin) i(vmqp) i(vmqn)
alterparam qphase = -90
reset
ac lin 401 0.9e6 2.1e6
wrdata filter_image.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(outip) v(outin) v(outqp) v(outqn)

* sniff
alterparam mode = 0
reset
op
let filter_power = -i(vddf)*v(vddf)
print filter_power v(outip) v(outin) v(outqp) v(outqn) i(vmip) > filter_sniff.txt
.endc
.end
