Co-design die network admittances at the oscillation frequency

* The core with g tied to xin, the pads and the blocks on xin, driven at xin
* and at xout through large capacitors. The check prints these figures beside
* its own terms and does not use them.
.include codesign_dut.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50

xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore xin xin xout ib_core en vdd 0 pierce_core
cpadin xin 0 {fbar_cpad}
cpadout xout 0 {fbar_cpad}
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator

vport1 port1 0 dc 0 ac 0
cport1 port1 xin 1
vport2 port2 0 dc 0 ac 0
cport2 port2 xout 1

.control
set num_threads=1
.include codesign_frequency.spice
alter @vport1[acmag] = 1
ac lin 1 $&fosc $&fosc
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 1 $&fosc $&fosc

* two-port as a pi: shunts at xin and xout, a branch across, a transconductance
let w = 2 * pi * fosc
let y11 = -ac1.i(vport1)
let y21 = -ac1.i(vport2)
let y12 = -ac2.i(vport1)
let y22 = -ac2.i(vport2)
let net_gxin = real(y11 + y12)
let net_gxout = real(y22 + y12)
let net_gacross = -real(y12)
let net_gm = real(y21 - y12)
let net_c2 = imag(y11 + y12) / w
let net_c1 = imag(y22 + y12) / w
let net_cacross = -imag(y12) / w
echo "net_gxin = $&net_gxin"
echo "net_gxout = $&net_gxout"
echo "net_gacross = $&net_gacross"
echo "net_gm = $&net_gm"
echo "net_c1 = $&net_c1"
echo "net_c2 = $&net_c2"
echo "net_cacross = $&net_cacross"
.endc
.end
