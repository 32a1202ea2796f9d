* next stage
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p
* the channel filter's inputs, in full mode only: each pair sees twice the filter's input resistance
* at 1.5 MHz (trim bench, input_kohm) across it, and no common-mode load, as the filter's virtual
* grounds follow the pair's own common mode; in sniff its input switches are open
sfilteri ifip ifin mode 0 filter_input
sfilterq ifqp ifqn mode 0 filter_input
.model filter_input sw vt={vdd/2} vh=0.1 ron=196k roff=1e12
