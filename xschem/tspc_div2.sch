v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=test_en}
T {TSPC toggle stage, qb fed back as data} -400 -480 0 0 0.2 0.2 {}
T {precharge-p stage} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1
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
C {lab_pin.sym} 20 -410 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l6 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 20 -380 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -380 0 0 {name=l8 sig_type=std_logic lab=qb}
T {series pair at twice M3} 60 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2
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
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=clk}
T {series pair at twice M3} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M3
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
C {lab_pin.sym} 20 -250 0 1 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -190 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -220 0 0 {name=l16 sig_type=std_logic lab=qb}
T {stack ratio 2 for the 2 GHz goal at ss, 1.62 V, -40 C} 60 -230 0 0 0.2 0.2 {}
T {precharge-n stage} 400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=M4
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
C {lab_pin.sym} 420 -410 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -380 0 0 {name=l20 sig_type=std_logic lab=clk}
T {precharge within half a 2 GHz cycle} 460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l21 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -270 0 1 {name=l22 sig_type=std_logic lab=nstack2}
C {lab_pin.sym} 420 -300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l24 sig_type=std_logic lab=stage1}
T {series pair, evaluate as fast as M4} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -250 0 1 {name=l25 sig_type=std_logic lab=nstack2}
C {lab_pin.sym} 420 -190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -220 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -220 0 0 {name=l28 sig_type=std_logic lab=clk}
T {series pair, evaluate as fast as M4} 460 -230 0 0 0.2 0.2 {}
T {output stage} 800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M7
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
C {lab_pin.sym} 820 -410 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -350 0 1 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 -380 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -380 0 0 {name=l32 sig_type=std_logic lab=stage2}
T {drives M1, M3 and the buffer} 860 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 -270 0 1 {name=l34 sig_type=std_logic lab=nstack3}
C {lab_pin.sym} 820 -300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l36 sig_type=std_logic lab=clk}
T {series pair matched to M7} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -250 0 1 {name=l37 sig_type=std_logic lab=nstack3}
C {lab_pin.sym} 820 -190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -220 0 0 {name=l40 sig_type=std_logic lab=stage2}
T {series pair matched to M7} 860 -230 0 0 0.2 0.2 {}
T {output buffer} 1200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=M10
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
C {lab_pin.sym} 1220 -410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -380 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -380 0 0 {name=l44 sig_type=std_logic lab=qb}
T {full swing into the next clock or the counter bridge} 1260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M11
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
C {lab_pin.sym} 1220 -330 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l48 sig_type=std_logic lab=qb}
T {ratio 2 for equal edges} 1260 -310 0 0 0.2 0.2 {}
T {stop hold, qb high while en or test_en is low} 1600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=M12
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
C {lab_pin.sym} 1620 -410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -350 0 1 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -380 0 0 {name=l52 sig_type=std_logic lab=en}
T {minimum size, off while running} 1660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M13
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
C {lab_pin.sym} 1620 -330 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l56 sig_type=std_logic lab=test_en}
T {qb is dynamic with clk low, so a stopped stage needs it held} 1660 -310 0 0 0.2 0.2 {}
