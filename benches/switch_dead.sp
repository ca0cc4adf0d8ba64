cdac12 bottom-plate switch, dead times of cdac_sw1 and cdac_sw109 without their capacitors

.param vdd=1.2

* supplies
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vref ref 0 {vdd}

* inputs
vs s 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0 4.5n 0 4.55n {vdd} 6.5n {vdd} 6.55n 0)
vd d 0 pwl(0 0 3.5n 0 3.55n {vdd})

* BOT is left without a load. The dead times are set by the decoder and the
* gate load of the fingers; the capacitors lengthen them by a few ps only.
* The small cell has the shortest interlock path and sets the least dead time.
xsmall s d bot_small ref vcm vdd 0 cdac_sw1
xlarge s d bot_large ref vcm vdd 0 cdac_sw109

* VCM gate off when both GNT and GPT have passed vdd/2, on when either has
bvcm_off_small vcm_off_small 0 v=min({vdd}-v(xsmall.gnt), v(xsmall.gpt))
bvcm_on_small vcm_on_small 0 v=max(v(xsmall.gnt), {vdd}-v(xsmall.gpt))
bvcm_off_large vcm_off_large 0 v=min({vdd}-v(xlarge.gnt), v(xlarge.gpt))
bvcm_on_large vcm_on_large 0 v=max(v(xlarge.gnt), {vdd}-v(xlarge.gpt))

.tran 1p 8.5n 0 20p

* dead times, small cell
.meas tran small_gap_rise_d0 trig v(vcm_off_small) val={vdd/2} rise=1 td=0.5n targ v(xsmall.gpr) val={vdd/2} fall=1 td=0.5n
.meas tran small_dead_rise_d0 param='small_gap_rise_d0/1p'
.meas tran small_gap_fall_d0 trig v(xsmall.gpr) val={vdd/2} rise=1 td=2.5n targ v(vcm_on_small) val={vdd/2} rise=1 td=2.5n
.meas tran small_dead_fall_d0 param='small_gap_fall_d0/1p'
.meas tran small_gap_rise_d1 trig v(vcm_off_small) val={vdd/2} rise=1 td=4.5n targ v(xsmall.gnv) val={vdd/2} rise=1 td=4.5n
.meas tran small_dead_rise_d1 param='small_gap_rise_d1/1p'
.meas tran small_gap_fall_d1 trig v(xsmall.gnv) val={vdd/2} fall=1 td=6.5n targ v(vcm_on_small) val={vdd/2} rise=1 td=6.5n
.meas tran small_dead_fall_d1 param='small_gap_fall_d1/1p'

* dead times, large cell
.meas tran large_gap_rise_d0 trig v(vcm_off_large) val={vdd/2} rise=1 td=0.5n targ v(xlarge.gpr) val={vdd/2} fall=1 td=0.5n
.meas tran large_dead_rise_d0 param='large_gap_rise_d0/1p'
.meas tran large_gap_fall_d0 trig v(xlarge.gpr) val={vdd/2} rise=1 td=2.5n targ v(vcm_on_large) val={vdd/2} rise=1 td=2.5n
.meas tran large_dead_fall_d0 param='large_gap_fall_d0/1p'
.meas tran large_gap_rise_d1 trig v(vcm_off_large) val={vdd/2} rise=1 td=4.5n targ v(xlarge.gnv) val={vdd/2} rise=1 td=4.5n
.meas tran large_dead_rise_d1 param='large_gap_rise_d1/1p'
.meas tran large_gap_fall_d1 trig v(xlarge.gnv) val={vdd/2} fall=1 td=6.5n targ v(vcm_on_large) val={vdd/2} rise=1 td=6.5n
.meas tran large_dead_fall_d1 param='large_gap_fall_d1/1p'

* summary
* ngspice reads a failed measure as 1 when it is the first argument of
* min, so the sum of all inputs is added at zero weight: a sum with a
* failed term fails, and so does the summary
.meas tran dead_min param='min(min(min(small_dead_rise_d0, small_dead_fall_d0), min(small_dead_rise_d1, small_dead_fall_d1)), min(min(large_dead_rise_d0, large_dead_fall_d0), min(large_dead_rise_d1, large_dead_fall_d1))) + 0*(small_dead_rise_d0+small_dead_fall_d0+small_dead_rise_d1+small_dead_fall_d1+large_dead_rise_d0+large_dead_fall_d0+large_dead_rise_d1+large_dead_fall_d1)'

.end
