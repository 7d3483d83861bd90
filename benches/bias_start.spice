bias_cgm start-up from a supply ramp and from en

* supply ramp, then en low and high
vsup vdd 0 pwl(0 0 10u {vdd})
ven ens 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd})
ren ens en 50

* bias with the core and three mirror diodes as loads
xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf ib_alc bias_cgm
vcore vdd vddc 0
xcore xin xin xout ib_core en vddc 0 pierce_core
xdet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* No resonator here, and the trapezoidal rule rings in the decoupling
* capacitor's current, which is part of the measured supply current
.options method=gear

.control
set num_threads=1
save i(vcore) v(arm) v(vdd)
tran 0.5n 14.5u 0 2n

* settled core current, 1.5 us after en
let icore = i(vcore)
let iset = 0
meas tran iset find icore at=14.5u
if iset < 100u
  quit 0
end

* current 1 us after the supply ramp
meas tran iramp find icore at=11u
let ramp_ratio = iramp / iset
echo "ramp_ratio = $&ramp_ratio"

* times from the en edge at 13 us
let ten = 13u
let lo = 0.9 * iset
let hi = 1.1 * iset
let t90 = 0
meas tran t90 when icore=lo rise=1 from=13u
if t90 > ten
  let t90_ns = (t90 - ten) * 1e9
  echo "t90_ns = $&t90_ns"
  meas tran ipeak max icore from=13u to=14.5u
  let tin = t90
  if ipeak > hi
    let tfall = 0
    meas tran tfall when icore=hi fall=last from=13u
    if tfall > tin
      let tin = tfall
    end
  end
  let start_ns = (tin - ten) * 1e9
  echo "start_ns = $&start_ns"
end
meas tran vfinal find v(vdd) at=14.5u
let half = 0.5 * vfinal
let tarm = 0
meas tran tarm when v(arm)=half rise=1 from=13u
if tarm > ten
  let arm_ns = (tarm - ten) * 1e9
  echo "arm_ns = $&arm_ns"
end
.endc
.end
