ascfbosc with the loop closed, alc_en low for 200 ns during regulation

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start near regulation: the resonator near A_reg, and the loop released with
* its integrator near its regulated level at ss_cold
.param fbar_kick = 40
.param pk_start = 0.55
.param integrator_start = 0.678

* supply and en high, test_en low, alc_en low from 0.6 us to 0.8 us; the run
* ends 1.05 us after alc_en returns, so that a settling of up to 1 us is read
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vtest test_source 0 0
rtest test_source test_en 50
valc alc_source 0 pwl(0 {vdd} 0.6u {vdd} 0.6001u 0 0.8u 0 0.8001u {vdd})
ralc alc_source alc_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

* Hold pk above osc_ok's threshold and the integrator at its start in the
* operating point, so that the loop runs from the first step. Without them the
* operating point holds the loop at its preset until osc_ok rises.
.ic v(xdut.pk)={pk_start} v(xdut.xcontrol.c)={integrator_start} v(xdut.xcontrol.o)={integrator_start}

.options vntol=1e-9 abstol=1e-14
.save v(en) v(alc_en) v(xdut.arm) v(xin) v(lo) v(osc_ok)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.85u 0 10p
wrdata mode.txt v(en) v(alc_en) v(xdut.arm) v(xin) v(lo) v(osc_ok)
.endc
.end
