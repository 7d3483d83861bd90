Prescaler bench, squarer and divide-by-8 at 1.92 GHz and 2.0 GHz

.include $ROOT/spice/prescaler_div8.spice

.param f_lo=1.92e9 f_fast=2.0e9 w_lo={6.283185307*f_lo}

* drive lo like the buffer, 800 mV pp around 1.1 V behind 1 kOhm and 80 fF
vlo_a src_a 0 sin(1.1 0.4 {f_lo})
rlo_a src_a lo_a 1k
clo_a lo_a 0 80f
vsense lo_a lo_in_a 0
vlo_b src_b 0 sin(1.1 0.4 {f_fast})
rlo_b src_b lo_b 1k
clo_b lo_b 0 80f

* raise test_en from 2 ns to 42 ns, through 50 ohm
vtest test_src 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0)
rtest test_src test_en 50

vdda vdd_a 0 {vdd}
vddb vdd_b 0 {vdd}
xpre_a lo_in_a test_en div8_a vdd_a 0 vdd_a prescaler_div8
xpre_b lo_b test_en div8_b vdd_b 0 vdd_b prescaler_div8

* take the fundamental of lo's voltage and current for the input admittance
bic pic 0 v=i(vsense)*cos(w_lo*time)
bis pis 0 v=i(vsense)*sin(w_lo*time)
bvc pvc 0 v=v(lo_a)*cos(w_lo*time)
bvs pvs 0 v=v(lo_a)*sin(w_lo*time)

.control
set num_threads=1
save v(div8_a) v(div8_b) i(vdda) v(pic) v(pis) v(pvc) v(pvs) v(lo_a)
tran 2p 62n

* time six div8 cycles after start-up
let t_a1 = -1
let t_a2 = -1
let t_b1 = -1
let t_b2 = -1
meas tran t_a1 when v(div8_a)=0.9 rise=1 td=12n
meas tran t_a2 when v(div8_a)=0.9 rise=7 td=12n
meas tran t_b1 when v(div8_b)=0.9 rise=1 td=12n
meas tran t_b2 when v(div8_b)=0.9 rise=7 td=12n
let ratio_ok = 0
if t_a2 > 0 & t_a1 > 0
  let f_div8_mhz = 6/(t_a2 - t_a1)/1e6
  echo "f_div8_mhz = $&f_div8_mhz"
  if t_b2 > 0 & t_b1 > 0
    let f_div8_2g_mhz = 6/(t_b2 - t_b1)/1e6
    echo "f_div8_2g_mhz = $&f_div8_2g_mhz"
    let error_a = abs(f_div8_mhz*8e6/1.92e9 - 1)
    let error_b = abs(f_div8_2g_mhz*8e6/2.0e9 - 1)
    if error_a < 2e-3 & error_b < 2e-3
      let ratio_ok = 1
    end
  end
end
echo "ratio_ok = $&ratio_ok"

* average the supply current running and after test_en falls
meas tran i_run avg i(vdda) from=12n to=42n
meas tran i_off avg i(vdda) from=52n to=62n
let i_run_ua = -i_run*1e6
let i_off_ua = -i_off*1e6
echo "i_run_ua = $&i_run_ua"
echo "i_off_ua = $&i_off_ua"

* check div8 stands still once test_en is low
meas tran div8_off_pp pp v(div8_a) from=47n to=62n
let stopped = 0
if div8_off_pp < 0.2
  let stopped = 1
end
echo "stopped = $&stopped"

* fit the lo input admittance over 18 LO periods running and 18 stopped
let t_lo = 1/1.92e9
let on_start = 42e-9 - 19*t_lo
let on_stop = 42e-9 - t_lo
let off_start = 62e-9 - 18*t_lo
meas tran ic_on integ v(pic) from=$&on_start to=$&on_stop
meas tran is_on integ v(pis) from=$&on_start to=$&on_stop
meas tran vc_on integ v(pvc) from=$&on_start to=$&on_stop
meas tran vs_on integ v(pvs) from=$&on_start to=$&on_stop
meas tran ic_off integ v(pic) from=$&off_start to=62n
meas tran is_off integ v(pis) from=$&off_start to=62n
meas tran vc_off integ v(pvc) from=$&off_start to=62n
meas tran vs_off integ v(pvs) from=$&off_start to=62n
let w = 2*pi*1.92e9
let c_on = (ic_on*vs_on - is_on*vc_on)/(vc_on^2 + vs_on^2)/w
let c_off = (ic_off*vs_off - is_off*vc_off)/(vc_off^2 + vs_off^2)/w
let g_on = (ic_on*vc_on + is_on*vs_on)/(vc_on^2 + vs_on^2)
let g_off = (ic_off*vc_off + is_off*vs_off)/(vc_off^2 + vs_off^2)
let cin_on_ff = c_on*1e15
let cin_delta_ff = (c_on - c_off)*1e15
let gin_delta_us = (g_on - g_off)*1e6
echo "cin_on_ff = $&cin_on_ff"
echo "cin_delta_ff = $&cin_delta_ff"
echo "gin_delta_us = $&gin_delta_us"
meas tran lo_pp pp v(lo_a) from=$&on_start to=$&on_stop
let lo_pp_mv = lo_pp*1e3
echo "lo_pp_mv = $&lo_pp_mv"
.endc
.end
