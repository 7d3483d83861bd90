ascfbosc supply current with en low

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* copy with test_en low, en low through 50 ohm
vdd_n vdd_n 0 {vdd}
ren_n 0 en_n 50
rtest_n 0 test_en_n 50
xdut_n en_n test_en_n xin_n xout_n lo_n div8_n osc_ok_n vdd_n 0 0 ascfbosc
xres_n xin_n xout_n 0 fbar
xload_n lo_n 0 mixer_load
cdiv8_n div8_n 0 5f

* copy with test_en high
vdd_t vdd_t 0 {vdd}
ren_t 0 en_t 50
rtest_t vdd_t test_en_t 50
xdut_t en_t test_en_t xin_t xout_t lo_t div8_t osc_ok_t vdd_t 0 0 ascfbosc
xres_t xin_t xout_t 0 fbar
xload_t lo_t 0 mixer_load
cdiv8_t div8_t 0 5f

.options vntol=1e-9 abstol=1e-14
.save i(vdd_n) i(vdd_t) v(lo_n) v(osc_ok_n) v(osc_ok_t)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 500n 0 10p
wrdata powerdown.txt i(vdd_n) i(vdd_t) v(osc_ok_n) v(osc_ok_t)

* mean current over the second half of the run
let idd_n = -i(vdd_n)
let idd_t = -i(vdd_t)
meas tran off_n avg idd_n from=250n to=500n
meas tran off_t avg idd_t from=250n to=500n
meas tran early_n avg idd_n from=250n to=375n
meas tran late_n avg idd_n from=375n to=500n
meas tran ok_high max v(osc_ok_n) from=250n to=500n
let idd_off_ua = off_n * 1e6
let idd_off_test_ua = off_t * 1e6
let drift_pct = 100 * abs(late_n - early_n) / off_n
let osc_ok_max_mv = ok_high * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_test_ua = $&idd_off_test_ua"
echo "idd_off_drift_pct = $&drift_pct"
echo "osc_ok_max_mv = $&osc_ok_max_mv"
.endc
.end
