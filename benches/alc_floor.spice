Core at its floor current, held by amp_control's clamp, with the detector

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice

* start the resonator near 10% of its steady amplitude at tt, below the floor's swing at every corner
.param fbar_kick = 7

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50

* bias, core and resonator; the core's supply through an ammeter
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
vcore vdd vddc 0
xcore xin xin xout ib_core en vddc 0 pierce_core
xres xin xout 0 fbar

* loads on xin: buffer with its own loads, detector and comparator
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator

* amp_control on its clamp: its pk input held 0.6 V above ref, far past the target,
* and en standing in for alc_en and osc_ok
xbgr vtp vtn en vdd 0 bandgap_ref
vover over_source ref 0.6
rover over_source pk_high 1k
cpk pk_high 0 100f
xalc pk_high ref vtp vtn ib_alc ib_core en en en vdd 0 amp_control

.options vntol=1e-9 abstol=1e-14
.save v(xin) i(vcore) v(pk) v(ref) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1.2u 0 10p
wrdata alc_floor.txt v(xin) i(vcore) v(pk) v(ref) i(v.xres.vmot)
.endc
.end
