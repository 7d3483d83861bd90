Pierce loop gain at the floor current, amp_control on its clamp

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50

* core, bias and resonator
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
xcore g xin xout ib_core en vdd 0 pierce_core
xres xin xout 0 fbar

* loads on xin: buffer with its own loads, detector and comparator
xbuf xin lo vdd 0 ib_buf lo_buffer
xsquarer lo vdd sq vdd 0 en lo_squarer
xmixer lo 0 mixer_load
xdet xin arm ib_det pk ref vdd 0 en peak_detector
xcmp pk ref ib_cmp en ok vdd 0 arm comparator

* amp_control on its clamp: its pk input held 0.6 V above ref, far past the target,
* and en standing in for alc_en and osc_ok
xbgr vtp vtn en vdd 0 bandgap_ref
vover over_source ref 0.6
rover over_source pk_high 1k
xalc pk_high ref vtp vtn ib_alc ib_core en en en vdd 0 amp_control

* injection: series voltage, then shunt current
vinj g xin dc 0 ac 0
iinj 0 g dc 0 ac 0

.control
set num_threads=1

* voltage and current injection, near f_osc and wide
alter @vinj[acmag] = 1
ac lin 2001 1.88g 1.96g
ac dec 200 0.2g 20g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 2001 1.88g 1.96g
ac dec 200 0.2g 20g

* return ratio, sign flipped so that oscillation needs a gain above 1 at zero phase
let tv = -ac1.v(xin) / ac1.v(g)
let ti = ac3.i(vinj) / (1 - ac3.i(vinj))
let near = -(tv * ti - 1) / (tv + ti + 2)
let fnear = real(ac1.frequency)
let tv = -ac2.v(xin) / ac2.v(g)
let ti = ac4.i(vinj) / (1 - ac4.i(vinj))
let wide = -(tv * ti - 1) / (tv + ti + 2)
let fwide = real(ac2.frequency)

* zero-phase crossings near f_osc: the largest is the oscillation
let best = 0
let fbest = 0
let other = 0
let n = length(near)
let k = 0
while k < n - 1
  let a0 = imag(near[k])
  let a1 = imag(near[k+1])
  if a0 * a1 <= 0 and a0 ne a1
    let frac = a0 / (a0 - a1)
    let gain = real(near[k]) + frac * (real(near[k+1]) - real(near[k]))
    if gain > best
      if best > other
        let other = best
      end
      let best = gain
      let fbest = fnear[k] + frac * (fnear[k+1] - fnear[k])
    else
      if gain > other
        let other = gain
      end
    end
  end
  let k = k + 1
end

* zero-phase crossings elsewhere in the wide sweep
let n = length(wide)
let k = 0
while k < n - 1
  let a0 = imag(wide[k])
  let a1 = imag(wide[k+1])
  if fwide[k+1] < 1.88g or fwide[k] > 1.96g
    if a0 * a1 <= 0 and a0 ne a1
      let frac = a0 / (a0 - a1)
      let gain = real(wide[k]) + frac * (real(wide[k+1]) - real(wide[k]))
      if gain > other
        let other = gain
      end
    end
  end
  let k = k + 1
end

* no crossing near f_osc means no figure; other crossings may be absent
if best > 0
  let f_zero_ghz = fbest / 1e9
  echo "loop_gain = $&best"
  echo "f_zero_ghz = $&f_zero_ghz"
  echo "parasitic_gain = $&other"
end
.endc
.end
