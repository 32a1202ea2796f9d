* next stage
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p
