cdac12 steps through the switches: the steps bench on the whole netlist of the array, once at tt

* The steps of benches/steps.sp on the whole netlist, with its switches
* and resistances, to compare with the capacitors alone: benches/steps.tcl
* -whole writes header.spice and copies the netlist to cdac12.spice in
* the run folder and runs this deck there. Each capacitor takes 20 ns,
* so that its plates settle back at VCM before the next. The 0.53 ns of
* benches/switch.sp at tt is the time constant on that bench's load; the
* bottom-plate wiring of the array makes the return slower.
.include header.spice
.include cdac12.spice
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

* Drive of one capacitor: at t its switch applies the decision D = 1
* (VSS on side P, REF on side N) and returns to VCM 10 ns later.
.subckt drive s d db t=5n
vs s 0 pwl(0 0 {t} 0 {t+0.1n} {vdd} {t+10n} {vdd} {t+10.1n} 0)
vd d 0 {vdd}
vdb db 0 0
.ends drive

xc2 s2 d2 db2 drive t=5n
xc3 s3 d3 db3 drive t=25n
xc4 s4 d4 db4 drive t=45n
xc5 s5 d5 db5 drive t=65n
xc6 s6 d6 db6 drive t=85n
xc7 s7 d7 db7 drive t=105n
xc8 s8 d8 db8 drive t=125n
xc9 s9 d9 db9 drive t=145n
xc10 s10 d10 db10 drive t=165n
xc11 s11 d11 db11 drive t=185n
xc12 s12 d12 db12 drive t=205n
xc13 s13 d13 db13 drive t=225n
xc14 s14 d14 db14 drive t=245n
xc15 s15 d15 db15 drive t=265n

xdut topp topn ltopp ltopn s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 ref vcm vdd 0 cdac12

* the differential TOP, for the measures
bdtop dtop 0 v=v(topp)-v(topn)

* 580 steps of 500 ps at most
.tran 500p 290n 0 500p

* differential TOP before, during and after each move: capacitor i
* moves at 20 (i - 1) - 15 ns
.meas tran before_c02 find v(dtop) at=4.8n
.meas tran during_c02 find v(dtop) at=14.8n
.meas tran after_c02 find v(dtop) at=24.8n
.meas tran before_c03 find v(dtop) at=24.8n
.meas tran during_c03 find v(dtop) at=34.8n
.meas tran after_c03 find v(dtop) at=44.8n
.meas tran before_c04 find v(dtop) at=44.8n
.meas tran during_c04 find v(dtop) at=54.8n
.meas tran after_c04 find v(dtop) at=64.8n
.meas tran before_c05 find v(dtop) at=64.8n
.meas tran during_c05 find v(dtop) at=74.8n
.meas tran after_c05 find v(dtop) at=84.8n
.meas tran before_c06 find v(dtop) at=84.8n
.meas tran during_c06 find v(dtop) at=94.8n
.meas tran after_c06 find v(dtop) at=104.8n
.meas tran before_c07 find v(dtop) at=104.8n
.meas tran during_c07 find v(dtop) at=114.8n
.meas tran after_c07 find v(dtop) at=124.8n
.meas tran before_c08 find v(dtop) at=124.8n
.meas tran during_c08 find v(dtop) at=134.8n
.meas tran after_c08 find v(dtop) at=144.8n
.meas tran before_c09 find v(dtop) at=144.8n
.meas tran during_c09 find v(dtop) at=154.8n
.meas tran after_c09 find v(dtop) at=164.8n
.meas tran before_c10 find v(dtop) at=164.8n
.meas tran during_c10 find v(dtop) at=174.8n
.meas tran after_c10 find v(dtop) at=184.8n
.meas tran before_c11 find v(dtop) at=184.8n
.meas tran during_c11 find v(dtop) at=194.8n
.meas tran after_c11 find v(dtop) at=204.8n
.meas tran before_c12 find v(dtop) at=204.8n
.meas tran during_c12 find v(dtop) at=214.8n
.meas tran after_c12 find v(dtop) at=224.8n
.meas tran before_c13 find v(dtop) at=224.8n
.meas tran during_c13 find v(dtop) at=234.8n
.meas tran after_c13 find v(dtop) at=244.8n
.meas tran before_c14 find v(dtop) at=244.8n
.meas tran during_c14 find v(dtop) at=254.8n
.meas tran after_c14 find v(dtop) at=264.8n
.meas tran before_c15 find v(dtop) at=264.8n
.meas tran during_c15 find v(dtop) at=274.8n
.meas tran after_c15 find v(dtop) at=284.8n

.end
