Peak detector and comparator against an amplitude ramp and a DC step
.param xin_dc = 0.89
.param t_en = 10n
.param t_arm = 160n
.param t_step = 400n
.csparam half = {vdd / 2}

* supply
vdd vdd 0 {vdd}

* en and arm through 50 ohm
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_source en 50
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm + 100p} {vdd})
rarm arm_source arm 50

* Ideal sinks stand in for the bias outputs ib_det and ib_cmp, switched with en.
idet_ramp ib_det_ramp 0 pwl(0 0 {t_en} 0 {t_en + 100p} 5u)
icmp_ramp ib_cmp_ramp 0 pwl(0 0 {t_en} 0 {t_en + 100p} 5u)
idet_step ib_det_step 0 pwl(0 0 {t_en} 0 {t_en + 100p} 5u)
icmp_step ib_cmp_step 0 pwl(0 0 {t_en} 0 {t_en + 100p} 5u)

* xin with the core's DC settling after en, then a 1.92 GHz sine growing to 300 mV in 1 us after arm
bramp xs_ramp 0 v = {xin_dc} * (1 - exp(-max(time - t_en, 0) / 40n))
+ + 0.3 * min(max(time - t_arm, 0) / 1u, 1) * sin(2 * pi * 1.92e9 * time)
rramp xs_ramp xin_ramp 50

* xin with the same settling and a 100 mV step at t_step, no sine
bstep xs_step 0 v = {xin_dc} * (1 - exp(-max(time - t_en, 0) / 40n))
+ + 0.1 * min(max(time - t_step, 0) / 100p, 1)
rstep xs_step xin_step 50

* two copies of the detector and comparator on one time axis
xdet_ramp xin_ramp arm ib_det_ramp pk_ramp ref_ramp vdd 0 en peak_detector
xcmp_ramp pk_ramp ref_ramp ib_cmp_ramp en ok_ramp vdd 0 arm comparator
xdet_step xin_step arm ib_det_step pk_step ref_step vdd 0 en peak_detector
xcmp_step pk_step ref_step ib_cmp_step en ok_step vdd 0 arm comparator
cok_ramp ok_ramp 0 5f
cok_step ok_step 0 5f

.save v(ok_ramp) v(ok_step) v(pk_ramp) v(ref_ramp) v(pk_step) v(ref_step)

.control
set num_threads=1
tran 10p 1.3u 0 10p
let t_arm = 160e-9
let t_cross = t_arm + 0.14 / 0.3 * 1e-6

* count rising edges of osc_ok on the ramp
let high = v(ok_ramp) gt half
let count = length(high)
let rising = high[1, count - 1] - high[0, count - 2]
let edges = mean(rising gt 0.5) * length(rising)
echo "edges = $&edges"

* threshold and delay from the first rising edge, only if there is one
if edges > 0
  meas tran t_ok when v(ok_ramp) = half rise=1
  let threshold_mv = 300 * (t_ok - t_arm) / 1e-6
  let delay_ns = (t_ok - t_cross) * 1e9
  echo "threshold_mv = $&threshold_mv"
  echo "delay_ns = $&delay_ns"
end

* flag any rise of osc_ok on the DC step
meas tran ok_step_max max v(ok_step) from=160n to=1.3u
let dc_step_false = ok_step_max gt half
echo "dc_step_false = $&dc_step_false"
.endc
.end
