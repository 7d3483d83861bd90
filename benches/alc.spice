ascfbosc with the amplitude control loop closed, from enable

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* supply, en at 10 ns, test_en falls at 1.2 us for the mission-mode power
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 50
vtest test_source 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
rtest test_source test_en 50
valc alc_source 0 {vdd}
ralc alc_source alc_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

.options vntol=1e-9 abstol=1e-14
.save v(en) v(test_en) v(xin) v(lo) v(osc_ok) v(xdut.arm) i(vdd) i(v.xres.vmot) v(xdut.vdd_core)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.3u 0 10p
wrdata alc.txt v(en) v(test_en) v(xin) v(lo) v(osc_ok) v(xdut.arm) i(vdd) i(v.xres.vmot) v(xdut.vdd_core)
.endc
.end
