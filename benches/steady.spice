ascfbosc steady state with every block running

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start the resonator near 92% of its steady amplitude, so that it still grows
* by more than 5% and settles within 300 ns. The steady motional current goes
* from about 7.3 mA at ss_cold to 11.0 mA at ff_hot, and the kick follows the
* corner's supply.
.param fbar_kick = {52 + 74 * (vdd - 1.62)}

* supply and control inputs through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vtest test_source 0 {vdd}
rtest test_source test_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 0 ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(xin) v(xout) i(vdd) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 400n 0 10p
wrdata steady.txt v(xin) v(xout) i(vdd) i(v.xres.vmot)
.endc
.end
