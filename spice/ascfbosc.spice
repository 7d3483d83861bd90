* ascfbosc top level

* The caps named cw_* and the resistor rw_vdd_core are estimated wire loads of
* the routing between blocks.
* Drop the ones inside a block once that block is drawn and extracted.
.param core_strap = 1

.subckt ascfbosc en test_en xin xout lo div8 osc_ok vdd vss alc_en

* bias
xbias en arm ib_core ib_det ib_cmp vdd vss ib_buf ib_alc bias_cgm
cw_ib_core ib_core vss 5f
cw_ib_buf ib_buf vss 5f
cw_arm arm vss 3f

* Pierce core; M1's gate joins xin here, which is where loopgain breaks the loop.
* The core's own supply strap is an estimated 1 ohm of metal, across which the
* benches read the core current.
xcore xin xin xout ib_core en vdd_core vss pierce_core
rw_vdd_core vdd vdd_core {core_strap}
cw_xin xin vss 10f
cw_xout xout vss 10f

* carrier
xbuffer xin lo vdd vss ib_buf lo_buffer
cw_lo lo vss 5f

* test-mode prescaler
xprescaler lo test_en div8 vdd vss en prescaler_div8
cw_div8 div8 vss 5f

* amplitude detector
xdetector xin arm ib_det pk ref vdd vss en peak_detector
xcomparator pk ref ib_cmp en osc_ok vdd vss arm comparator
cw_pk pk vss 2f
cw_ref ref vss 2f
cw_osc_ok osc_ok vss 3f

* amplitude control, drawing i_alc from the core mirror's input
xreference vtp vtn en vdd vss bandgap_ref
xcontrol pk ref vtp vtn ib_alc ib_core alc_en en osc_ok vdd vss amp_control
cw_vtp vtp vss 2f
cw_vtn vtn vss 2f
cw_ib_alc ib_alc vss 3f
.ends ascfbosc
