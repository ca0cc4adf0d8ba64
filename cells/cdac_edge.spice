.subckt cdac_edge LTOP TOP L1 L2 VCM VSS VSSN VSSF
* bridge unit
XB1 LTOP TOP VSS cdac_bridge

* LSB units beside the bridge and behind a Cx unit
XL1 LTOP L1 VSS cdac_unit
XL2 LTOP L2 VSS cdac_unit

* Cx units, 18 sites
XC1 LTOP VCM VSS cdac_unit
XC2 LTOP VCM VSS cdac_unit
XC3 LTOP VCM VSS cdac_unit
XC4 LTOP VCM VSS cdac_unit
XC5 LTOP VCM VSS cdac_unit
XC6 LTOP VCM VSS cdac_unit
XC7 LTOP VCM VSS cdac_unit
XC8 LTOP VCM VSS cdac_unit
XC9 LTOP VCM VSS cdac_unit
XC10 LTOP VCM VSS cdac_unit
XC11 LTOP VCM VSS cdac_unit
XC12 LTOP VCM VSS cdac_unit
XC13 LTOP VCM VSS cdac_unit
XC14 LTOP VCM VSS cdac_unit
XC15 LTOP VCM VSS cdac_unit
XC16 LTOP VCM VSS cdac_unit
XC17 LTOP VCM VSS cdac_unit
XC18 LTOP VCM VSS cdac_unit

* dummies 1.64 um from the sheet, 13 sites
XN1 VSSN cdac_dummy
XN2 VSSN cdac_dummy
XN3 VSSN cdac_dummy
XN4 VSSN cdac_dummy
XN5 VSSN cdac_dummy
XN6 VSSN cdac_dummy
XN7 VSSN cdac_dummy
XN8 VSSN cdac_dummy
XN9 VSSN cdac_dummy
XN10 VSSN cdac_dummy
XN11 VSSN cdac_dummy
XN12 VSSN cdac_dummy
XN13 VSSN cdac_dummy

* dummies 4.9 um from the sheet, 11 sites
XF1 VSSF cdac_dummy
XF2 VSSF cdac_dummy
XF3 VSSF cdac_dummy
XF4 VSSF cdac_dummy
XF5 VSSF cdac_dummy
XF6 VSSF cdac_dummy
XF7 VSSF cdac_dummy
XF8 VSSF cdac_dummy
XF9 VSSF cdac_dummy
XF10 VSSF cdac_dummy
XF11 VSSF cdac_dummy
.ends cdac_edge
