Detector follower sink headroom at the core's floor current

.param floor_fraction = 0.28

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50

* bias, core and detector as in the IP; the other sinks go to vdd
xbias en arm ib_bias ib_det vdd vdd 0 vdd vdd bias_cgm
vsense ib_core ib_bias 0
vcore vdd vdd_core 0
xcore xin xin xout ib_core en vdd_core 0 pierce_core
xdet xin arm ib_det pk ref vdd 0 en peak_detector

* stand in for amp_control on its clamp: source 1 - floor_fraction of ib_core into the mirror input
falc vdd ib_core vsense {1 - floor_fraction}

.control
set num_threads=1
op

let ib_ua = i(vsense) * 1e6
let core_ua = i(vcore) * 1e6
let xin_mv = v(xin) * 1e3
let arm_v = v(arm)
echo "ib_core_ua = $&ib_ua"
echo "core_ua = $&core_ua"
echo "xin_mv = $&xin_mv"
echo "arm_v = $&arm_v"

* read Vds and Vdsat of the three follower sinks
let vds_sf = @m.xdet.xmns.msky130_fd_pr__nfet_01v8[vds]
let vds_sr = @m.xdet.xmnr.msky130_fd_pr__nfet_01v8[vds]
let vds_sh = @m.xdet.xmnh.msky130_fd_pr__nfet_01v8[vds]
let vdsat_sf = @m.xdet.xmns.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_sr = @m.xdet.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_sh = @m.xdet.xmnh.msky130_fd_pr__nfet_01v8[vdsat]
let id_sink_ua = @m.xdet.xmns.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "sink_ua = $&id_sink_ua"

let margin_sf_mv = (vds_sf - vdsat_sf) * 1e3
let margin_sr_mv = (vds_sr - vdsat_sr) * 1e3
let margin_sh_mv = (vds_sh - vdsat_sh) * 1e3
let margin_min_mv = margin_sf_mv
if margin_sr_mv < margin_min_mv
  let margin_min_mv = margin_sr_mv
end
if margin_sh_mv < margin_min_mv
  let margin_min_mv = margin_sh_mv
end
let vdsat_max_mv = vdsat_sf * 1e3
if vdsat_sr * 1e3 > vdsat_max_mv
  let vdsat_max_mv = vdsat_sr * 1e3
end
if vdsat_sh * 1e3 > vdsat_max_mv
  let vdsat_max_mv = vdsat_sh * 1e3
end
echo "margin_sf_mv = $&margin_sf_mv"
echo "margin_sr_mv = $&margin_sr_mv"
echo "margin_sh_mv = $&margin_sh_mv"
echo "margin_min_mv = $&margin_min_mv"
echo "vdsat_max_mv = $&vdsat_max_mv"
.endc
.end
