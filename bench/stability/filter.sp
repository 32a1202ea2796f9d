enstak channel filter, loop gain of every ota, differential and common mode

* filter_loops.spice is written by the bench from the simulated netlist: loop_filter is the channel
* filter with every integrator built on loop_ota, the filter's ota with two breaks, each 1 GH in
* series and 1 F to its own ac source. the differential break sits between the virtual grounds and
* the input gates, driven in antiphase, and the common-mode break between cms and the gate of
* xcm_sense. every break starts closed (1 pH, 1e-21 F) and the control block opens one at a time
* loop gain = -(v(b)-v(a))/(v(gate_p)-v(gate_n)) and -v(cms)/v(cms_gate), at codes 0, 16 and 31
* the if pins are held at the followers' level through their output resistance
.include header.spice
.include cells.spice
.include filter_loops.spice
.include stability_filter.spice
.param code=0
.include bench/trim/code.spice
.include filter_nodeset.spice

vsupply vdd 0 dc {vdd}
vmode mode 0 dc {vdd}
vip sip 0 dc {v_ifi}
vin sin 0 dc {v_ifi}
vqp sqp 0 dc {v_ifq}
vqn sqn 0 dc {v_ifq}
rip sip ifip 700
rin sin ifin 700
rqp sqp ifqp 700
rqn sqn ifqn 700

xdut vdd 0 mode trim4 trim3 trim2 trim1 trim0 ifip ifin ifqp ifqn outip outin outqp outqn loop_filter
coutip outip 0 2p
coutin outin 0 2p
coutqp outqp 0 2p
coutqn outqn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alterparam code = $code
  reset
  foreach ota i1 i2 i3 q1 q2 q3
    alter l.xdut.x{$ota}.xota.ldiff_p = 1g
    alter l.xdut.x{$ota}.xota.ldiff_n = 1g
    alter c.xdut.x{$ota}.xota.cdiff_p = 1
    alter c.xdut.x{$ota}.xota.cdiff_n = 1
    ac dec 20 1e3 1e9
    let loop_re = real(-(v(xdut.{$ota}b)-v(xdut.{$ota}a))/(v(xdut.x{$ota}.xota.gate_p)-v(xdut.x{$ota}.xota.gate_n)))
    let loop_im = imag(-(v(xdut.{$ota}b)-v(xdut.{$ota}a))/(v(xdut.x{$ota}.xota.gate_p)-v(xdut.x{$ota}.xota.gate_n)))
    wrdata stability_diff_{$ota}_{$code}.txt loop_re loop_im
    alter l.xdut.x{$ota}.xota.ldiff_p = 1e-12
    alter l.xdut.x{$ota}.xota.ldiff_n = 1e-12
    alter c.xdut.x{$ota}.xota.cdiff_p = 1e-21
    alter c.xdut.x{$ota}.xota.cdiff_n = 1e-21
    alter l.xdut.x{$ota}.xota.lcm = 1g
    alter c.xdut.x{$ota}.xota.ccm = 1
    ac dec 20 1e3 1e9
    let loop_re = real(-v(xdut.x{$ota}.xota.cms)/v(xdut.x{$ota}.xota.cms_gate))
    let loop_im = imag(-v(xdut.x{$ota}.xota.cms)/v(xdut.x{$ota}.xota.cms_gate))
    wrdata stability_cm_{$ota}_{$code}.txt loop_re loop_im
    alter l.xdut.x{$ota}.xota.lcm = 1e-12
    alter c.xdut.x{$ota}.xota.ccm = 1e-21
  end
end
.endc
.end
