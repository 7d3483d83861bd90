Model loop gain, loaded capacitances and noise

* model_dut.spice holds the corner, the cells and the resonator, and
* model_probes.spice the lines that print the MIM capacitors; both are written
* by model/model_bench.tcl into the run folder
.include model_dut.spice

vsup vdd 0 dc {vdd} ac 0
ven ens 0 {vdd}
ren ens en 50

.include model_circuit.spice

* injection between g and xin: series voltage, then shunt current
vinj g xin dc 0 ac 0
iinj 0 g dc 0 ac 0

* A copy with the pads in place of the resonator gives the loaded C1 and C2.
* Its xin and xout are driven through 1 F, which leaves their DC levels free.
ven_copy ens_copy 0 {vdd}
ren_copy ens_copy en_copy 50
xbias_copy en_copy arm_copy ib_core_copy ib_det_copy ib_cmp_copy vdd 0 ib_buf_copy ib_alc_copy bias_cgm
xcore_copy xin_copy xin_copy xout_copy ib_core_copy en_copy vdd 0 pierce_core
cpad_in_copy xin_copy 0 {fbar_cpad}
cpad_out_copy xout_copy 0 {fbar_cpad}
xbuf_copy xin_copy lo_copy vdd 0 ib_buf_copy lo_buffer
xsquarer_copy lo_copy vdd sq_copy vdd 0 en_copy lo_squarer
xmixer_copy lo_copy 0 mixer_load
xdet_copy xin_copy arm_copy ib_det_copy pk_copy ref_copy vdd 0 en_copy peak_detector
xcmp_copy pk_copy ref_copy ib_cmp_copy en_copy ok_copy vdd 0 arm_copy comparator
cdrive_in xin_copy drive_in 1
vdrive_in drive_in 0 dc 0 ac 0
cdrive_out xout_copy drive_out 1
vdrive_out drive_out 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
let vxin = v(xin)
echo "vxin = $&vxin"
.include model_probes.spice

* voltage injection with the copy driven at xin, then current injection with it driven at xout
alter @vinj[acmag] = 1
alter @vdrive_in[acmag] = 1
ac lin 2001 1.88g 1.96g
alter @vinj[acmag] = 0
alter @vdrive_in[acmag] = 0
alter @iinj[acmag] = 1
alter @vdrive_out[acmag] = 1
ac lin 2001 1.88g 1.96g
alter @iinj[acmag] = 0
alter @vdrive_out[acmag] = 0

* return ratio with oscillation at a gain above 1, and the copy's admittances
let tv = -ac1.v(xin) / ac1.v(g)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let loop = -(tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
let yin_re = real(-ac1.i(vdrive_in))
let yin_im = imag(-ac1.i(vdrive_in))
let yout_re = real(-ac2.i(vdrive_out))
let yout_im = imag(-ac2.i(vdrive_out))
let yacross_re = real(ac2.i(vdrive_in))
let yacross_im = imag(ac2.i(vdrive_in))
wrdata model_loop.txt loop_re loop_im yin_re yin_im yout_re yout_im yacross_re yacross_im

* Noise at xin across the pulling range and at low offsets, each device on
* its own. The default solver is kept because KLU breaks .noise.
* Each noise run leaves its integrated plot current, after its spectra.
noise v(xin) vsup lin 41 1.90g 1.94g 1
setplot previous
write model_noise_rf.raw all
noise v(xin) vsup dec 5 1k 100meg 1
setplot previous
write model_noise_lf.raw all
.endc
.end
