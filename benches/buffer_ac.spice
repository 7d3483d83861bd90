LO buffer bias, input admittance and gain at 1.92 GHz
.param xin_dc = 0.89

.include $ROOT/benches/mixer_load.spice

* supply, en through 50 ohm, and xin drive
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vxin xin 0 dc {xin_dc} ac 1

* bias with mirror diodes on the outputs that the buffer does not use
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore_load ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdet_load ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_load ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer on its own supply meter, with its loads
vmeter vdd vdd_buffer 0
xbuffer xin lo vdd_buffer 0 ib_buf lo_buffer
xload lo 0 mixer_load
xsquarer lo vdd sq vdd 0 en lo_squarer
cw_lo lo 0 5f

.save v(vdd) v(xin) v(lo) i(vxin) i(vmeter)

.control
set num_threads=1
op

* supply current of the cell and the drop across its load
let current_ua = i(vmeter) * 1e6
let irl_v = v(vdd) - v(lo)
echo "current_ua = $&current_ua"
echo "irl_v = $&irl_v"

ac lin 1 1.92e9 1.92e9

* compute the input admittance and the gain
let yin = -i(vxin) / v(xin)
let gin_us = real(yin) * 1e6
let cin_ff = imag(yin) / (2 * pi * 1.92e9) * 1e15
let av = v(lo) / v(xin)
let gain = mag(av)
let phase_deg = ph(av) * 180 / pi
echo "gin_us = $&gin_us"
echo "cin_ff = $&cin_ff"
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
.endc
.end
