* next stage
cifp ifp 0 2p
cifn ifn 0 2p
