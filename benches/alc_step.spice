ascfbosc with the loop closed, a supply step against an unstepped twin

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* The stepped copy's supply falls by 100 mV in 10 ns at step_start. The twin
* shares the integrator's steps, so the two envelopes differ only by the step.
.param supply_step = 0.1
.param step_start = 0.5e-6

* Start both copies near regulation: the resonator near A_reg, and the loop
* released with its integrator near its regulated level at tt
.param fbar_kick = 40
.param pk_start = 0.55
.param integrator_start = 0.765

* stepped copy, in mission mode
vdd_s vdd_s 0 pwl(0 {vdd} {step_start} {vdd} {step_start + 10n} {vdd - supply_step})
ven_s en_source_s 0 {vdd}
ren_s en_source_s en_s 50
vtest_s test_source_s 0 0
rtest_s test_source_s test_en_s 50
valc_s alc_source_s 0 {vdd}
ralc_s alc_source_s alc_en_s 50
xdut_s en_s test_en_s xin_s xout_s lo_s div8_s osc_ok_s vdd_s 0 alc_en_s ascfbosc
xres_s xin_s xout_s 0 fbar
xload_s lo_s 0 mixer_load
cdiv8_s div8_s 0 5f

* unstepped twin, in mission mode
vdd_t vdd_t 0 {vdd}
ven_t en_source_t 0 {vdd}
ren_t en_source_t en_t 50
vtest_t test_source_t 0 0
rtest_t test_source_t test_en_t 50
valc_t alc_source_t 0 {vdd}
ralc_t alc_source_t alc_en_t 50
xdut_t en_t test_en_t xin_t xout_t lo_t div8_t osc_ok_t vdd_t 0 alc_en_t ascfbosc
xres_t xin_t xout_t 0 fbar
xload_t lo_t 0 mixer_load
cdiv8_t div8_t 0 5f

* Hold pk above osc_ok's threshold and the integrator at its start in the
* operating point, so that the loop runs from the first step. Without them the
* operating point holds the loop at its preset until osc_ok rises.
.ic v(xdut_s.pk)={pk_start} v(xdut_t.pk)={pk_start}
.ic v(xdut_s.xcontrol.c)={integrator_start} v(xdut_t.xcontrol.c)={integrator_start}
.ic v(xdut_s.xcontrol.o)={integrator_start} v(xdut_t.xcontrol.o)={integrator_start}

.options vntol=1e-9 abstol=1e-14
.save v(xin_s) v(xin_t)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.1u 0 10p
wrdata alc_step.txt v(xin_s) v(xin_t)
.endc
.end
