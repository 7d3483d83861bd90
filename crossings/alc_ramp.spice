ascfbosc with the loop closed, from a supply ramp with en and alc_en tied to the supply

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* supply ramp over 1 us, en and alc_en tied to the supply through 50 ohm
vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 50
vtest test_source 0 {vdd}
rtest test_source test_en 50
ralc vdd alc_en 50

xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(en) v(xdut.arm) v(xin) v(lo) v(osc_ok)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2.5u 0 10p
wrdata mode.txt v(en) v(xdut.arm) v(xin) v(lo) v(osc_ok)
.endc
.end
