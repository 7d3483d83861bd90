v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=xin}
C {ipin.sym} -400 -510 0 0 {name=p2 lab=arm}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=ib}
C {opin.sym} -400 -450 0 0 {name=p4 lab=pk}
C {opin.sym} -400 -420 0 0 {name=p5 lab=ref}
C {iopin.sym} -400 -390 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=en}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mp1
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
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {turns the bias around, 5 uA} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mn0
W=32
L=1
nf=8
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
C {lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {W 32 L 1, Vdsat near 40 mV at ss_cold keeps the sinks over 110 mV clear of triode at the floor current} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mns
W=32
L=1
nf=8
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
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {bleed of the peak hold, 5 uA, same size as Mn0} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mnr
W=32
L=1
nf=8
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
C {lab_pin.sym} 20 190 0 1 {name=l24 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 220 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l27 sig_type=std_logic lab=vss}
T {bleed of the reference, 5 uA, same size as Mn0} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mnh
W=32
L=1
nf=8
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
C {lab_pin.sym} 420 190 0 1 {name=l28 sig_type=std_logic lab=sh}
C {lab_pin.sym} 380 220 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l31 sig_type=std_logic lab=vss}
T {bleed of the rest level, 5 uA, same size as Mn0} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 220 0 0 {name=Mf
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 190 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 220 0 0 {name=l33 sig_type=std_logic lab=xin}
C {lab_pin.sym} 820 250 0 1 {name=l34 sig_type=std_logic lab=sf}
C {lab_pin.sym} 820 220 0 1 {name=l35 sig_type=std_logic lab=vss}
T {weak inversion rectifies steeply, 7 fF on xin with Rg} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 220 0 0 {name=Mr
W=12
L=0.15
nf=3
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
C {lab_pin.sym} 1220 190 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 220 0 0 {name=l37 sig_type=std_logic lab=refg}
C {lab_pin.sym} 1220 250 0 1 {name=l38 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1220 220 0 1 {name=l39 sig_type=std_logic lab=vss}
T {3 times Mf, ref sits 42 mV above the rest level} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=Mh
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=refg}
C {lab_pin.sym} 20 470 0 1 {name=l42 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 440 0 1 {name=l43 sig_type=std_logic lab=vss}
T {replica of Mf on the filtered xin} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 440 0 0 {name=Chf model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l44 sig_type=std_logic lab=sf}
C {lab_pin.sym} 400 470 0 1 {name=l45 sig_type=std_logic lab=vss}
T {peak hold} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 440 0 0 {name=Chr model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l46 sig_type=std_logic lab=sr}
C {lab_pin.sym} 800 470 0 1 {name=l47 sig_type=std_logic lab=vss}
T {same as the peak hold} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 440 0 0 {name=Chh model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 410 0 1 {name=l48 sig_type=std_logic lab=sh}
C {lab_pin.sym} 1200 470 0 1 {name=l49 sig_type=std_logic lab=vss}
T {same as the peak hold} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=Rg
W=0.35
L=153
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l50 sig_type=std_logic lab=xin}
C {lab_pin.sym} 0 690 0 1 {name=l51 sig_type=std_logic lab=refg}
C {lab_pin.sym} -20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {150 kOhm, about 5 uS on xin} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 660 0 0 {name=Cg model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 630 0 1 {name=l53 sig_type=std_logic lab=refg}
C {lab_pin.sym} 400 690 0 1 {name=l54 sig_type=std_logic lab=vss}
T {about 4 ns with Rg and the gates, strips the carrier} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 660 0 0 {name=Rx
W=0.35
L=76
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 630 0 1 {name=l55 sig_type=std_logic lab=sf}
C {lab_pin.sym} 800 690 0 1 {name=l56 sig_type=std_logic lab=pk}
C {lab_pin.sym} 780 660 0 0 {name=l57 sig_type=std_logic lab=vss}
T {75 kOhm} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 660 0 0 {name=Cx model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 630 0 1 {name=l58 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1200 690 0 1 {name=l59 sig_type=std_logic lab=vss}
T {16 ns with Rx} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=Ry
W=0.35
L=53.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 850 0 1 {name=l60 sig_type=std_logic lab=sr}
C {lab_pin.sym} 0 910 0 1 {name=l61 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 880 0 0 {name=l62 sig_type=std_logic lab=vss}
T {53 kOhm, Rg Cg plus Ry Cy matches Rx Cx} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 880 0 0 {name=Cy model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 850 0 1 {name=l63 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 910 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 880 0 0 {name=Rz
W=0.35
L=53.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 850 0 1 {name=l65 sig_type=std_logic lab=sh}
C {lab_pin.sym} 800 910 0 1 {name=l66 sig_type=std_logic lab=shf}
C {lab_pin.sym} 780 880 0 0 {name=l67 sig_type=std_logic lab=vss}
T {same lag as Ry Cy} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 880 0 0 {name=Cz model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 850 0 1 {name=l68 sig_type=std_logic lab=shf}
C {lab_pin.sym} 1200 910 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Msw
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
C {lab_pin.sym} 20 1070 0 1 {name=l70 sig_type=std_logic lab=pk}
C {lab_pin.sym} -20 1100 0 0 {name=l71 sig_type=std_logic lab=armb}
C {lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=shf}
C {lab_pin.sym} 20 1100 0 1 {name=l73 sig_type=std_logic lab=vss}
T {holds pk at the rest level until arm} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mai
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
C {lab_pin.sym} 420 1070 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l75 sig_type=std_logic lab=arm}
C {lab_pin.sym} 420 1130 0 1 {name=l76 sig_type=std_logic lab=armb}
C {lab_pin.sym} 420 1100 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=Mai2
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
C {lab_pin.sym} 820 1070 0 1 {name=l78 sig_type=std_logic lab=armb}
C {lab_pin.sym} 780 1100 0 0 {name=l79 sig_type=std_logic lab=arm}
C {lab_pin.sym} 820 1130 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mei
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
C {lab_pin.sym} 20 1290 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1350 0 1 {name=l84 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1320 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {minimum inverter for the discharge} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=Mei2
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
C {lab_pin.sym} 420 1290 0 1 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 1320 0 0 {name=l87 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 1350 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1320 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=Mdk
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
C {lab_pin.sym} 820 1290 0 1 {name=l90 sig_type=std_logic lab=pk}
C {lab_pin.sym} 780 1320 0 0 {name=l91 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 1350 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1320 0 1 {name=l93 sig_type=std_logic lab=vss}
T {empties pk and shf while en is low, so no stored peak outlasts a toggle} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=Mds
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
C {lab_pin.sym} 1220 1290 0 1 {name=l94 sig_type=std_logic lab=shf}
C {lab_pin.sym} 1180 1320 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1350 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1320 0 1 {name=l97 sig_type=std_logic lab=vss}
