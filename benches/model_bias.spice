Model bias start from en

.include model_dut.spice

* supply up, en through 50 ohm at 10 ns
vsup vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 50

* bias with the core and three mirror diodes as loads
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
vcore vdd vddc 0
xcore xin xin xout ib_core en vddc 0 pierce_core
xdet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* No resonator here, and the trapezoidal rule rings in the mirror's decoupling capacitor
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(arm) i(vcore)
tran 0.2n 1.01u 0 1n
let icore = i(vcore)
wrdata model_bias.txt v(en) v(arm) icore
.endc
.end
