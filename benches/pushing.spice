ascfbosc frequency pushing, two supplies on one time axis

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Both copies share the integrator's steps, so its frequency warp cancels.
* Start both resonators near 88% of the corner's steady amplitude, which moves
* by about 3% over the supply range, so that each still grows by more than 5%.
.param fbar_kick = {50 + 70 * (vdd - 1.62)}
.param vdd_low = 1.62
.param vdd_high = 1.98

* low-supply copy
vdd_l vdd_l 0 {vdd_low}
ven_l en_source_l 0 {vdd_low}
ren_l en_source_l en_l 50
vtest_l test_source_l 0 0
rtest_l test_source_l test_en_l 50
xdut_l en_l test_en_l xin_l xout_l lo_l div8_l osc_ok_l vdd_l 0 0 ascfbosc
xres_l xin_l xout_l 0 fbar
xload_l lo_l 0 mixer_load
cdiv8_l div8_l 0 5f

* high-supply copy
vdd_h vdd_h 0 {vdd_high}
ven_h en_source_h 0 {vdd_high}
ren_h en_source_h en_h 50
vtest_h test_source_h 0 0
rtest_h test_source_h test_en_h 50
xdut_h en_h test_en_h xin_h xout_h lo_h div8_h osc_ok_h vdd_h 0 0 ascfbosc
xres_h xin_h xout_h 0 fbar
xload_h lo_h 0 mixer_load
cdiv8_h div8_h 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(xin_l) v(xin_h) i(v.xres_l.vmot) i(v.xres_h.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 500n 0 10p
wrdata pushing.txt v(xin_l) v(xin_h) i(v.xres_l.vmot) i(v.xres_h.vmot)
.endc
.end
