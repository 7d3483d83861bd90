ascfbosc en toggle from steady oscillation

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start the resonator just below its steady amplitude, so that it settles within
* 300 ns. The steady motional current rises with the corner's supply, from about
* 7.3 mA at ss_cold to 11.0 mA at ff_hot, and the kick follows it.
.param fbar_kick = {57 + 80 * (vdd - 1.62)}

* supply, then en low from 300 ns to 500 ns and test_en low through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd})
ren en_source en 50
vtest test_source 0 0
rtest test_source test_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 0 ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(en) v(xdut.arm) v(xin) v(lo) v(osc_ok) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 900n 0 10p
wrdata toggle.txt v(en) v(xdut.arm) v(xin) v(lo) v(osc_ok) i(v.xres.vmot)
.endc
.end
