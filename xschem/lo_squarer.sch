v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=lo}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=test_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=sq}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=en}
T {LO squarer, gated by en and test_en} -400 -480 0 0 0.2 0.2 {}
T {input coupling and self-bias} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 1 {name=l6 sig_type=std_logic lab=lo}
C {lab_pin.sym} -200 -270 0 1 {name=l7 sig_type=std_logic lab=ac}
T {100 fF, 830 ohm at 1.92 GHz, lo's DC level is free} -160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -120 0 0 {name=R1
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -150 0 1 {name=l8 sig_type=std_logic lab=ac}
C {lab_pin.sym} -200 -90 0 1 {name=l9 sig_type=std_logic lab=amp1}
C {lab_pin.sym} -220 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
T {about 29 kOhm, high-pass far below the LO} -160 -130 0 0 0.2 0.2 {}
T {gated rails for the three gain stages} 200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M7
W=8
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
C {lab_pin.sym} 220 -410 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l12 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 220 -380 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -380 0 0 {name=l14 sig_type=std_logic lab=stop}
T {header, 34 mV mean drop at tt} 260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M8
W=4
L=0.15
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
C {lab_pin.sym} 220 -290 0 1 {name=l15 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 220 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -260 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=run}
T {footer, 16 mV mean drop at tt} 260 -270 0 0 0.2 0.2 {}
T {self-biased inverter and gain stages} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=M1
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
C {lab_pin.sym} 620 -410 0 1 {name=l19 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 620 -350 0 1 {name=l20 sig_type=std_logic lab=amp1}
C {lab_pin.sym} 620 -380 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -380 0 0 {name=l22 sig_type=std_logic lab=ac}
T {2 um against 1 um lvt, trip near 0.8 V at tt} 660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l23 sig_type=std_logic lab=amp1}
C {lab_pin.sym} 620 -270 0 1 {name=l24 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 620 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=ac}
T {lvt: nfet_01v8 sits at threshold at mid-rail at ss, -40 C} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 0 0 {name=M3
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
C {lab_pin.sym} 620 -170 0 1 {name=l27 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 620 -110 0 1 {name=l28 sig_type=std_logic lab=amp2}
C {lab_pin.sym} 620 -140 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -140 0 0 {name=l30 sig_type=std_logic lab=amp1}
T {same ratio, so its trip follows amp1's bias} 660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=M4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l31 sig_type=std_logic lab=amp2}
C {lab_pin.sym} 620 -30 0 1 {name=l32 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 620 -60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l34 sig_type=std_logic lab=amp1}
T {lvt, matched to M2} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M5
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
C {lab_pin.sym} 620 70 0 1 {name=l35 sig_type=std_logic lab=rail_p}
C {lab_pin.sym} 620 130 0 1 {name=l36 sig_type=std_logic lab=amp3}
C {lab_pin.sym} 620 100 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=amp2}
T {same ratio, full swing at ss, 1.62 V, -40 C} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 180 0 0 {name=M6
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 1 {name=l39 sig_type=std_logic lab=amp3}
C {lab_pin.sym} 620 210 0 1 {name=l40 sig_type=std_logic lab=rail_n}
C {lab_pin.sym} 620 180 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 180 0 0 {name=l42 sig_type=std_logic lab=amp2}
T {lvt, matched to M2} 660 170 0 0 0.2 0.2 {}
T {enable gate and input hold} 1200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -410 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l44 sig_type=std_logic lab=run}
C {lab_pin.sym} 1220 -380 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -380 0 0 {name=l46 sig_type=std_logic lab=stop}
T {run = en and test_en, minimum size because it leaks while stopped} 1260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M10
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
C {lab_pin.sym} 1220 -330 0 1 {name=l47 sig_type=std_logic lab=run}
C {lab_pin.sym} 1220 -270 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l50 sig_type=std_logic lab=stop}
T {static control, small} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -140 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -110 0 1 {name=l52 sig_type=std_logic lab=amp1}
C {lab_pin.sym} 1220 -140 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -140 0 0 {name=l54 sig_type=std_logic lab=run}
T {holds amp1 and ac high when stopped, so M1 is off in series with M7 and cuts its leak} 1260 -150 0 0 0.2 0.2 {}
T {gate with run and output driver} 1600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=M12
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
C {lab_pin.sym} 1620 -410 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -350 0 1 {name=l56 sig_type=std_logic lab=gated}
C {lab_pin.sym} 1620 -380 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -380 0 0 {name=l58 sig_type=std_logic lab=amp3}
T {NAND2, 1 um each, load is M16 and M17} 1660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=M13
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
C {lab_pin.sym} 1820 -410 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -350 0 1 {name=l60 sig_type=std_logic lab=gated}
C {lab_pin.sym} 1820 -380 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -380 0 0 {name=l62 sig_type=std_logic lab=run}
T {pulls gated high when off} 1860 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M14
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
C {lab_pin.sym} 1620 -310 0 1 {name=l63 sig_type=std_logic lab=gated}
C {lab_pin.sym} 1620 -250 0 1 {name=l64 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1620 -280 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -280 0 0 {name=l66 sig_type=std_logic lab=amp3}
T {series pair, 1 um each} 1660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M15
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
C {lab_pin.sym} 1620 -230 0 1 {name=l67 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1620 -170 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 sig_type=std_logic lab=run}
T {sq is held low while stopped} 1660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=M16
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
C {lab_pin.sym} 1620 -90 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l72 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1620 -60 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l74 sig_type=std_logic lab=gated}
T {drives 8 um of TSPC clock gate} 1660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=M17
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
C {lab_pin.sym} 1620 -10 0 1 {name=l75 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1620 50 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 20 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 20 0 0 {name=l78 sig_type=std_logic lab=gated}
T {ratio 2 for equal edges} 1660 10 0 0 0.2 0.2 {}
T {enable NAND} 1200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M18
W=0.84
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
C {lab_pin.sym} 1220 -10 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 50 0 1 {name=l80 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1220 20 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 20 0 0 {name=l82 sig_type=std_logic lab=en}
T {NAND2 on en and test_en} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M19
W=0.84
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
C {lab_pin.sym} 1220 70 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l84 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1220 100 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l86 sig_type=std_logic lab=test_en}
T {static control, small} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M20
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
C {lab_pin.sym} 1220 150 0 1 {name=l87 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1220 210 0 1 {name=l88 sig_type=std_logic lab=stop_mid}
C {lab_pin.sym} 1220 180 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 180 0 0 {name=l90 sig_type=std_logic lab=en}
T {static control, small} 1260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M21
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
C {lab_pin.sym} 1220 230 0 1 {name=l91 sig_type=std_logic lab=stop_mid}
C {lab_pin.sym} 1220 290 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=l94 sig_type=std_logic lab=test_en}
T {static control, small} 1260 250 0 0 0.2 0.2 {}
