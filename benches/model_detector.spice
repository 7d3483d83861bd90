Model detector threshold and delay, and the prescaler's sensitivity

* model_values.spice gives xin's DC level, the carrier frequency, the
* carrier's start after arm, its start level and time constant, and the
* steady amplitude
.include model_dut.spice
.include model_values.spice
.param w_osc = {6.283185307179586 * model_f}

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 50

* xin settles as the core's DC does after en, then carries a carrier that
* grows exponentially with one time constant on one copy and twice that on
* the other, up to the steady amplitude
bfast src_fast 0 v = {model_xin_dc} * (1 - exp(-max(time - 10n, 0) / 40n))
+ + (time > model_start ? min(model_level * exp((time - model_start) / model_tau), model_steady) : 0) * sin(w_osc * time)
bslow src_slow 0 v = {model_xin_dc} * (1 - exp(-max(time - 10n, 0) / 40n))
+ + (time > model_start ? min(model_level * exp((time - model_start) / (2 * model_tau)), model_steady) : 0) * sin(w_osc * time)
rslow src_slow xin_slow 50
rfast src_fast xin_fast 50

* one bias for each copy, with mirror diodes on the outputs that it does not feed
xbias_slow en arm_slow ib_core_slow ib_det_slow ib_cmp_slow vdd 0 ib_buf_slow ib_alc_slow bias_cgm
xbias_fast en arm_fast ib_core_fast ib_det_fast ib_cmp_fast vdd 0 ib_buf_fast ib_alc_fast bias_cgm
xcore_slow ib_core_slow ib_core_slow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcore_fast ib_core_fast ib_core_fast vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuf_fast ib_buf_fast ib_buf_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector and comparator on each copy
xdet_slow xin_slow arm_slow ib_det_slow pk_slow ref_slow vdd 0 en peak_detector
xcmp_slow pk_slow ref_slow ib_cmp_slow en ok_slow vdd 0 arm_slow comparator
xdet_fast xin_fast arm_fast ib_det_fast pk_fast ref_fast vdd 0 en peak_detector
xcmp_fast pk_fast ref_fast ib_cmp_fast en ok_fast vdd 0 arm_fast comparator
cok_slow ok_slow 0 5f
cok_fast ok_fast 0 5f

* buffer, loads and prescaler on the slow copy, test_en high
xbuf xin_slow lo vdd 0 ib_buf_slow lo_buffer
xmixer lo 0 mixer_load
xprescaler lo vdd div8 vdd 0 en prescaler_div8
cdiv8 div8 0 5f

.save v(en) v(ok_slow) v(ok_fast) v(div8)

* No maximum step: the bias start runs on long steps, and the truncation error
* holds the carrier's steps short once it starts.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&model_stop
wrdata model_detector.txt v(en) v(ok_slow) v(ok_fast) v(div8)
.endc
.end
