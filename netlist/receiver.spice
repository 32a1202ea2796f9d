.subckt enstak_receiver VDD VDDLO VSS RFP RFN LO2P LO2N MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTIP OUTIN OUTQP OUTQN
+ IFIP IFIN IFQP IFQN

* front end and channel filter
xfront VDD VDDLO VSS RFP RFN LO2P LO2N MODE IFIP IFIN IFQP IFQN enstak
xfilter VDD VSS MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IFIP IFIN IFQP IFQN OUTIP OUTIN OUTQP OUTQN enstak_channel_filter

* estimated wire loads between the cells
cwifip IFIP VSS 30f
cwifin IFIN VSS 30f
cwifqp IFQP VSS 30f
cwifqn IFQN VSS 30f

.ends enstak_receiver
