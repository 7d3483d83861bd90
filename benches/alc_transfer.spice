amp_control DC transfer into the core mirror

* One copy of bias_cgm, pierce_core (no resonator, g tied to xin) and
* amp_control. pk is stepped against ref at the levels the chip shows at the
* regulated point, and vtp - vtn is V_t's design value.
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
valc alcs 0 {vdd}
ralc alcs alc_en 50
vok oks 0 {vdd}
rok oks osc_ok 50

* detector outputs and target, from bench sources through resistors
vpk pks 0 0.33
rpk pks pk 75k
vref refs 0 0.07
rref refs ref 53k
vvtp vtps 0 0.332
rvtp vtps vtp 10k
vvtn vtns 0 0.07
rvtn vtns vtn 10k

* die temperature, which names the corner's chip levels
btemp tsense 0 v=temper

* bias, core and loop
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
vcore vdd vddc 0
xcore xin xin xout ib_core en vddc 0 pierce_core
xdet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vamp vdd vdda 0
vialc ialc ib_core 0
xamp pk ref vtp vtn ib_alc ialc alc_en en osc_ok vdda 0 amp_control

.control
set num_threads=1
save i(vcore) i(vialc) i(vamp) v(pk) v(ref) v(tsense) v(vdd)
let vt = 0.262

* ref and pk at the regulated point in the whole-IP alc runs at tt, ss_cold and
* ff_hot; other temperatures take the nearest of the three
op
let die = v(tsense)
let supply = v(vdd)
let ref_chip = 0.0694
let pk_chip = 0.3290
if die < -10
  let ref_chip = 0.0175
  let pk_chip = 0.2806
end
if die > 50
  let ref_chip = 0.1550
  let pk_chip = 0.4114
end
let ref_chip_mv = ref_chip * 1e3
let pk_chip_mv = pk_chip * 1e3
echo "ref_chip_mv = $&ref_chip_mv"
echo "pk_chip_mv = $&pk_chip_mv"
alter vref dc = ref_chip
alter vvtn dc = ref_chip
let vtp_level = ref_chip + vt
alter vvtp dc = vtp_level

* fixed mode: alc_en low, pk at ref. Each op opens a plot of its own, so
* every figure is carried on to the next one as a string.
set vt_level = "$&vt"
set ref_level = "$&ref_chip"
set supply_level = "$&supply"
alter vpk dc = ref_chip
alter valc dc = 0
op
let icore = i(vcore)
let iamp = i(vamp)
set icore_off = "$&icore"
set iheld = "$&iamp"
alter valc dc = $supply_level

* loop on at zero pk - ref, then on the clamp 0.6 V above
op
let icore = i(vcore)
let ialc = i(vialc)
let iown = i(vamp) - i(vialc)
set icore_zero = "$&icore"
set ialc_zero = "$&ialc"
set iown_zero = "$&iown"
let pk_top = $ref_level + 0.6
set pk_top = "$&pk_top"
alter vpk dc = pk_top
op
let icore_off = $icore_off
let iheld = $iheld
let icore_zero = $icore_zero
let ialc_zero = $ialc_zero
let iown_zero = $iown_zero
let ref_chip = $ref_level
let pk_top = $pk_top
let icore_floor = i(vcore)
let ialc_top = i(vialc)
let iown_top = i(vamp) - i(vialc)

* the bias must have started: the fixed mode near 750 uA at tt, never below 100 uA
if icore_off < 100u
  echo "alc_transfer: the fixed-mode core current is below 100 uA; the bias has not started"
  quit 1
end
if icore_zero < 100u
  echo "alc_transfer: the core current at zero pk - ref is below 100 uA; the bias has not started"
  quit 1
end
let icore_zero_ua = icore_zero * 1e6
let icore_floor_ua = icore_floor * 1e6
let icore_off_ua = icore_off * 1e6
let floor_ratio = icore_floor / icore_zero
let icore_fixed_err_pct = abs(icore_off - icore_zero) / icore_off * 100
echo "icore_zero_ua = $&icore_zero_ua"
echo "icore_floor_ua = $&icore_floor_ua"
echo "floor_ratio = $&floor_ratio"
echo "icore_off_ua = $&icore_off_ua"
echo "icore_fixed_err_pct = $&icore_fixed_err_pct"

* supply current of amp_control besides i_alc
let iown_zero_ua = iown_zero * 1e6
let iown_top_ua = iown_top * 1e6
let iheld_ua = iheld * 1e6
echo "iown_zero_ua = $&iown_zero_ua"
echo "iown_top_ua = $&iown_top_ua"
echo "iheld_ua = $&iheld_ua"
let ialc_zero_ua = ialc_zero * 1e6
let ialc_top_ua = ialc_top * 1e6
echo "ialc_zero_ua = $&ialc_zero_ua"
echo "ialc_top_ua = $&ialc_top_ua"

* a half point counts only on a rising range of at least 1 uA, with the core
* current falling by half
let ihalf = (ialc_zero + ialc_top) / 2
let falling = 0
if ialc_top - ialc_zero > 1u
  if icore_zero > 2 * icore_floor
    let falling = 1
  end
end
echo "falling = $&falling"

* Bisect pk for half the range of i_alc, from operating points only. The
* integrator's DC gain makes the transfer steep, so a sweep would spend most of
* its points on either plateau.
if falling > 0
  set half_current = "$&ihalf"
  set low = "$&ref_chip"
  set high = "$&pk_top"
  let step = 0
  set step = "0"
  while step < 24
    let mid = ($low + $high) / 2
    alter vpk dc = mid
    op
    let mid = ($low + $high) / 2
    let ialc = i(vialc)
    if ialc < $half_current
      set low = "$&mid"
    else
      set high = "$&mid"
    end
    let step = $step + 1
    set step = "$&step"
  end
  let pk_half = ($low + $high) / 2
  alter vpk dc = pk_half
  op
  let vt_half_mv = (v(pk) - v(ref)) * 1e3
  let pk_half_mv = v(pk) * 1e3
  let ref_mv = v(ref) * 1e3
  echo "vt_half_mv = $&vt_half_mv"
  echo "pk_half_mv = $&pk_half_mv"
  echo "ref_mv = $&ref_mv"
end
.endc
.end
