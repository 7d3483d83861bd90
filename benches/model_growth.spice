Model large-signal growth of the core on its resonator to its steady amplitude

* model_values.spice sets fbar_kick, which starts the resonator at a few percent
* of its steady amplitude with the bias already settled, and the run's length
.include model_dut.spice
.include model_values.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
vinj g xin 0
.include model_circuit.spice

.options vntol=1e-9 abstol=1e-14
.save v(xin) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&model_stop 0 10p
wrdata model_growth.txt v(xin) i(v.xres.vmot)
.endc
.end
