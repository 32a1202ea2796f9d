.subckt enstak VDD VSS RFP RFN LOP LON MODE IFP IFN

* bias
xref VDD VSS MODE XR ILOB IOTA ISF IXT enstak_reference
xrep VDD VSS ILOB IOTA IXT XR XR LO_BIAS LO_BIAS LOP LON GP GN QP QN enstak_replica_bias

* signal path
xcore VDD VSS RFP RFN GP GN QP QN YP YN enstak_core
xbuf VDD VSS ISF YP YN IFP IFN enstak_if_buffer

* estimated wire loads between the cells
cwilob ILOB VSS 10f
cwiota IOTA VSS 10f
cwisf ISF VSS 20f
cwixt IXT VSS 10f
cwxr XR VSS 15f
cwgp GP VSS 15f
cwgn GN VSS 15f
cwqp QP VSS 30f
cwqn QN VSS 30f
cwyp YP VSS 20f
cwyn YN VSS 20f

.ends enstak
