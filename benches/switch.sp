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

* inputs
vs s 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 75n 0 75.05n {vdd} 95n {vdd} 95.05n 0)
vd d 0 pwl(0 0 72n 0 72.05n {vdd})

* switches under test
xsmall s d bot_small ref_small vcm vdd 0 cdac_sw1
xlarge s d bot_large ref_large vcm vdd 0 cdac_sw109

* loads
rroute_small bot_small plate_small 20
xcap_small top plate_small cap_cmim w=1.15u l=1.15u m=8
cpar_small plate_small 0 {8*unit_par}
rroute_large bot_large plate_large 100
xcap_large top plate_large cap_cmim w=1.15u l=1.15u m=872
cpar_large plate_large 0 {872*unit_par}

* An ideal switch holds BOT 15 mV off its settled value, and the current of the
* holding source gives the on-resistance at the path's own operating point.
vforce_small force_small 0 pwl(0 {vdd-offset} 50n {vdd-offset} 50.05n {offset} 110n {offset} 110.05n {vdd/2+offset})
vforce_large force_large 0 pwl(0 {vdd-offset} 50n {vdd-offset} 50.05n {offset} 110n {offset} 110.05n {vdd/2+offset})
vclose close 0 pwl(0 0 15n 0 15.05n 1 20n 1 20.05n 0 85n 0 85.05n 1 90n 1 90.05n 0 135n 0 135.05n 1)
sforce_small bot_small force_small close 0 force
sforce_large bot_large force_large close 0 force
.model force sw vt=0.5 vh=0.1 ron=1m roff=1e12

.tran 1p 140n 0 10p

* on-resistance, small cell
.meas tran small_i_vcm avg i(vforce_small) from=138n to=140n
.meas tran small_v_vcm avg par('v(bot_small)-v(vcm)') from=138n to=140n
.meas tran small_r_vcm param='-small_v_vcm/small_i_vcm'
.meas tran small_i_ref avg i(vforce_small) from=18n to=20n
.meas tran small_v_ref avg par('v(ref_small)-v(bot_small)') from=18n to=20n
.meas tran small_r_ref param='small_v_ref/small_i_ref'
.meas tran small_i_vss avg i(vforce_small) from=88n to=90n
.meas tran small_v_vss avg v(bot_small) from=88n to=90n
.meas tran small_r_vss param='-small_v_vss/small_i_vss'

* on-resistance, large cell
.meas tran large_i_vcm avg i(vforce_large) from=138n to=140n
.meas tran large_v_vcm avg par('v(bot_large)-v(vcm)') from=138n to=140n
.meas tran large_r_vcm param='-large_v_vcm/large_i_vcm'
.meas tran large_i_ref avg i(vforce_large) from=18n to=20n
.meas tran large_v_ref avg par('v(ref_large)-v(bot_large)') from=18n to=20n
.meas tran large_r_ref param='large_v_ref/large_i_ref'
.meas tran large_i_vss avg i(vforce_large) from=88n to=90n
.meas tran large_v_vss avg v(bot_large) from=88n to=90n
.meas tran large_r_vss param='-large_v_vss/large_i_vss'

* time constants between 10 and 1 percent of the step, small cell
.meas tran small_span_ref trig v(plate_small) val={0.95*vdd} rise=1 td=5n targ v(plate_small) val={0.995*vdd} rise=1 td=5n
.meas tran small_tau_ref param='small_span_ref/log(10)/1n'
.meas tran small_span_vcm_from_ref trig v(plate_small) val={0.55*vdd} fall=1 td=25n targ v(plate_small) val={0.505*vdd} fall=1 td=25n
.meas tran small_tau_vcm_from_ref param='small_span_vcm_from_ref/log(10)/1n'
.meas tran small_span_vss trig v(plate_small) val={0.05*vdd} fall=1 td=75n targ v(plate_small) val={0.005*vdd} fall=1 td=75n
.meas tran small_tau_vss param='small_span_vss/log(10)/1n'
.meas tran small_span_vcm_from_vss trig v(plate_small) val={0.45*vdd} rise=1 td=95n targ v(plate_small) val={0.495*vdd} rise=1 td=95n
.meas tran small_tau_vcm_from_vss param='small_span_vcm_from_vss/log(10)/1n'

* time constants between 10 and 1 percent of the step, large cell
.meas tran large_span_ref trig v(plate_large) val={0.95*vdd} rise=1 td=5n targ v(plate_large) val={0.995*vdd} rise=1 td=5n
.meas tran large_tau_ref param='large_span_ref/log(10)/1n'
.meas tran large_span_vcm_from_ref trig v(plate_large) val={0.55*vdd} fall=1 td=25n targ v(plate_large) val={0.505*vdd} fall=1 td=25n
.meas tran large_tau_vcm_from_ref param='large_span_vcm_from_ref/log(10)/1n'
.meas tran large_span_vss trig v(plate_large) val={0.05*vdd} fall=1 td=75n targ v(plate_large) val={0.005*vdd} fall=1 td=75n
.meas tran large_tau_vss param='large_span_vss/log(10)/1n'
.meas tran large_span_vcm_from_vss trig v(plate_large) val={0.45*vdd} rise=1 td=95n targ v(plate_large) val={0.495*vdd} rise=1 td=95n
.meas tran large_tau_vcm_from_vss param='large_span_vcm_from_vss/log(10)/1n'

* charge drawn from REF, small cell
.meas tran small_charge_rise_d0 integ i(vref_small) from=5n to=15n
.meas tran small_q_ref_rise_d0 param='-small_charge_rise_d0/1f'
.meas tran small_charge_fall_d0 integ i(vref_small) from=25n to=35n
.meas tran small_q_ref_fall_d0 param='-small_charge_fall_d0/1f'
.meas tran small_charge_rise_d1 integ i(vref_small) from=75n to=85n
.meas tran small_q_ref_rise_d1 param='-small_charge_rise_d1/1f'
.meas tran small_charge_fall_d1 integ i(vref_small) from=95n to=105n
.meas tran small_q_ref_fall_d1 param='-small_charge_fall_d1/1f'
.meas tran small_q_ref_unit param='small_q_ref_rise_d0/8'

* charge drawn from REF, large cell
.meas tran large_charge_rise_d0 integ i(vref_large) from=5n to=15n
.meas tran large_q_ref_rise_d0 param='-large_charge_rise_d0/1f'
.meas tran large_charge_fall_d0 integ i(vref_large) from=25n to=35n
.meas tran large_q_ref_fall_d0 param='-large_charge_fall_d0/1f'
.meas tran large_charge_rise_d1 integ i(vref_large) from=75n to=85n
.meas tran large_q_ref_rise_d1 param='-large_charge_rise_d1/1f'
.meas tran large_charge_fall_d1 integ i(vref_large) from=95n to=105n
.meas tran large_q_ref_fall_d1 param='-large_charge_fall_d1/1f'
.meas tran large_q_ref_unit param='large_q_ref_rise_d0/872'

* summary over both cells
* ngspice reads a failed measure as 1 when it is the first argument of
* max, so the sum of all inputs is added at zero weight: a sum with a
* failed term fails, and so does the summary
.meas tran tau_vcm_max param='max(max(small_tau_vcm_from_ref, small_tau_vcm_from_vss), max(large_tau_vcm_from_ref, large_tau_vcm_from_vss)) + 0*(small_tau_vcm_from_ref+small_tau_vcm_from_vss+large_tau_vcm_from_ref+large_tau_vcm_from_vss)'

.end
