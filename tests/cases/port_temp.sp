port resistor with temp=16.85 into a noiseless load
vsrc src 0 dc 0 ac 1
rport src out 50 temp=16.85
rload out 0 50 noisy=0

.control
noise v(out) vsrc lin 1 403.5meg 403.5meg 1
print all > port_temp.txt
.endc
.end
