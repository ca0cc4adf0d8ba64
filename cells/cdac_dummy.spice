.subckt cdac_dummy VSS
XC1 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
.ends cdac_dummy
