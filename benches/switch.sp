cdac12 bottom-plate switch, cdac_sw1 with 8 units and cdac_sw109 with 872 units

.param vdd=1.2
.param offset=15m
.param unit_par=1.23f

* supplies
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vtop top 0 {vdd/2}
vref_small ref_small 0 {vdd}
vref_large ref_large 0 {vdd}

* inputs, S rises at 30n and 140n, D rises at 135n
vs s 0 pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0 140n 0 140.05n {vdd} 170n {vdd} 170.05n 0)
vd d 0 pwl(0 0 135n 0 135.05n {vdd})

* switches under test
xsmall s d bot_small ref_small vcm vdd 0 cdac_sw1
xlarge s d bot_large ref_large vcm vdd 0 cdac_sw109

* loads, routing in series
rroute_small bot_small plate_small 20
xcap_small top plate_small cap_cmim w=1.15u l=1.15u m=8
cpar_small plate_small 0 {8*unit_par}
rroute_large bot_large plate_large 100
xcap_large top plate_large cap_cmim w=1.15u l=1.15u m=872
cpar_large plate_large 0 {872*unit_par}

* forcing BOT off its settled value for the on-resistance, VCM before 8n, REF 45n to 55n, VSS 155n to 165n
vforce_small force_small 0 pwl(0 {vdd/2+offset} 20n {vdd/2+offset} 20.05n {vdd-offset} 100n {vdd-offset} 100.05n {offset})
vforce_large force_large 0 pwl(0 {vdd/2+offset} 20n {vdd/2+offset} 20.05n {vdd-offset} 100n {vdd-offset} 100.05n {offset})
vclose close 0 pwl(0 1 8n 1 8.05n 0 45n 0 45.05n 1 55n 1 55.05n 0 155n 0 155.05n 1 165n 1 165.05n 0)
sforce_small bot_small force_small close 0 force
sforce_large bot_large force_large close 0 force
.model force sw vt=0.5 vh=0.1 ron=1m roff=1e12

* later of the two VCM gates turning off, earlier of the two turning on
bvcm_off_small vcm_off_small 0 v=min({vdd}-v(xsmall.gnt), v(xsmall.gpt))
bvcm_on_small vcm_on_small 0 v=max(v(xsmall.gnt), {vdd}-v(xsmall.gpt))
bvcm_off_large vcm_off_large 0 v=min({vdd}-v(xlarge.gnt), v(xlarge.gpt))
bvcm_on_large vcm_on_large 0 v=max(v(xlarge.gnt), {vdd}-v(xlarge.gpt))

.tran 1p 250n 0 2p

* on-resistance, small cell
.meas tran small_i_vcm avg i(vforce_small) from=5n to=8n
.meas tran small_v_vcm avg v(bot_small,vcm) from=5n to=8n
.meas tran small_r_vcm param='-small_v_vcm/small_i_vcm'
.meas tran small_i_ref avg i(vforce_small) from=52n to=55n
.meas tran small_v_ref avg v(ref_small,bot_small) from=52n to=55n
.meas tran small_r_ref param='small_v_ref/small_i_ref'
.meas tran small_i_vss avg i(vforce_small) from=162n to=165n
.meas tran small_v_vss avg v(bot_small) from=162n to=165n
.meas tran small_r_vss param='-small_v_vss/small_i_vss'

* on-resistance, large cell
.meas tran large_i_vcm avg i(vforce_large) from=5n to=8n
.meas tran large_v_vcm avg v(bot_large,vcm) from=5n to=8n
.meas tran large_r_vcm param='-large_v_vcm/large_i_vcm'
.meas tran large_i_ref avg i(vforce_large) from=52n to=55n
.meas tran large_v_ref avg v(ref_large,bot_large) from=52n to=55n
.meas tran large_r_ref param='large_v_ref/large_i_ref'
.meas tran large_i_vss avg i(vforce_large) from=162n to=165n
.meas tran large_v_vss avg v(bot_large) from=162n to=165n
.meas tran large_r_vss param='-large_v_vss/large_i_vss'

