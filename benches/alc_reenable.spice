ascfbosc with the loop closed, alc_en low for 200 ns during regulation

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start the resonator near A_reg, so that the loop regulates well before
* alc_en falls at 0.8 us; it rises again at 1.0 us.
.param fbar_kick = 37

* supply, en and test_en high, alc_en through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vtest test_source 0 {vdd}
rtest test_source test_en 50
valc alc_source 0 pwl(0 {vdd} 0.8u {vdd} 0.8001u 0 1.0u 0 1.0001u {vdd})
ralc alc_source alc_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(en) v(alc_en) v(xdut.arm) v(xin) v(lo) v(osc_ok)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2.1u 0 10p
wrdata mode.txt v(en) v(alc_en) v(xdut.arm) v(xin) v(lo) v(osc_ok)
.endc
.end
