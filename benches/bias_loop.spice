Constant-gm loop gain at the mirror gate

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50

* bias with the core and three mirror diodes as loads
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore xin xin xout ib_core en vdd 0 pierce_core
xdet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AC voltage on the mirror gate through a coupling capacitor that is open at DC.
* The loop cannot be cut inside the cell, so its gain follows from Blackman's
* relation: the admittance at pg is Y_dead (1 - gain), and Y_dead is taken with
* the NMOS gate ng held at AC ground, which kills the loop.
vinj inj 0 dc 0 ac 1
cinj inj xbias.pg 1
ckill xbias.ng 0 1e-18

.control
set num_threads=1
ac dec 40 1k 10g
alter ckill c = 1
ac dec 40 1k 10g

* gain from the two admittances
let yloop = -ac1.i(vinj)
let ydead = -ac2.i(vinj)
let gain = mag(1 - yloop / ydead)
let loop_gain_peak = vecmax(gain)
let dc_gain = gain[0]
echo "loop_gain_peak = $&loop_gain_peak"
echo "loop_gain_dc = $&dc_gain"
.endc
.end
