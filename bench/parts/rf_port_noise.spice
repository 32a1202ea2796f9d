* rf port for .noise; the post script refers its noise to 290 K
vrf1 port_e1 0 dc 0 ac 1
rport port_e1 port 50
vsense port balun_p dc 0
