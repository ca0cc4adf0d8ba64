.subckt cdac_bridge LTOP TOP VSS
XC1 LTOP TOP cap_cmim w=1.15e-6 l=1.15e-6
XC2 LTOP TOP cap_cmim w=1.15e-6 l=1.15e-6
XC3 LTOP TOP cap_cmim w=1.15e-6 l=1.15e-6
XC4 LTOP TOP cap_cmim w=1.15e-6 l=1.15e-6
.ends cdac_bridge
