amp_control DC transfer into the core mirror

* Two copies of bias_cgm, pierce_core (no resonator, g tied to xin) and
* amp_control: copy a runs the loop (alc_en and osc_ok high), copy b holds the
* fixed mode (alc_en low). pk is swept against ref, both at the levels the
* chip shows at the regulated point, and vtp - vtn is V_t's design value.
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 50
valh alhs 0 {vdd}
ralh alhs alc_hi 50
vall alls 0 0
rall alls alc_lo 50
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

* copy a: loop on
xbiasa en arma ib_corea ib_deta ib_cmpa vdd 0 ib_bufa ib_alca bias_cgm
vcorea vdd vddca 0
xcorea xina xina xouta ib_corea en vddca 0 pierce_core
xdeta ib_deta ib_deta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmpa ib_cmpa ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufa ib_bufa ib_bufa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vampa vdd vddaa 0
vialca ialca ib_corea 0
xampa pk ref vtp vtn ib_alca ialca alc_hi en osc_ok vddaa 0 amp_control

* copy b: alc_en low, the fixed mode
xbiasb en armb ib_coreb ib_detb ib_cmpb vdd 0 ib_bufb ib_alcb bias_cgm
vcoreb vdd vddcb 0
xcoreb xinb xinb xoutb ib_coreb en vddcb 0 pierce_core
xdetb ib_detb ib_detb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmpb ib_cmpb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufb ib_bufb ib_bufb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vampb vdd vddab 0
vialcb ialcb ib_coreb 0
xampb pk ref vtp vtn ib_alcb ialcb alc_lo en osc_ok vddab 0 amp_control

.control
set num_threads=1
save i(vcorea) i(vcoreb) i(vialca) i(vialcb) i(vampa) i(vampb) v(pk) v(ref) v(tsense)
* V_t's design value
let vt = 0.262
* ref and pk at the regulated point in the whole-IP alc runs at tt, ss_cold and
* ff_hot; other temperatures take the nearest of the three
op
let die = v(tsense)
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
* pk - ref from 0 to 0.6 V in 5 mV steps for the ends of the range
let sweep_from = ref_chip
let sweep_to = ref_chip + 0.6
dc vpk $&sweep_from $&sweep_to 5m
let dv = v(pk) - v(ref)
let icore = i(vcorea)
let icoreb = i(vcoreb)
let ialc = i(vialca)
let npt = length(dv)
let ilast = npt - 1
let icore_zero = icore[0]
let icore_floor = icore[ilast]
let icore_off = icoreb[0]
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
* supply current of amp_control besides i_alc, at zero pk - ref and on the
* clamp, and with alc_en low
let iown = i(vampa) - ialc
let iown_zero_ua = iown[0] * 1e6
let iown_top_ua = iown[ilast] * 1e6
let iheld_ua = i(vampb)[0] * 1e6
echo "iown_zero_ua = $&iown_zero_ua"
echo "iown_top_ua = $&iown_top_ua"
echo "iheld_ua = $&iheld_ua"
* i_alc at both ends of the sweep and the half point of its range
let ialc_zero = ialc[0]
let ialc_top = ialc[ilast]
let ialc_zero_ua = ialc_zero * 1e6
let ialc_top_ua = ialc_top * 1e6
echo "ialc_zero_ua = $&ialc_zero_ua"
echo "ialc_top_ua = $&ialc_top_ua"
let ihalf = (ialc_zero + ialc_top) / 2
let ialc_range = abs(ialc_top - ialc_zero)
let rising = 0
if ialc_top > ialc_zero
  let rising = 1
end
let falling_core = 0
if icore_zero > 2 * icore_floor
  let falling_core = 1
end
let vt_coarse = -1
if rising > 0
  meas dc vt_coarse find dv when ialc=ihalf rise=1
else
  meas dc vt_coarse find dv when ialc=ihalf fall=1
end
* a half point counts only on a range of at least 1 uA
if ialc_range < 1u
  let vt_coarse = -1
end
let falling = 0
if vt_coarse > 0
  let falling = falling_core
end
echo "falling = $&falling"
if vt_coarse > 0
  * the transfer is steep: refine the half point within 5 mV in 0.1 mV steps
  let fine_from = v(ref)[0] + vt_coarse - 0.005
  let fine_to = v(ref)[0] + vt_coarse + 0.005
  set half_current = "$&ihalf"
  set rising_flag = "$&rising"
  dc vpk $&fine_from $&fine_to 0.1m
  let dv = v(pk) - v(ref)
  let ialc = i(vialca)
  let ih = $half_current
  let vt_half = -1
  let pk_half = -1
  * measure only on the fine sweep's own 101 points
  if length(dv) < 90
    let ih = -1
  end
  if length(dv) > 110
    let ih = -1
  end
  if $rising_flag > 0
    meas dc vt_half find dv when ialc=ih rise=1
    meas dc pk_half find v(pk) when ialc=ih rise=1
  else
    meas dc vt_half find dv when ialc=ih fall=1
    meas dc pk_half find v(pk) when ialc=ih fall=1
  end
  if vt_half > 0
    let vt_half_mv = vt_half * 1e3
    echo "vt_half_mv = $&vt_half_mv"
    if pk_half > 0
      let pk_half_mv = pk_half * 1e3
      let ref_mv = v(ref)[0] * 1e3
      echo "pk_half_mv = $&pk_half_mv"
      echo "ref_mv = $&ref_mv"
    end
  end
end
.endc
.end
