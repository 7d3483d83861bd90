ascfbosc lo and div8 levels in steady state

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* start the resonator near 30% of its steady amplitude at tt
.param fbar_kick = 22

* supply and control inputs through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
* Raise test_en once the envelope has nearly settled, so that the prescaler
* does not slow the first 450 ns of the run
vtest test_source 0 pwl(0 0 450n 0 450.1n {vdd})
rtest test_source test_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 0 ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(lo) v(div8) v(osc_ok) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 10p
wrdata outputs.txt v(lo) v(div8) v(osc_ok) i(v.xres.vmot)
.endc
.end
