cdac12 steps: each bottom plate alone from VCM to its decision and back, on the capacitors of the array

* benches/steps.tcl writes header.spice (signoff's corner, models and
* vdd) and cdac12_c.spice (the capacitors of the netlist that signoff
* gives it, with a plate on TOPP, TOPN, LTOPP or LTOPN) into the run
* folder and runs this deck there.
.include header.spice
.include cdac12_c.spice
.option klu

* supplies: REF follows the supply, VCM is half of it
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref ref 0 {vdd}

* Sampling of zero differential input: bench switches hold TOP and LTOP
* of both sides at VCM, with every bottom plate at VCM, until 3 ns.
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e12
vsample smp 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
stopp topp vcm smp 0 sample
stopn topn vcm smp 0 sample
sltopp ltopp vcm smp 0 sample
sltopn ltopn vcm smp 0 sample

* The fixed external load of each LTOP, 10 fF: an sg13_lv NMOS with drain
* and source on LTOP, gate and bulk at VSS (10.04 fF at VCM, tt).
xloadp ltopp 0 ltopp 0 sg13_lv_nmos w=5.9u l=0.13u ad=1.711p as=1.711p pd=12.38u ps=12.38u
xloadn ltopn 0 ltopn 0 sg13_lv_nmos w=5.9u l=0.13u ad=1.711p as=1.711p pd=12.38u ps=12.38u

* Drive of one capacitor: at t its bottom plates leave VCM for the
* decision D = 1 (VSS on side P, REF on side N, as the switch cells
* apply it) and return 2.5 ns later; S follows, D stays at vdd and DB
* at 0.
.subckt drive bp bn s d db t=5n
vbp bp 0 pwl(0 {vdd/2} {t} {vdd/2} {t+0.1n} 0 {t+2.5n} 0 {t+2.6n} {vdd/2})
vbn bn 0 pwl(0 {vdd/2} {t} {vdd/2} {t+0.1n} {vdd} {t+2.5n} {vdd} {t+2.6n} {vdd/2})
vs s 0 pwl(0 0 {t} 0 {t+0.1n} {vdd} {t+2.5n} {vdd} {t+2.6n} 0)
vd d 0 {vdd}
vdb db 0 0
.ends drive

xc2 bp2 bn2 s2 d2 db2 drive t=5n
xc3 bp3 bn3 s3 d3 db3 drive t=10n
xc4 bp4 bn4 s4 d4 db4 drive t=15n
xc5 bp5 bn5 s5 d5 db5 drive t=20n
xc6 bp6 bn6 s6 d6 db6 drive t=25n
xc7 bp7 bn7 s7 d7 db7 drive t=30n
xc8 bp8 bn8 s8 d8 db8 drive t=35n
xc9 bp9 bn9 s9 d9 db9 drive t=40n
xc10 bp10 bn10 s10 d10 db10 drive t=45n
xc11 bp11 bn11 s11 d11 db11 drive t=50n
xc12 bp12 bn12 s12 d12 db12 drive t=55n
xc13 bp13 bn13 s13 d13 db13 drive t=60n
xc14 bp14 bn14 s14 d14 db14 drive t=65n
xc15 bp15 bn15 s15 d15 db15 drive t=70n

xdut topp topn ltopp ltopn bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 ref vcm vdd 0 cdac12_c

* the differential TOP, for the measures
bdtop dtop 0 v=v(topp)-v(topn)

* 1,500 steps of 50 ps at most
.tran 50p 75n 0 50p

* differential TOP before, during and after each move: capacitor i
* moves at 5 (i - 1) ns
.meas tran before_c02 find v(dtop) at=4.8n
.meas tran during_c02 find v(dtop) at=7.3n
.meas tran after_c02 find v(dtop) at=9.8n
.meas tran before_c03 find v(dtop) at=9.8n
.meas tran during_c03 find v(dtop) at=12.3n
.meas tran after_c03 find v(dtop) at=14.8n
.meas tran before_c04 find v(dtop) at=14.8n
.meas tran during_c04 find v(dtop) at=17.3n
.meas tran after_c04 find v(dtop) at=19.8n
.meas tran before_c05 find v(dtop) at=19.8n
.meas tran during_c05 find v(dtop) at=22.3n
.meas tran after_c05 find v(dtop) at=24.8n
.meas tran before_c06 find v(dtop) at=24.8n
.meas tran during_c06 find v(dtop) at=27.3n
.meas tran after_c06 find v(dtop) at=29.8n
.meas tran before_c07 find v(dtop) at=29.8n
.meas tran during_c07 find v(dtop) at=32.3n
.meas tran after_c07 find v(dtop) at=34.8n
.meas tran before_c08 find v(dtop) at=34.8n
.meas tran during_c08 find v(dtop) at=37.3n
.meas tran after_c08 find v(dtop) at=39.8n
.meas tran before_c09 find v(dtop) at=39.8n
.meas tran during_c09 find v(dtop) at=42.3n
.meas tran after_c09 find v(dtop) at=44.8n
.meas tran before_c10 find v(dtop) at=44.8n
.meas tran during_c10 find v(dtop) at=47.3n
.meas tran after_c10 find v(dtop) at=49.8n
.meas tran before_c11 find v(dtop) at=49.8n
.meas tran during_c11 find v(dtop) at=52.3n
.meas tran after_c11 find v(dtop) at=54.8n
.meas tran before_c12 find v(dtop) at=54.8n
.meas tran during_c12 find v(dtop) at=57.3n
.meas tran after_c12 find v(dtop) at=59.8n
.meas tran before_c13 find v(dtop) at=59.8n
.meas tran during_c13 find v(dtop) at=62.3n
.meas tran after_c13 find v(dtop) at=64.8n
.meas tran before_c14 find v(dtop) at=64.8n
.meas tran during_c14 find v(dtop) at=67.3n
.meas tran after_c14 find v(dtop) at=69.8n
.meas tran before_c15 find v(dtop) at=69.8n
.meas tran during_c15 find v(dtop) at=72.3n
.meas tran after_c15 find v(dtop) at=74.8n

.end
