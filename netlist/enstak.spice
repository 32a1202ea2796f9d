.subckt enstak VDD VDDLO VSS RFP RFN LO2P LO2N MODE IFIP IFIN IFQP IFQN

* bias
xref VDD VSS MODE XR ILOB IOTA ISF ISFQ IXT enstak_reference
xrep VDD VDDLO VSS ILOB IOTA IXT XR XR LO_BIAS LO_BIAS GP GN enstak_replica_bias

* lo
xlo VDDLO VSS LO2P LO2N LO_BIAS LIP LIN LQP LQN enstak_lo_generator

* signal path
xcore VDD VSS RFP RFN GP GN LIP LIN LQP LQN YIP YIN YQP YQN enstak_core
xbufi VDD VSS ISF YIP YIN IFIP IFIN enstak_if_buffer
xbufq VDD VSS ISFQ YQP YQN IFQP IFQN enstak_if_buffer

* estimated wire loads between the cells
cwilob ILOB VSS 10f
cwiota IOTA VSS 10f
cwisf ISF VSS 20f
cwisfq ISFQ VSS 20f
cwixt IXT VSS 10f
cwxr XR VSS 15f
cwgp GP VSS 15f
cwgn GN VSS 15f
cwlob LO_BIAS VSS 20f
cwlip LIP VSS 30f
cwlin LIN VSS 30f
cwlqp LQP VSS 30f
cwlqn LQN VSS 30f
cwyip YIP VSS 20f
cwyin YIN VSS 20f
cwyqp YQP VSS 20f
cwyqn YQN VSS 20f

.ends enstak
