Model reference start-up of the core, bias and resonator from en

.include model_dut.spice

vsup vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 50
vinj g xin 0
.include model_circuit.spice

* The motional current starts in the nanoamperes, so abstol sits well below it.
.options vntol=1e-9 abstol=1e-14
.save v(en) v(xin) v(ok) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 520n 0 10p
wrdata model_startup.txt v(en) v(xin) v(ok) i(v.xres.vmot)
.endc
.end
