ascfbosc with the loop closed, a supply step from the settled state

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* en at 10 ns; the supply falls by 100 mV in 10 ns at 900 ns
.param supply_step = 0.1
vdd vdd 0 pwl(0 {vdd} 900n {vdd} 910n {vdd - supply_step})
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 50
vtest test_source 0 {vdd}
rtest test_source test_en 50
valc alc_source 0 {vdd}
ralc alc_source alc_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(xin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.5u 0 10p
wrdata alc_step.txt v(xin)
.endc
.end
