Bandgap target V_t against its design value
* design value of V_t, centred between the detector's readings at A_reg at the three corners
.param vt_design = 0.260
.csparam vt_design = {vt_design}

* bandgap alone on its own supply, en high through 50 ohm
vbg vdd_bg 0 {vdd}
vbg_en bg_en_source 0 {vdd}
rbg_en bg_en_source bg_en 50
xbg vtp vtn bg_en vdd_bg 0 bandgap_ref

* a powered-down copy with en low
vbg_low bg_low_source 0 0
vbg_off_en vdd_off_en 0 {vdd}
rbg_off_en_en bg_low_source off_en_en 50
xbg_off_en off_en_vtp off_en_vtn off_en_en vdd_off_en 0 bandgap_ref

.save v(vtp) v(vtn) i(vbg) i(vbg_off_en)

.control
set num_threads=1

* operating point of the bandgap and of its powered-down copy
op
let vt_mv = (v(vtp) - v(vtn)) * 1000
let vtp_mv = v(vtp) * 1000
let vtn_mv = v(vtn) * 1000
let ibg_ua = -i(vbg) * 1e6
let ibg_off_en_ua = abs(i(vbg_off_en)) * 1e6
echo "vt_mv = $&vt_mv"
echo "vtp_mv = $&vtp_mv"
echo "vtn_mv = $&vtn_mv"
echo "ibg_ua = $&ibg_ua"
echo "ibg_off_en_ua = $&ibg_off_en_ua"

* error against the design value
let vt_err_pct = abs(vt_mv - vt_design * 1000) / (vt_design * 1000) * 100
echo "vt_err_pct = $&vt_err_pct"
.endc
.end
