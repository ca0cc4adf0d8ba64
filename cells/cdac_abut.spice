.subckt cdac_abut TOP LTOP B1 B2 B3 B4 B5 B6 B7 B8 B9 VSS
* units on TOP
XU1 TOP B1 VSS cdac_unit
XU2 TOP B2 VSS cdac_unit
XU3 TOP B3 VSS cdac_unit
XU4 TOP B4 VSS cdac_unit
XU5 TOP B5 VSS cdac_unit
XU6 TOP B6 VSS cdac_unit
XU7 TOP B7 VSS cdac_unit
XU8 TOP B8 VSS cdac_unit
XU9 TOP B9 VSS cdac_unit

* bridge unit
XB1 LTOP TOP VSS cdac_bridge

* dummy ring, 64 sites
XR1 VSS cdac_dummy8
XR2 VSS cdac_dummy8
XR3 VSS cdac_dummy8
XR4 VSS cdac_dummy8
XR5 VSS cdac_dummy8
XR6 VSS cdac_dummy8
XR7 VSS cdac_dummy8
XR8 VSS cdac_dummy8
.ends cdac_abut

.subckt cdac_dummy8 VSS
XD1 VSS cdac_dummy
XD2 VSS cdac_dummy
XD3 VSS cdac_dummy
XD4 VSS cdac_dummy
XD5 VSS cdac_dummy
XD6 VSS cdac_dummy
XD7 VSS cdac_dummy
XD8 VSS cdac_dummy
.ends cdac_dummy8
