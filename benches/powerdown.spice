ascfbosc supply current with en low

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* en low, test_en and alc_en high, each through 50 ohm
vdd_t vdd_t 0 {vdd}
ren_t 0 en_t 50
rtest_t vdd_t test_en_t 50
ralc_t vdd_t alc_en_t 50
xdut_t en_t test_en_t xin_t xout_t lo_t div8_t osc_ok_t vdd_t 0 alc_en_t ascfbosc
xres_t xin_t xout_t 0 fbar
xload_t lo_t 0 mixer_load
cdiv8_t div8_t 0 5f

* every control low
vdd_n vdd_n 0 {vdd}
ren_n 0 en_n 50
rtest_n 0 test_en_n 50
ralc_n 0 alc_en_n 50
xdut_n en_n test_en_n xin_n xout_n lo_n div8_n osc_ok_n vdd_n 0 alc_en_n ascfbosc
xres_n xin_n xout_n 0 fbar
xload_n lo_n 0 mixer_load
cdiv8_n div8_n 0 5f

.options vntol=1e-9 abstol=1e-14
.save i(vdd_t) i(vdd_n) v(osc_ok_t) v(div8_t)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 200n 0 1n
wrdata powerdown.txt i(vdd_t) i(vdd_n) v(osc_ok_t) v(div8_t)

* average the supply current over the second half
let idd_t = -i(vdd_t)
let idd_n = -i(vdd_n)
let off_t = -1
let off_n = -1
let early_t = -1
let late_t = -1
let ok_high = -1
let div8_pp = -1
meas tran off_t avg idd_t from=100n to=200n
meas tran off_n avg idd_n from=100n to=200n
meas tran early_t avg idd_t from=100n to=150n
meas tran late_t avg idd_t from=150n to=200n
meas tran ok_high max v(osc_ok_t) from=100n to=200n
meas tran div8_pp pp v(div8_t) from=100n to=200n

* print only what was measured
if off_t > -1
  let idd_off_ua = off_t * 1e6
  echo "idd_off_ua = $&idd_off_ua"
end
if off_n > -1
  let idd_off_quiet_ua = off_n * 1e6
  echo "idd_off_quiet_ua = $&idd_off_quiet_ua"
end
if early_t > -1 & late_t > -1 & off_t > 0
  let drift_pct = 100 * abs(late_t - early_t) / off_t
  echo "idd_off_drift_pct = $&drift_pct"
end
if ok_high > -1
  let osc_ok_max_mv = ok_high * 1e3
  echo "osc_ok_max_mv = $&osc_ok_max_mv"
end
if div8_pp > -1
  let div8_pp_mv = div8_pp * 1e3
  echo "div8_pp_mv = $&div8_pp_mv"
end
.endc
.end
