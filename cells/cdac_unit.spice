.subckt cdac_unit TOP BOT VSS
XC1 TOP BOT cap_cmim w=1.15e-6 l=1.15e-6
.ends cdac_unit
