Co-design loads on xin at the oscillation frequency

* codesign_dut.spice holds the corner and the cells, codesign_values.spice the
* xin level and the frequency, and codesign_load_probes.spice the lines that
* print the load devices' operating points and node voltages
.include codesign_dut.spice
.include codesign_values.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
vxin xin 0 dc {codesign_vxin} ac 1

* bias, with a mirror diode on the core output
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcoreload ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* blocks on xin
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator

.control
set num_threads=1
.include codesign_frequency.spice
ac lin 1 $&fosc $&fosc
.include codesign_load_probes.spice

* input admittance straight from the source, printed beside the sum
let yload = -i(vxin)
let gload_direct = real(yload)
let cload_direct = imag(yload) / (2 * pi * fosc)
echo "gload_direct = $&gload_direct"
echo "cload_direct = $&cload_direct"
.endc
.end
