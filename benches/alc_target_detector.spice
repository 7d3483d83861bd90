Peak detector's reading at the regulated amplitude against V_t's design value
.param a_reg = 0.47
* design value of V_t, centred between the detector's pk - ref at a_reg at the three corners
.param vt_design = 0.260
.csparam vt_design = {vt_design}
.param xin_dc = 0.522
* xin's mean falls with temperature at the regulated point: 546 mV at ss_cold
* and 502 mV at ff_hot in the alc bench, about -0.35 mV/K
.param xin_dc_slope = -0.35m
.param t_en = 10n
.param t_arm = 40n
.param t_rise = 20n

* supply, en and arm through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_source en 50
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm + 100p} {vdd})
rarm arm_source arm 50

* detector at the regulated amplitude
idet1 ib1 0 pwl(0 0 {t_en} 0 {t_en + 100p} 5u)
bx1 xs1 0 v = ({xin_dc} + {xin_dc_slope} * (temper - 27)) * (1 - exp(-max(time - t_en, 0) / 5n)) + {a_reg} * min(max(time - t_arm, 0) / t_rise, 1) * sin(2 * pi * 1.92e9 * time)
rx1 xs1 xin1 50
xdet1 xin1 arm ib1 pk1 ref1 vdd 0 en peak_detector

.save v(pk1) v(ref1)

.control
set num_threads=1

* detector after the amplitude has settled
tran 10p 260n 0 10p
let d1 = v(pk1) - v(ref1)
wrdata detector_wave.txt d1
meas tran m1 avg d1 from=240n to=260n
meas tran e1 avg d1 from=220n to=240n
meas tran r1 avg v(ref1) from=240n to=260n
let det_mv = m1 * 1000
let det_drift_mv = (m1 - e1) * 1000
echo "det_mv = $&det_mv"
echo "det_drift_mv = $&det_drift_mv"
let ref_mv = r1 * 1000
echo "ref_mv = $&ref_mv"

* error against the design value
let det_err_pct = abs(det_mv - vt_design * 1000) / (vt_design * 1000) * 100
echo "det_err_pct = $&det_err_pct"
.endc
.end