* time constants between 10 and 1 percent of the step, small cell
.meas tran small_span_ref trig v(plate_small) val={0.95*vdd} rise=1 td=30n targ v(plate_small) val={0.995*vdd} rise=1 td=30n
.meas tran small_tau_ref param='small_span_ref/log(10)/1n'
.meas tran small_span_vcm_from_ref trig v(plate_small) val={0.55*vdd} fall=1 td=60n targ v(plate_small) val={0.505*vdd} fall=1 td=60n
.meas tran small_tau_vcm_from_ref param='small_span_vcm_from_ref/log(10)/1n'
.meas tran small_span_vss trig v(plate_small) val={0.05*vdd} fall=1 td=140n targ v(plate_small) val={0.005*vdd} fall=1 td=140n
.meas tran small_tau_vss param='small_span_vss/log(10)/1n'
.meas tran small_span_vcm_from_vss trig v(plate_small) val={0.45*vdd} rise=1 td=170n targ v(plate_small) val={0.495*vdd} rise=1 td=170n
.meas tran small_tau_vcm_from_vss param='small_span_vcm_from_vss/log(10)/1n'

* time constants between 10 and 1 percent of the step, large cell
.meas tran large_span_ref trig v(plate_large) val={0.95*vdd} rise=1 td=30n targ v(plate_large) val={0.995*vdd} rise=1 td=30n
.meas tran large_tau_ref param='large_span_ref/log(10)/1n'
.meas tran large_span_vcm_from_ref trig v(plate_large) val={0.55*vdd} fall=1 td=60n targ v(plate_large) val={0.505*vdd} fall=1 td=60n
.meas tran large_tau_vcm_from_ref param='large_span_vcm_from_ref/log(10)/1n'
.meas tran large_span_vss trig v(plate_large) val={0.05*vdd} fall=1 td=140n targ v(plate_large) val={0.005*vdd} fall=1 td=140n
.meas tran large_tau_vss param='large_span_vss/log(10)/1n'
.meas tran large_span_vcm_from_vss trig v(plate_large) val={0.45*vdd} rise=1 td=170n targ v(plate_large) val={0.495*vdd} rise=1 td=170n
.meas tran large_tau_vcm_from_vss param='large_span_vcm_from_vss/log(10)/1n'

* dead times, small cell
.meas tran small_gap_rise_d0 trig v(vcm_off_small) val={vdd/2} rise=1 td=30n targ v(xsmall.gpr) val={vdd/2} fall=1 td=30n
.meas tran small_dead_rise_d0 param='small_gap_rise_d0/1p'
.meas tran small_gap_fall_d0 trig v(xsmall.gpr) val={vdd/2} rise=1 td=60n targ v(vcm_on_small) val={vdd/2} rise=1 td=60n
.meas tran small_dead_fall_d0 param='small_gap_fall_d0/1p'
.meas tran small_gap_rise_d1 trig v(vcm_off_small) val={vdd/2} rise=1 td=140n targ v(xsmall.gnv) val={vdd/2} rise=1 td=140n
.meas tran small_dead_rise_d1 param='small_gap_rise_d1/1p'
.meas tran small_gap_fall_d1 trig v(xsmall.gnv) val={vdd/2} fall=1 td=170n targ v(vcm_on_small) val={vdd/2} rise=1 td=170n
.meas tran small_dead_fall_d1 param='small_gap_fall_d1/1p'

* dead times, large cell
.meas tran large_gap_rise_d0 trig v(vcm_off_large) val={vdd/2} rise=1 td=30n targ v(xlarge.gpr) val={vdd/2} fall=1 td=30n
.meas tran large_dead_rise_d0 param='large_gap_rise_d0/1p'
.meas tran large_gap_fall_d0 trig v(xlarge.gpr) val={vdd/2} rise=1 td=60n targ v(vcm_on_large) val={vdd/2} rise=1 td=60n
.meas tran large_dead_fall_d0 param='large_gap_fall_d0/1p'
.meas tran large_gap_rise_d1 trig v(vcm_off_large) val={vdd/2} rise=1 td=140n targ v(xlarge.gnv) val={vdd/2} rise=1 td=140n
.meas tran large_dead_rise_d1 param='large_gap_rise_d1/1p'
.meas tran large_gap_fall_d1 trig v(xlarge.gnv) val={vdd/2} fall=1 td=170n targ v(vcm_on_large) val={vdd/2} rise=1 td=170n
.meas tran large_dead_fall_d1 param='large_gap_fall_d1/1p'

* charge from REF while BOT goes from VCM to REF
.meas tran small_charge_ref integ i(vref_small) from=30n to=45n
.meas tran small_q_ref param='-small_charge_ref/1f'
.meas tran small_q_ref_unit param='small_q_ref/8'
.meas tran large_charge_ref integ i(vref_large) from=30n to=45n
.meas tran large_q_ref param='-large_charge_ref/1f'
.meas tran large_q_ref_unit param='large_q_ref/872'

.end
