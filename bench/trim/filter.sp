enstak trim, channel filter at every code, driven through the if followers

* the followers' gates carry i at 0 degrees and q at qphase (+90 passband, -90 image), 1 V differential
* the filter has its own supply so that its power reads alone; meters in its inputs give its input admittance
.include header.spice
.include cells.spice
.include trim_filter.spice
.include bench/trim/filter_fixture.spice
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* search: the passband at every code; the trim sources step by alter, so each code's operating
* point starts from the last one's rather than from a new parse
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(outip) v(outin) v(outqp) v(outqn)
let step = 0
while step < 32
  alter vtrim4 dc = supply*(floor(step/16) % 2)
  alter vtrim3 dc = supply*(floor(step/8) % 2)
  alter vtrim2 dc = supply*(floor(step/4) % 2)
  alter vtrim1 dc = supply*(floor(step/2) % 2)
  alter vtrim0 dc = supply*(step % 2)
  ac lin 131 0.6e6 3.2e6
  set name = filter_search_{$&step}.txt
  wrdata $name v(ifip) v(ifin) v(ifqp) v(ifqn) v(outip) v(outin) v(outqp) v(outqn)
  let step = step + 1
end
.endc
.end
