ascfbosc start-up from enable

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* supply and control inputs through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 50
vtest test_source 0 0
rtest test_source test_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 0 ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

* The motional current starts in the nanoamperes, so abstol sits well below it.
.options vntol=1e-9 abstol=1e-14
.save v(en) v(xin) v(lo) v(osc_ok) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 650n 0 10p
wrdata startup.txt v(en) v(xin) v(lo) v(osc_ok) i(v.xres.vmot)
.endc
.end
