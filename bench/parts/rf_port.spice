* rf port, three tones arriving at tlo with the lo, emf twice the available voltage
vrf1 port_e1 0 dc 0 sin(0 {2*va1} {f1} {tlo})
vrf2 port_e2 port_e1 dc 0 sin(0 {2*va2} {f2} {tlo})
vrf3 port_e3 port_e2 dc 0 sin(0 {2*va3} {f3} {tlo})
rport port_e3 port 50
vsense port balun_p dc 0
