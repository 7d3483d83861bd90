Bandgap start-up from a supply ramp and from en
.param vt_design = 0.260
.csparam vt_design = {vt_design}

* supply ramp over 10 us, en low from 14 us to 16 us with 100 ps edges
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 10u {vdd} 14u {vdd} 14.0001u 0 16u 0 16.0001u {vdd})
ren en_source en 50

* bandgap with the gate load of an input pair on each output
xbg vtp vtn en vdd 0 bandgap_ref
cvtp vtp 0 50f
cvtn vtn 0 50f

.save v(vtp) v(vtn) v(vdd) v(en)

.control
set num_threads=1
tran 1n 20u 0 2n
let vt = v(vtp) - v(vtn)
wrdata bandgap_start_wave.txt vt v(en)

* settled values before the en toggle and at the end
meas tran vt_ramp find vt at=13.9u
meas tran vt_end find vt at=20u
let vt_ramp_mv = vt_ramp * 1000
let vt_end_mv = vt_end * 1000
echo "vt_ramp_mv = $&vt_ramp_mv"
echo "vt_end_mv = $&vt_end_mv"

* Accept a settled value only within 15% of the design value, because a
* stuck low-current state is also flat and would pass as settled.
let ramp_ok = abs(vt_ramp - vt_design) lt 0.15 * vt_design
let end_ok = abs(vt_end - vt_design) lt 0.15 * vt_design

* ramp: last crossing of 90% before the en toggle
if ramp_ok
  let lo = 0.9 * vt_ramp
  meas tran vt_min_after min vt from=10u to=13.9u
  if vt_min_after > lo
    let ramp_t90_us = 0
    echo "ramp_t90_us = $&ramp_t90_us"
  else
    meas tran t_ramp when vt=lo cross=last from=10u to=13.9u
    let ramp_t90_us = (t_ramp - 10u) * 1e6
    echo "ramp_t90_us = $&ramp_t90_us"
  end
else
  echo "V_t did not settle near its design value after the supply ramp"
end

* enable: last crossing of 90%, peak over the settled value, and the time
* from en until V_t stays within 5% of it
if end_ok
  let lo = 0.9 * vt_end
  meas tran vt_off max vt from=15.5u to=16u
  let vt_off_mv = vt_off * 1000
  meas tran t_en when vt=lo cross=last from=16u to=20u
  let en_t90_us = (t_en - 16u) * 1e6
  echo "vt_off_mv = $&vt_off_mv"
  echo "en_t90_us = $&en_t90_us"

  meas tran vt_peak max vt from=16u to=20u
  let peak_ratio = vt_peak / vt_end
  echo "peak_ratio = $&peak_ratio"

  * V_t starts from zero, so it crosses the lower edge of the band at least
  * once; it crosses the upper edge only if it rises past it.
  let band_lo = 0.95 * vt_end
  let band_hi = 1.05 * vt_end
  meas tran t_band_lo when vt=band_lo cross=last from=16u to=20u
  let t_valid = t_band_lo
  if vt_peak > band_hi
    meas tran t_band_hi when vt=band_hi cross=last from=16u to=20u
    if t_band_hi > t_valid
      let t_valid = t_band_hi
    end
  end
  let valid_ns = (t_valid - 16.0001u) * 1e9
  echo "valid_ns = $&valid_ns"
else
  echo "V_t did not settle near its design value after en"
end
.endc
.end
