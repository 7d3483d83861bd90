v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -400 -820 0 0 0.2 0.2 {}
C {ipin.sym} -700 -760 0 0 {name=p1 lab=en}
C {opin.sym} -700 -720 0 0 {name=p2 lab=arm}
C {iopin.sym} -700 -680 0 0 {name=p3 lab=ib_core}
C {iopin.sym} -700 -640 0 0 {name=p4 lab=ib_det}
C {iopin.sym} -700 -600 0 0 {name=p5 lab=ib_cmp}
C {iopin.sym} -700 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -520 0 0 {name=p7 lab=vss}
T {beta multiplier, gm of MN1 set by R} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 1 {name=l8 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 -600 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -630 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {5 uA per branch, 8 by 4 so mirror mismatch stays small} 60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP2
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -570 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 -600 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -630 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {same as MP1} 260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1
W=3
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l16 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 -400 0 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -370 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {unit device, 5 uA, 3 by 3 for matching} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MN2
W=12
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l20 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 -400 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 -370 0 1 {name=l22 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 -400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {4 units, gm of MN1 near 1/R1} 260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R1
W=1
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l24 sig_type=std_logic lab=nr}
C {lab_pin.sym} 400 -270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 18 kOhm sets 5 uA} 440 -350 0 0 0.2 0.2 {}
T {start-up} 600 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MS1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -570 0 1 {name=l27 sig_type=std_logic lab=sx}
C {lab_pin.sym} 580 -600 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -630 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MS2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l31 sig_type=std_logic lab=sx}
C {lab_pin.sym} 580 -400 0 0 {name=l32 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 -370 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wide, so sx stays low at ss_cold} 660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MS3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 -400 0 0 {name=l36 sig_type=std_logic lab=sx}
C {lab_pin.sym} 820 -370 0 1 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 -400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {pulls pg down from the zero state} 860 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MS4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l39 sig_type=std_logic lab=s3}
C {lab_pin.sym} 780 -200 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {sx stays high while en is low, so the kick comes at once} 860 -250 0 0 0.2 0.2 {}
T {power-down} 1200 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MI1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -570 0 1 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -600 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -630 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {minimum inverter} 1260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MI2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -400 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -370 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MD1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -570 0 1 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 -600 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -630 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {switches, small} 1460 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MD2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=l55 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1380 -400 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 -370 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {sinks} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MO1
W=15
L=3
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l59 sig_type=std_logic lab=ib_core}
C {lab_pin.sym} -20 0 0 0 {name=l60 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {5 units, 25 uA to the core mirror} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MO2
W=3
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l63 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 180 0 0 0 {name=l64 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1 unit, 5 uA to the detector} 260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MO3
W=3
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l67 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 380 0 0 0 {name=l68 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 30 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {1 unit, 5 uA to the comparator} 460 -50 0 0 0.2 0.2 {}
T {fast start of the core mirror} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MF1
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l71 sig_type=std_logic lab=fs}
C {lab_pin.sym} 580 0 0 0 {name=l72 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 620 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {switch, low drop at 150 uA} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MF2
W=48
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l75 sig_type=std_logic lab=ib_core}
C {lab_pin.sym} 580 200 0 0 {name=l76 sig_type=std_logic lab=ib_core}
C {lab_pin.sym} 620 170 0 1 {name=l77 sig_type=std_logic lab=fs}
C {lab_pin.sym} 620 200 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {6 copies of the core M3, so ib_core lands at its own level} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MF3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l79 sig_type=std_logic lab=ib_core}
C {lab_pin.sym} 780 0 0 0 {name=l80 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 820 30 0 1 {name=l81 sig_type=std_logic lab=fn}
C {lab_pin.sym} 820 0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {switch} 860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MF4
W=15
L=0.5
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l83 sig_type=std_logic lab=fn}
C {lab_pin.sym} 780 200 0 0 {name=l84 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {about 6 times ib_core while the pulse lasts} 860 150 0 0 0.2 0.2 {}
T {pulse and arm ramps} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MR1
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 1 {name=l87 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 500 0 0 {name=l88 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 470 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {5 uA into CR1} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MR2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l91 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 700 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 730 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l94 sig_type=std_logic lab=vss}
T {reset while en is low} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l95 sig_type=std_logic lab=rp}
C {lab_pin.sym} 200 730 0 1 {name=l96 sig_type=std_logic lab=vss}
T {pulse about 40 ns at tt} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MR3
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 530 0 1 {name=l97 sig_type=std_logic lab=ra}
C {lab_pin.sym} 380 500 0 0 {name=l98 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 470 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {5 uA} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MR4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 1 {name=l101 sig_type=std_logic lab=ra}
C {lab_pin.sym} 380 700 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 730 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l104 sig_type=std_logic lab=vss}
T {reset while en is low} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CR2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l105 sig_type=std_logic lab=ra}
C {lab_pin.sym} 600 730 0 1 {name=l106 sig_type=std_logic lab=vss}
T {arm about 150 ns at tt} 640 650 0 0 0.2 0.2 {}
T {pulse logic} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=ML1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 530 0 1 {name=l107 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 980 500 0 0 {name=l108 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 470 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {minimum logic} 1060 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=ML2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 670 0 1 {name=l111 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 980 700 0 0 {name=l112 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 730 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=ML3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 530 0 1 {name=l115 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1180 500 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 470 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=ML4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 530 0 1 {name=l119 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1380 500 0 0 {name=l120 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 1420 470 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 500 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=ML5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 1 {name=l123 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1180 700 0 0 {name=l124 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 730 0 1 {name=l125 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1220 700 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=ML6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l127 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1180 900 0 0 {name=l128 sig_type=std_logic lab=rpb}
C {lab_pin.sym} 1220 930 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=ML7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 530 0 1 {name=l131 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 500 0 0 {name=l132 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1620 470 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=ML8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 1 {name=l135 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 700 0 0 {name=l136 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1620 730 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MA1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 530 0 1 {name=l139 sig_type=std_logic lab=rab}
C {lab_pin.sym} 1780 500 0 0 {name=l140 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1820 470 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {two inverters square up the arm ramp} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MA2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 670 0 1 {name=l143 sig_type=std_logic lab=rab}
C {lab_pin.sym} 1780 700 0 0 {name=l144 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1820 730 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MA3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 530 0 1 {name=l147 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1980 500 0 0 {name=l148 sig_type=std_logic lab=rab}
C {lab_pin.sym} 2020 470 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 500 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MA4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 670 0 1 {name=l151 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1980 700 0 0 {name=l152 sig_type=std_logic lab=rab}
C {lab_pin.sym} 2020 730 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l154 sig_type=std_logic lab=vss}
C {iopin.sym} -700 -480 0 0 {name=p8 lab=ib_buf}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MO4
W=6
L=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l155 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 180 200 0 0 {name=l156 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {2 units, 10 uA to the LO buffer} 260 150 0 0 0.2 0.2 {}
C {iopin.sym} -700 -440 0 0 {name=p9 lab=ib_alc}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MO5
W=3
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l159 sig_type=std_logic lab=ib_alc}
C {lab_pin.sym} 180 320 0 0 {name=l160 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 350 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l162 sig_type=std_logic lab=vss}
T {1 unit, 5 uA to amp_control, which scales its clamp from it} 260 270 0 0 0.2 0.2 {}
