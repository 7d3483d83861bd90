v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude control} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=pk}
C {ipin.sym} -400 -510 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=vtp}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=vtn}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=ib}
C {opin.sym} 1700 -540 0 0 {name=p6 lab=i_alc}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=alc_en}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=osc_ok}
C {iopin.sym} -400 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mb0
W=20
L=2
nf=5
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias input: one unit (5 uA at tt) from ib, five fingers of W 4 L 2, the finger every copy below uses} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mha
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=alc_en}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {hold falls only with alc_en and osc_ok high; osc_ok is low whenever en is low, so en needs no device here} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mhb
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=h1}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=osc_ok}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum size against the 1 MOhm pull-up} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rh
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {300 kOhm pull-up on hold, 6 uA while released: with Rd it lifts hold to 0.77 of vdd at once, which turns Msw off} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=Rd
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l16 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 250 0 1 {name=l17 sig_type=std_logic lab=hd}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=vss}
T {about 46 kOhm with Cd: the pairs start about 15 ns after release, and their turn-on kick on V_t comes before the envelope peaks} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 220 0 0 {name=Cd model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l19 sig_type=std_logic lab=hd}
C {lab_pin.sym} 400 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.28 pF} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=Mts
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 190 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 220 0 0 {name=l22 sig_type=std_logic lab=hd}
C {lab_pin.sym} 820 250 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {both pairs are off while held and until hd falls, so the transconductor neither loads the preset nor moves c} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=Mt1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 190 0 1 {name=l25 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 220 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 250 0 1 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {tails, one finger (1 uA at tt) each} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mt2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l29 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 440 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 440 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M1p
W=16
L=4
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
C {lab_pin.sym} 420 410 0 1 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 440 0 0 {name=l34 sig_type=std_logic lab=pk}
C {lab_pin.sym} 420 470 0 1 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pair 1, pk against vtp, W 16 L 4: standard threshold keeps s1 above o up to the clamp at ff_hot} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=M1v
W=16
L=4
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
C {lab_pin.sym} 820 410 0 1 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 440 0 0 {name=l38 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 820 470 0 1 {name=l39 sig_type=std_logic lab=o}
C {lab_pin.sym} 820 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M2r
W=16
L=2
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
C {lab_pin.sym} 1220 410 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 440 0 0 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 470 0 1 {name=l43 sig_type=std_logic lab=o}
C {lab_pin.sym} 1220 440 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {pair 2, ref against vtn, W 16 L 2, standard threshold for the same reason} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M2n
W=16
L=2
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
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 660 0 0 {name=l46 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 20 690 0 1 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 660 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=My
W=4
L=8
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
C {lab_pin.sym} 420 630 0 1 {name=l49 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 660 0 0 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 690 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {mirror load W 2 L 8 twice, standard threshold: y sits near the o of the operating point, and the DC gain near 170 leaves the half point within 1 mV} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=Mx
W=4
L=8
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
C {lab_pin.sym} 820 630 0 1 {name=l53 sig_type=std_logic lab=o}
C {lab_pin.sym} 780 660 0 0 {name=l54 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 690 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 660 0 0 {name=Rz
W=0.35
L=38
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 630 0 1 {name=l57 sig_type=std_logic lab=o}
C {lab_pin.sym} 1200 690 0 1 {name=l58 sig_type=std_logic lab=c}
C {lab_pin.sym} 1180 660 0 0 {name=l59 sig_type=std_logic lab=vss}
T {38 kOhm: zero with Ci near 2.6 MHz} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=Ci model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l60 sig_type=std_logic lab=c}
C {lab_pin.sym} 0 910 0 1 {name=l61 sig_type=std_logic lab=vss}
T {1.6 pF to vss: crossover near 0.7 MHz with Gm (8 uS at tt), the V-to-I gain (45 uA/V) and the plant (19 kOhm)} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 880 0 0 {name=Mvi
W=4
L=1
nf=2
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
C {lab_pin.sym} 420 850 0 1 {name=l62 sig_type=std_logic lab=dm}
C {lab_pin.sym} 380 880 0 0 {name=l63 sig_type=std_logic lab=o}
C {lab_pin.sym} 420 910 0 1 {name=l64 sig_type=std_logic lab=sv}
C {lab_pin.sym} 420 880 0 1 {name=l65 sig_type=std_logic lab=vss}
T {V-to-I on o, referred to vss} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 880 0 0 {name=Rv
W=0.35
L=37.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 850 0 1 {name=l66 sig_type=std_logic lab=sv}
C {lab_pin.sym} 800 910 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {37.5 kOhm: o spans about 0.4 V over the range of i_alc} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 880 0 0 {name=Mpm
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 850 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 880 0 0 {name=l70 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 910 0 1 {name=l71 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 880 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {mirror of 5, lvt W 1 L 2 fingers: a large overdrive, so that Mpo leaves Mcl saturated on the clamp} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=Mpo
W=5
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l73 sig_type=std_logic lab=sw}
C {lab_pin.sym} -20 1100 0 0 {name=l74 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 1130 0 1 {name=l75 sig_type=std_logic lab=i_alc}
C {lab_pin.sym} 20 1100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mcl
W=80
L=2
nf=20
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
C {lab_pin.sym} 420 1070 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l78 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 1130 0 1 {name=l79 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 1100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clamp: 20 fingers = 4.0 units (20 uA at tt); its finger count sets the floor} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Msw
W=8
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
C {lab_pin.sym} 820 1070 0 1 {name=l81 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 1100 0 0 {name=l82 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1130 0 1 {name=l83 sig_type=std_logic lab=sw}
C {lab_pin.sym} 820 1100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {series switch, no i_alc while held; wide, so that it drops a few millivolts on the clamp} 860 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Mpn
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
C {lab_pin.sym} 1220 1070 0 1 {name=l85 sig_type=std_logic lab=c}
C {lab_pin.sym} 1180 1100 0 0 {name=l86 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 1130 0 1 {name=l87 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {preset: c follows vp while held} 1260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mpr
W=64
L=2
nf=16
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
C {lab_pin.sym} 20 1290 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l90 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1350 0 1 {name=l91 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1320 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {replica feed, sixteen fingers (16 uA at tt), so that vp settles on Ci within about 50 ns} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1320 0 0 {name=Mvr
W=4
L=1
nf=2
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
C {lab_pin.sym} 420 1290 0 1 {name=l93 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 1320 0 0 {name=l94 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 1350 0 1 {name=l95 sig_type=std_logic lab=rr}
C {lab_pin.sym} 420 1320 0 1 {name=l96 sig_type=std_logic lab=vss}
T {replica of Mvi, and Rr of Rv: vp is the o at which Mvi carries the replica current} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1320 0 0 {name=Rr
W=0.35
L=37.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1290 0 1 {name=l97 sig_type=std_logic lab=rr}
C {lab_pin.sym} 800 1350 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1320 0 0 {name=l99 sig_type=std_logic lab=vss}
T {37.5 kOhm} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1320 0 0 {name=Rc
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1290 0 1 {name=l100 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1200 1350 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1320 0 0 {name=l102 sig_type=std_logic lab=vss}
T {72 kOhm takes vp / Rc, about 11 uA, from the replica: vp / Rc barely moves over the corners, so the preset leaves the core near 280 uA at every corner} 1260 1250 0 0 0.2 0.2 {}
