* the divider's latches start resolved, as after a power-up; a metastable operating point
* leaves the duty integrator far from its working level for a microsecond
.ic v(xdut.xlo.master_p)={vdd} v(xdut.xlo.master_n)=0 v(xdut.xlo.slave_p)=0 v(xdut.xlo.slave_n)={vdd}
