ascfbosc pushing with the amplitude control loop closed, two supplies on one time axis

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Both copies share the integrator's steps, so its frequency warp cancels.
.param vdd_low = 1.62
.param vdd_high = 1.98

* Start both copies near regulation: the resonator near A_reg, which the loop
* holds at either supply, and the loop released with its integrator near the
* regulated level of each copy at ss_cold
.param fbar_kick = 39.5
.param pk_start = 0.55
.param integrator_low = 0.678
.param integrator_high = 0.695

* low-supply copy
vdd_l vdd_l 0 {vdd_low}
ven_l en_source_l 0 {vdd_low}
ren_l en_source_l en_l 50
vtest_l test_source_l 0 0
rtest_l test_source_l test_en_l 50
valc_l alc_source_l 0 {vdd_low}
ralc_l alc_source_l alc_en_l 50
xdut_l en_l test_en_l xin_l xout_l lo_l div8_l osc_ok_l vdd_l 0 alc_en_l ascfbosc
xres_l xin_l xout_l 0 fbar
xload_l lo_l 0 mixer_load
cdiv8_l div8_l 0 5f

* high-supply copy
vdd_h vdd_h 0 {vdd_high}
ven_h en_source_h 0 {vdd_high}
ren_h en_source_h en_h 50
vtest_h test_source_h 0 0
rtest_h test_source_h test_en_h 50
valc_h alc_source_h 0 {vdd_high}
ralc_h alc_source_h alc_en_h 50
xdut_h en_h test_en_h xin_h xout_h lo_h div8_h osc_ok_h vdd_h 0 alc_en_h ascfbosc
xres_h xin_h xout_h 0 fbar
xload_h lo_h 0 mixer_load
cdiv8_h div8_h 0 5f

* Hold pk above osc_ok's threshold and the integrator at its start in the
* operating point, so that the loop runs from the first step. Without them the
* operating point holds the loop at its preset until osc_ok rises.
.ic v(xdut_l.pk)={pk_start} v(xdut_h.pk)={pk_start}
.ic v(xdut_l.xcontrol.c)={integrator_low} v(xdut_l.xcontrol.o)={integrator_low}
.ic v(xdut_h.xcontrol.c)={integrator_high} v(xdut_h.xcontrol.o)={integrator_high}

.options vntol=1e-9 abstol=1e-14
.save v(xin_l) v(xin_h) i(v.xres_l.vmot) i(v.xres_h.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 0.8u 0 10p
wrdata alc_pushing.txt v(xin_l) v(xin_h) i(v.xres_l.vmot) i(v.xres_h.vmot)
.endc
.end
