ascfbosc frequency against supply, five supplies on one time axis

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Every copy shares the integrator's steps, so its frequency warp cancels
* between them. The deck sets its own supplies at the corner's process and
* temperature, as the pushing deck does.
.param fbar_kick = 22
.param vdd_1 = 1.62
.param vdd_2 = 1.71
.param vdd_3 = 1.80
.param vdd_4 = 1.89
.param vdd_5 = 1.98

* copy 1
vdd_1 vdd_1 0 {vdd_1}
ren_1 vdd_1 en_1 50
rtest_1 0 test_en_1 50
xdut_1 en_1 test_en_1 xin_1 xout_1 lo_1 div8_1 osc_ok_1 vdd_1 0 0 ascfbosc
xres_1 xin_1 xout_1 0 fbar
xload_1 lo_1 0 mixer_load
cdiv8_1 div8_1 0 5f

* copy 2
vdd_2 vdd_2 0 {vdd_2}
ren_2 vdd_2 en_2 50
rtest_2 0 test_en_2 50
xdut_2 en_2 test_en_2 xin_2 xout_2 lo_2 div8_2 osc_ok_2 vdd_2 0 0 ascfbosc
xres_2 xin_2 xout_2 0 fbar
xload_2 lo_2 0 mixer_load
cdiv8_2 div8_2 0 5f

* copy 3
vdd_3 vdd_3 0 {vdd_3}
ren_3 vdd_3 en_3 50
rtest_3 0 test_en_3 50
xdut_3 en_3 test_en_3 xin_3 xout_3 lo_3 div8_3 osc_ok_3 vdd_3 0 0 ascfbosc
xres_3 xin_3 xout_3 0 fbar
xload_3 lo_3 0 mixer_load
cdiv8_3 div8_3 0 5f

* copy 4
vdd_4 vdd_4 0 {vdd_4}
ren_4 vdd_4 en_4 50
rtest_4 0 test_en_4 50
xdut_4 en_4 test_en_4 xin_4 xout_4 lo_4 div8_4 osc_ok_4 vdd_4 0 0 ascfbosc
xres_4 xin_4 xout_4 0 fbar
xload_4 lo_4 0 mixer_load
cdiv8_4 div8_4 0 5f

* copy 5
vdd_5 vdd_5 0 {vdd_5}
ren_5 vdd_5 en_5 50
rtest_5 0 test_en_5 50
xdut_5 en_5 test_en_5 xin_5 xout_5 lo_5 div8_5 osc_ok_5 vdd_5 0 0 ascfbosc
xres_5 xin_5 xout_5 0 fbar
xload_5 lo_5 0 mixer_load
cdiv8_5 div8_5 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(xin_1) v(xin_2) v(xin_3) v(xin_4) v(xin_5)
+ i(v.xres_1.vmot) i(v.xres_2.vmot) i(v.xres_3.vmot) i(v.xres_4.vmot) i(v.xres_5.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 10p
wrdata supply_sweep.txt v(xin_1) v(xin_2) v(xin_3) v(xin_4) v(xin_5) i(v.xres_1.vmot) i(v.xres_2.vmot) i(v.xres_3.vmot) i(v.xres_4.vmot) i(v.xres_5.vmot)
.endc
.end
