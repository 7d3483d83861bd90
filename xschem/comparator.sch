v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=en}
C {opin.sym} -400 -420 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -390 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=arm}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp0
W=2
L=2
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
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {mirror input, 5 uA from the bias} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpt
W=2
L=2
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
C {lab_pin.sym} 420 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {tail, 5 uA} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpu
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
C {lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {shuts the mirror off while en is low} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mi1
W=8
L=2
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
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 30 0 1 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 0 0 1 {name=l23 sig_type=std_logic lab=tail}
T {PMOS pair, inputs sit near 0.35 V, offset 2.3 mV sigma} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mi2
W=8
L=2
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
C {lab_pin.sym} 20 190 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 220 0 1 {name=l27 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mla
W=4
L=2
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
C {lab_pin.sym} 420 190 0 1 {name=l28 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 220 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=Mlb
W=4
L=2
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
C {lab_pin.sym} 820 190 0 1 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 220 0 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 250 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=Mxa
W=3.4
L=2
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
C {lab_pin.sym} 1220 190 0 1 {name=l36 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 220 0 0 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 220 0 1 {name=l39 sig_type=std_logic lab=vss}
T {cross pair 0.85 of the diodes, about 9 mV of hysteresis} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mxb
W=3.4
L=2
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
C {lab_pin.sym} 20 410 0 1 {name=l40 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 470 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=Mo1
W=4
L=2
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
C {lab_pin.sym} 420 410 0 1 {name=l44 sig_type=std_logic lab=c}
C {lab_pin.sym} 380 440 0 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 470 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=Mo2
W=4
L=2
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
C {lab_pin.sym} 820 410 0 1 {name=l48 sig_type=std_logic lab=o}
C {lab_pin.sym} 780 440 0 0 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=Mpc
W=2
L=1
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
C {lab_pin.sym} 1220 410 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l53 sig_type=std_logic lab=c}
C {lab_pin.sym} 1220 470 0 1 {name=l54 sig_type=std_logic lab=c}
C {lab_pin.sym} 1220 440 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mpo
W=2
L=1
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
C {lab_pin.sym} 20 630 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 690 0 1 {name=l58 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 660 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=Mpd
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
C {lab_pin.sym} 420 630 0 1 {name=l60 sig_type=std_logic lab=o}
C {lab_pin.sym} 380 660 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 690 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l63 sig_type=std_logic lab=vss}
T {parks o low while en is low} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 660 0 0 {name=Mep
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
C {lab_pin.sym} 820 630 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 660 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 690 0 1 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 660 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=Men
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
C {lab_pin.sym} 1220 630 0 1 {name=l68 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 660 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 690 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=Mgp1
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
C {lab_pin.sym} 20 850 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l73 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 910 0 1 {name=l74 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 880 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {NAND with en and arm, then the output inverter} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=Mgp2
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
C {lab_pin.sym} 420 850 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 880 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 910 0 1 {name=l78 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 880 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=Mgn1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 850 0 1 {name=l80 sig_type=std_logic lab=ob}
C {lab_pin.sym} 780 880 0 0 {name=l81 sig_type=std_logic lab=o}
C {lab_pin.sym} 820 910 0 1 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 880 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=Mgn2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 850 0 1 {name=l84 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 880 0 0 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 910 0 1 {name=l86 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 880 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mop
W=1.68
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
C {lab_pin.sym} 20 1070 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l89 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 1130 0 1 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1100 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=Mon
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=l92 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 1100 0 0 {name=l93 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 1130 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=Mgn3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 850 0 1 {name=l96 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 880 0 0 {name=l97 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1620 910 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 880 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 880 0 0 {name=Mgp3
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
C {lab_pin.sym} 2020 850 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 880 0 0 {name=l101 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2020 910 0 1 {name=l102 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2020 880 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {third input, so osc_ok never rises before arm} 1660 810 0 0 0.2 0.2 {}
