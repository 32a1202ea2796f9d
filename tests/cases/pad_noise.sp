matched 6 dB pad, noise figure at 85 C and at 290 K
* the port makes noise at the circuit temperature; the noise figure refers it to 290 K
vsrc src 0 dc 0 ac 1
rport src in 50

* 6 dB tee pad
r1 in mid 16.6139
r2 mid 0 66.9310
r3 mid out 16.6139

* noiseless termination
rload out 0 50 noisy=0

.temp 85

.control
noise v(out) vsrc lin 1 403.5meg 403.5meg 1
print all > pad_hot.txt
option temp=16.85
noise v(out) vsrc lin 1 403.5meg 403.5meg 1
print all > pad_cold.txt
.endc
.end
