Co-design operating point and return ratio against an added gm

* codesign_dut.spice holds the corner, the cells and the resonator, and
* codesign_probes.spice the operating-point lines of the core's devices; both
* are written by model/codesign.tcl into the run folder
.include codesign_dut.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50

* core, bias, resonator and the blocks on xin
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore g xin xout ib_core en vdd 0 pierce_core
xres xin xout 0 fbar
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator

* break at M1's gate resistor, and an ideal gm from g1 to xout beside M1
vinj g xin dc 0 ac 0
iinj 0 g dc 0 ac 0
cdelta xcore.g1 sense 1
rdelta sense 0 1e12
gdelta xout 0 sense 0 0

* xout can be shorted to read M1's transconductance at its terminals
cshort xout short 1e-18
vshort short 0 0

.control
set num_threads=1
op
.include codesign_probes.spice
let vxin = v(xin)
echo "vxin = $&vxin"
setplot const
let gm1 = op1.gm1_total
let gm1_terminal = 0
let gain0 = 0
let fzero0 = 0
let gain1 = 0
let added1 = 0
let gain2 = 0
let added2 = 0

* M1's gm at its terminals, with xout shorted at 1 MHz
alter @cshort[capacitance] = 1
alter @vinj[acmag] = 1
ac lin 1 1meg 1meg
let const.gm1_terminal = -real(i(vshort) / v(xcore.g1))
alter @cshort[capacitance] = 1e-18
setplot const
let added = 0
let runs = 0

* return ratio with no added gm, then at about half and at about unity
while const.runs < 3
  alter @gdelta[gain] = $&const.added
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac lin 2001 1.88g 1.96g
  set voltage = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac lin 2001 1.88g 1.96g
  let tv = -{$voltage}.v(xin) / {$voltage}.v(g)
  let ti = i(vinj) / (1 - i(vinj))
  let near = -(tv * ti - 1) / (tv + ti + 2)
  let fnear = real(frequency)

  * largest gain at a zero-phase crossing
  let gain = 0
  let fzero = 0
  let n = length(near)
  let k = 0
  while k < n - 1
    let a0 = imag(near[k])
    let a1 = imag(near[k+1])
    if a0 * a1 <= 0 and a0 ne a1
      let frac = a0 / (a0 - a1)
      let value = real(near[k]) + frac * (real(near[k+1]) - real(near[k]))
      if value gt gain
        let gain = value
        let fzero = fnear[k] + frac * (fnear[k+1] - fnear[k])
      end
    end
    let k = k + 1
  end
  if gain le 0
    echo "no zero-phase crossing with an added gm of $&const.added"
    quit 1
  end

  * pick the next added gm from the gain just read
  if const.runs eq 0
    let const.gain0 = gain
    let const.fzero0 = fzero
    let const.added = -0.5 * const.gm1
  end
  if const.runs eq 1
    let const.gain1 = gain
    let const.added1 = const.added
    let const.added = -(1 - 1 / const.gain0) * const.gm1
  end
  if const.runs eq 2
    let const.gain2 = gain
    let const.added2 = const.added
  end
  let const.runs = const.runs + 1
end

setplot const
echo "gm1_op = $&gm1"
echo "gm1_terminal = $&gm1_terminal"
echo "gain_0 = $&gain0"
echo "f_zero = $&fzero0"
echo "added_1 = $&added1"
echo "gain_1 = $&gain1"
echo "added_2 = $&added2"
echo "gain_2 = $&gain2"
.endc
.end
