v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap reference} -400 -600 0 0 0.3 0.3 {}
C {opin.sym} 2400 -480 0 0 {name=p1 lab=vtp}
C {opin.sym} 2400 -450 0 0 {name=p2 lab=vtn}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=en}
C {iopin.sym} 1000 -560 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mei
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=onb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {inverter on en} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mei2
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=onb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {inverter on en} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mei3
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=onb}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {buffered en, supplies the start-up threshold} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mei4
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=on}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {buffered en, supplies the start-up threshold} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpoff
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {holds the sources off while en is low} 1660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mnoff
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
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {empties the tail and sink bias} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mnkoff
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
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vss}
T {holds the start-up off} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mvoff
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
C {lab_pin.sym} 420 190 0 1 {name=l29 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 380 220 0 0 {name=l30 sig_type=std_logic lab=onb}
C {lab_pin.sym} 420 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds vtn and vtp at vss while en is low} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=Msxoff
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
C {lab_pin.sym} 820 190 0 1 {name=l33 sig_type=std_logic lab=sx}
C {lab_pin.sym} 780 220 0 0 {name=l34 sig_type=std_logic lab=onb}
C {lab_pin.sym} 820 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {resets the sense node, so the kick fires at once on en} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=Mnsoff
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
C {lab_pin.sym} 1220 190 0 1 {name=l37 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1180 220 0 0 {name=l38 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {holds the slow kick off} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=Mpa
W=8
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
C {lab_pin.sym} 1620 190 0 1 {name=l41 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 250 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {about 1.9 uA into Q1 and R2a, W 8 L 8 for matching with headroom at ss_cold} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 220 0 0 {name=Mpb
W=8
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
C {lab_pin.sym} 2020 190 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1980 220 0 0 {name=l46 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2020 250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches Mpa, into R1, Q2 and R2b} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mpo
W=7.4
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
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=vtp}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {output copy into Rt, W 7.4 centres V_t at 260 mV over the corners} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=Mpc
W=4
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
C {lab_pin.sym} 420 410 0 1 {name=l53 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 440 0 0 {name=l54 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 470 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 440 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {half a branch into Rc for the follower gate} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=Mpt
W=4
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
C {lab_pin.sym} 820 410 0 1 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 440 0 0 {name=l58 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 470 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {half a branch for the tail and the vtn sink} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=Mps
W=4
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
C {lab_pin.sym} 1220 410 0 1 {name=l61 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1180 440 0 0 {name=l62 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 470 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {half a branch, senses the source current for the kick} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 440 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 410 0 1 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 440 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 470 0 1 {name=l67 sig_type=std_logic lab=vss}
T {one unit, small PNP for low capacitance} 1660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 440 0 0 {name=Q2_0
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 410 0 1 {name=l68 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1980 440 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 470 0 1 {name=l70 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 2060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 660 0 0 {name=Q2_1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l71 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 660 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 660 0 0 {name=Q2_2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l74 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 660 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 690 0 1 {name=l76 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 660 0 0 {name=Q2_3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=l77 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 660 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 690 0 1 {name=l79 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 660 0 0 {name=Q2_4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l80 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 660 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 690 0 1 {name=l82 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 660 0 0 {name=Q2_5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 1 {name=l83 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 660 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 690 0 1 {name=l85 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 660 0 0 {name=Q2_6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 630 0 1 {name=l86 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1980 660 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 690 0 1 {name=l88 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 880 0 0 {name=Q2_7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l89 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 880 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l91 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 880 0 0 {name=Q2_8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 850 0 1 {name=l92 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 880 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 910 0 1 {name=l94 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 880 0 0 {name=Q2_9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 850 0 1 {name=l95 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 880 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 910 0 1 {name=l97 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 880 0 0 {name=Q2_10
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 850 0 1 {name=l98 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 880 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 910 0 1 {name=l100 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 880 0 0 {name=Q2_11
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 850 0 1 {name=l101 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 880 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 910 0 1 {name=l103 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 880 0 0 {name=Q2_12
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 850 0 1 {name=l104 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1980 880 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 910 0 1 {name=l106 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 2060 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1100 0 0 {name=Q2_13
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l107 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l109 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 1100 0 0 {name=Q2_14
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=l110 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 1100 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1130 0 1 {name=l112 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 1100 0 0 {name=Q2_15
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 1070 0 1 {name=l113 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 1100 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1130 0 1 {name=l115 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 860 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1100 0 0 {name=Q2_16
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 1 {name=l116 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 1100 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1100 0 0 {name=Q2_17
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 1070 0 1 {name=l119 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 1100 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1130 0 1 {name=l121 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1660 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 1100 0 0 {name=Q2_18
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 1070 0 1 {name=l122 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1980 1100 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1130 0 1 {name=l124 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1320 0 0 {name=Q2_19
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 1 {name=l125 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 1320 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l127 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 1320 0 0 {name=Q2_20
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1290 0 1 {name=l128 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 1320 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1350 0 1 {name=l130 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 1320 0 0 {name=Q2_21
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 1290 0 1 {name=l131 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 1320 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1350 0 1 {name=l133 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1320 0 0 {name=Q2_22
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 1290 0 1 {name=l134 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 1320 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1350 0 1 {name=l136 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1320 0 0 {name=Q2_23
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 1290 0 1 {name=l137 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 1320 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1350 0 1 {name=l139 sig_type=std_logic lab=vss}
T {twenty-four units, ln 24 of VT across R1} 1660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1320 0 0 {name=Ca model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1290 0 1 {name=l140 sig_type=std_logic lab=na}
C {lab_pin.sym} 2000 1350 0 1 {name=l141 sig_type=std_logic lab=vss}
T {slows node A below node B, so the negative path wins in fast transients} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=R1_0
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1510 0 1 {name=l142 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 1570 0 1 {name=l143 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} -20 1540 0 0 {name=l144 sig_type=std_logic lab=vss}
T {two units, sets the PTAT current} 60 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1540 0 0 {name=R1_1
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1510 0 1 {name=l145 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 400 1570 0 1 {name=l146 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 1540 0 0 {name=l147 sig_type=std_logic lab=vss}
T {two units, sets the PTAT current} 460 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1540 0 0 {name=R2a_0
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1510 0 1 {name=l148 sig_type=std_logic lab=na}
C {lab_pin.sym} 800 1570 0 1 {name=l149 sig_type=std_logic lab=r2a_1}
C {lab_pin.sym} 780 1540 0 0 {name=l150 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 860 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1540 0 0 {name=R2a_1
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1510 0 1 {name=l151 sig_type=std_logic lab=r2a_1}
C {lab_pin.sym} 1200 1570 0 1 {name=l152 sig_type=std_logic lab=r2a_2}
C {lab_pin.sym} 1180 1540 0 0 {name=l153 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1260 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1540 0 0 {name=R2a_2
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1510 0 1 {name=l154 sig_type=std_logic lab=r2a_2}
C {lab_pin.sym} 1600 1570 0 1 {name=l155 sig_type=std_logic lab=r2a_3}
C {lab_pin.sym} 1580 1540 0 0 {name=l156 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1660 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1540 0 0 {name=R2a_3
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 1510 0 1 {name=l157 sig_type=std_logic lab=r2a_3}
C {lab_pin.sym} 2000 1570 0 1 {name=l158 sig_type=std_logic lab=r2a_4}
C {lab_pin.sym} 1980 1540 0 0 {name=l159 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 2060 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=R2a_4
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1730 0 1 {name=l160 sig_type=std_logic lab=r2a_4}
C {lab_pin.sym} 0 1790 0 1 {name=l161 sig_type=std_logic lab=r2a_5}
C {lab_pin.sym} -20 1760 0 0 {name=l162 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1760 0 0 {name=R2a_5
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1730 0 1 {name=l163 sig_type=std_logic lab=r2a_5}
C {lab_pin.sym} 400 1790 0 1 {name=l164 sig_type=std_logic lab=r2a_6}
C {lab_pin.sym} 380 1760 0 0 {name=l165 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1760 0 0 {name=R2a_6
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1730 0 1 {name=l166 sig_type=std_logic lab=r2a_6}
C {lab_pin.sym} 800 1790 0 1 {name=l167 sig_type=std_logic lab=r2a_7}
C {lab_pin.sym} 780 1760 0 0 {name=l168 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1760 0 0 {name=R2a_7
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1730 0 1 {name=l169 sig_type=std_logic lab=r2a_7}
C {lab_pin.sym} 1200 1790 0 1 {name=l170 sig_type=std_logic lab=r2a_8}
C {lab_pin.sym} 1180 1760 0 0 {name=l171 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1260 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1760 0 0 {name=R2a_8
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1730 0 1 {name=l172 sig_type=std_logic lab=r2a_8}
C {lab_pin.sym} 1600 1790 0 1 {name=l173 sig_type=std_logic lab=r2a_9}
C {lab_pin.sym} 1580 1760 0 0 {name=l174 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1760 0 0 {name=R2a_9
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 1730 0 1 {name=l175 sig_type=std_logic lab=r2a_9}
C {lab_pin.sym} 2000 1790 0 1 {name=l176 sig_type=std_logic lab=r2a_10}
C {lab_pin.sym} 1980 1760 0 0 {name=l177 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 2060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1980 0 0 {name=R2a_10
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1950 0 1 {name=l178 sig_type=std_logic lab=r2a_10}
C {lab_pin.sym} 0 2010 0 1 {name=l179 sig_type=std_logic lab=r2a_11}
C {lab_pin.sym} -20 1980 0 0 {name=l180 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1980 0 0 {name=R2a_11
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1950 0 1 {name=l181 sig_type=std_logic lab=r2a_11}
C {lab_pin.sym} 400 2010 0 1 {name=l182 sig_type=std_logic lab=r2a_12}
C {lab_pin.sym} 380 1980 0 0 {name=l183 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 460 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1980 0 0 {name=R2a_12
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1950 0 1 {name=l184 sig_type=std_logic lab=r2a_12}
C {lab_pin.sym} 800 2010 0 1 {name=l185 sig_type=std_logic lab=r2a_13}
C {lab_pin.sym} 780 1980 0 0 {name=l186 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 860 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1980 0 0 {name=R2a_13
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1950 0 1 {name=l187 sig_type=std_logic lab=r2a_13}
C {lab_pin.sym} 1200 2010 0 1 {name=l188 sig_type=std_logic lab=r2a_14}
C {lab_pin.sym} 1180 1980 0 0 {name=l189 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1260 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1980 0 0 {name=R2a_14
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1950 0 1 {name=l190 sig_type=std_logic lab=r2a_14}
C {lab_pin.sym} 1600 2010 0 1 {name=l191 sig_type=std_logic lab=r2a_15}
C {lab_pin.sym} 1580 1980 0 0 {name=l192 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 1660 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1980 0 0 {name=R2a_15
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 1950 0 1 {name=l193 sig_type=std_logic lab=r2a_15}
C {lab_pin.sym} 2000 2010 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1980 0 0 {name=l195 sig_type=std_logic lab=vss}
T {sixteen units, one more than R2b, so that the state with only R2 conducting is unstable} 2060 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R2b_0
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l196 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 2230 0 1 {name=l197 sig_type=std_logic lab=r2b_1}
C {lab_pin.sym} -20 2200 0 0 {name=l198 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2200 0 0 {name=R2b_1
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2170 0 1 {name=l199 sig_type=std_logic lab=r2b_1}
C {lab_pin.sym} 400 2230 0 1 {name=l200 sig_type=std_logic lab=r2b_2}
C {lab_pin.sym} 380 2200 0 0 {name=l201 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 460 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2200 0 0 {name=R2b_2
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2170 0 1 {name=l202 sig_type=std_logic lab=r2b_2}
C {lab_pin.sym} 800 2230 0 1 {name=l203 sig_type=std_logic lab=r2b_3}
C {lab_pin.sym} 780 2200 0 0 {name=l204 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 860 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2200 0 0 {name=R2b_3
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2170 0 1 {name=l205 sig_type=std_logic lab=r2b_3}
C {lab_pin.sym} 1200 2230 0 1 {name=l206 sig_type=std_logic lab=r2b_4}
C {lab_pin.sym} 1180 2200 0 0 {name=l207 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 1260 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2200 0 0 {name=R2b_4
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2170 0 1 {name=l208 sig_type=std_logic lab=r2b_4}
C {lab_pin.sym} 1600 2230 0 1 {name=l209 sig_type=std_logic lab=r2b_5}
C {lab_pin.sym} 1580 2200 0 0 {name=l210 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 1660 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2200 0 0 {name=R2b_5
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 2170 0 1 {name=l211 sig_type=std_logic lab=r2b_5}
C {lab_pin.sym} 2000 2230 0 1 {name=l212 sig_type=std_logic lab=r2b_6}
C {lab_pin.sym} 1980 2200 0 0 {name=l213 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 2060 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2420 0 0 {name=R2b_6
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2390 0 1 {name=l214 sig_type=std_logic lab=r2b_6}
C {lab_pin.sym} 0 2450 0 1 {name=l215 sig_type=std_logic lab=r2b_7}
C {lab_pin.sym} -20 2420 0 0 {name=l216 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2420 0 0 {name=R2b_7
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2390 0 1 {name=l217 sig_type=std_logic lab=r2b_7}
C {lab_pin.sym} 400 2450 0 1 {name=l218 sig_type=std_logic lab=r2b_8}
C {lab_pin.sym} 380 2420 0 0 {name=l219 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 460 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2420 0 0 {name=R2b_8
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2390 0 1 {name=l220 sig_type=std_logic lab=r2b_8}
C {lab_pin.sym} 800 2450 0 1 {name=l221 sig_type=std_logic lab=r2b_9}
C {lab_pin.sym} 780 2420 0 0 {name=l222 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 860 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2420 0 0 {name=R2b_9
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2390 0 1 {name=l223 sig_type=std_logic lab=r2b_9}
C {lab_pin.sym} 1200 2450 0 1 {name=l224 sig_type=std_logic lab=r2b_10}
C {lab_pin.sym} 1180 2420 0 0 {name=l225 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 1260 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2420 0 0 {name=R2b_10
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2390 0 1 {name=l226 sig_type=std_logic lab=r2b_10}
C {lab_pin.sym} 1600 2450 0 1 {name=l227 sig_type=std_logic lab=r2b_11}
C {lab_pin.sym} 1580 2420 0 0 {name=l228 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 1660 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2420 0 0 {name=R2b_11
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 2390 0 1 {name=l229 sig_type=std_logic lab=r2b_11}
C {lab_pin.sym} 2000 2450 0 1 {name=l230 sig_type=std_logic lab=r2b_12}
C {lab_pin.sym} 1980 2420 0 0 {name=l231 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 2060 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=R2b_12
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2610 0 1 {name=l232 sig_type=std_logic lab=r2b_12}
C {lab_pin.sym} 0 2670 0 1 {name=l233 sig_type=std_logic lab=r2b_13}
C {lab_pin.sym} -20 2640 0 0 {name=l234 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 60 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2640 0 0 {name=R2b_13
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2610 0 1 {name=l235 sig_type=std_logic lab=r2b_13}
C {lab_pin.sym} 400 2670 0 1 {name=l236 sig_type=std_logic lab=r2b_14}
C {lab_pin.sym} 380 2640 0 0 {name=l237 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 460 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2640 0 0 {name=R2b_14
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2610 0 1 {name=l238 sig_type=std_logic lab=r2b_14}
C {lab_pin.sym} 800 2670 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2640 0 0 {name=l240 sig_type=std_logic lab=vss}
T {fifteen units, CTAT share for a flat V_t} 860 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2640 0 0 {name=Rt_0
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2610 0 1 {name=l241 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 1200 2670 0 1 {name=l242 sig_type=std_logic lab=rt_1}
C {lab_pin.sym} 1180 2640 0 0 {name=l243 sig_type=std_logic lab=vss}
T {three units, V_t between the taps} 1260 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2640 0 0 {name=Rt_1
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2610 0 1 {name=l244 sig_type=std_logic lab=rt_1}
C {lab_pin.sym} 1600 2670 0 1 {name=l245 sig_type=std_logic lab=rt_2}
C {lab_pin.sym} 1580 2640 0 0 {name=l246 sig_type=std_logic lab=vss}
T {three units, V_t between the taps} 1660 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2640 0 0 {name=Rt_2
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 2610 0 1 {name=l247 sig_type=std_logic lab=rt_2}
C {lab_pin.sym} 2000 2670 0 1 {name=l248 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1980 2640 0 0 {name=l249 sig_type=std_logic lab=vss}
T {three units, V_t between the taps} 2060 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2860 0 0 {name=Rc
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2830 0 1 {name=l250 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 2890 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2860 0 0 {name=l252 sig_type=std_logic lab=vss}
T {one long unit, puts vc near 0.5 V so that vtn sits near the detector ref} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2860 0 0 {name=Mf
W=1.5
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
C {lab_pin.sym} 420 2830 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2860 0 0 {name=l254 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 2890 0 1 {name=l255 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 420 2860 0 1 {name=l256 sig_type=std_logic lab=vss}
T {follower of the detector replica type and current density, so vtn tracks ref} 460 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2860 0 0 {name=Msk
W=6
L=4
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
C {lab_pin.sym} 820 2830 0 1 {name=l257 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 780 2860 0 0 {name=l258 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 2890 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2860 0 1 {name=l260 sig_type=std_logic lab=vss}
T {three tails, sinks the output copy and the follower} 860 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2860 0 0 {name=Mip
W=8
L=8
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
C {lab_pin.sym} 1220 2830 0 1 {name=l261 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1180 2860 0 0 {name=l262 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 2890 0 1 {name=l263 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 2860 0 1 {name=l264 sig_type=std_logic lab=vss}
T {input pair, W 8 L 8 for offset, standard threshold and W/L 1 keep Mim out of triode at ss_cold} 1260 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2860 0 0 {name=Mim
W=8
L=8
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
C {lab_pin.sym} 1620 2830 0 1 {name=l265 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 2860 0 0 {name=l266 sig_type=std_logic lab=na}
C {lab_pin.sym} 1620 2890 0 1 {name=l267 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 2860 0 1 {name=l268 sig_type=std_logic lab=vss}
T {matches Mip} 1660 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2860 0 0 {name=Mld
W=2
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
C {lab_pin.sym} 2020 2830 0 1 {name=l269 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1980 2860 0 0 {name=l270 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2020 2890 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2860 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {mirror load at the sources current density, so dl sits near vg, L 8 for offset} 2060 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=Mlo
W=2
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
C {lab_pin.sym} 20 3050 0 1 {name=l273 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 3080 0 0 {name=l274 sig_type=std_logic lab=dl}
C {lab_pin.sym} 20 3110 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3080 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {mirror load, matches Mld} 60 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3080 0 0 {name=Mtl
W=2
L=4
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
C {lab_pin.sym} 420 3050 0 1 {name=l277 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 3080 0 0 {name=l278 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 3110 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3080 0 1 {name=l280 sig_type=std_logic lab=vss}
T {tail, half a branch current} 460 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3080 0 0 {name=Mbd
W=2
L=4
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
C {lab_pin.sym} 820 3050 0 1 {name=l281 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 3080 0 0 {name=l282 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 3110 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3080 0 1 {name=l284 sig_type=std_logic lab=vss}
T {tail bias diode} 860 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3080 0 0 {name=Rs
W=0.35
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 3050 0 1 {name=l285 sig_type=std_logic lab=on}
C {lab_pin.sym} 1200 3110 0 1 {name=l286 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1180 3080 0 0 {name=l287 sig_type=std_logic lab=vss}
T {sets the kick threshold, about 0.6 uA} 1260 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3080 0 0 {name=Msd
W=2
L=4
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
C {lab_pin.sym} 1620 3050 0 1 {name=l288 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1580 3080 0 0 {name=l289 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1620 3110 0 1 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3080 0 1 {name=l291 sig_type=std_logic lab=vss}
T {threshold diode} 1660 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3080 0 0 {name=Msr
W=1
L=4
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
C {lab_pin.sym} 2020 3050 0 1 {name=l292 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1980 3080 0 0 {name=l293 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2020 3110 0 1 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3080 0 1 {name=l295 sig_type=std_logic lab=vss}
T {half the diode current against Mps, so the kick stops near 35% of the final current} 2060 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=Mki1
W=0.42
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
C {lab_pin.sym} 20 3270 0 1 {name=l296 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 3300 0 0 {name=l297 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 3330 0 1 {name=l298 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 3300 0 1 {name=l299 sig_type=std_logic lab=vdd}
T {kick on while Mps carries less than the threshold} 60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3300 0 0 {name=Mki2
W=0.42
L=1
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
C {lab_pin.sym} 420 3270 0 1 {name=l300 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 3300 0 0 {name=l301 sig_type=std_logic lab=sx}
C {lab_pin.sym} 420 3330 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3300 0 1 {name=l303 sig_type=std_logic lab=vss}
T {kick on while Mps carries less than the threshold} 460 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=Mk
W=0.42
L=4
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
C {lab_pin.sym} 820 3270 0 1 {name=l304 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 3300 0 0 {name=l305 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 3330 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3300 0 1 {name=l307 sig_type=std_logic lab=vss}
T {pulls the source gates down until the sources conduct} 860 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3300 0 0 {name=Mpw0
W=0.42
L=20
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
C {lab_pin.sym} 1220 3270 0 1 {name=l308 sig_type=std_logic lab=pull_1}
C {lab_pin.sym} 1180 3300 0 0 {name=l309 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 3330 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3300 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {stacked weak pull-up, about 0.1 uA} 1260 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3300 0 0 {name=Mpw1
W=0.42
L=20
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
C {lab_pin.sym} 1620 3270 0 1 {name=l312 sig_type=std_logic lab=pull_2}
C {lab_pin.sym} 1580 3300 0 0 {name=l313 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1620 3330 0 1 {name=l314 sig_type=std_logic lab=pull_1}
C {lab_pin.sym} 1620 3300 0 1 {name=l315 sig_type=std_logic lab=vdd}
T {stacked weak pull-up, about 0.1 uA} 1660 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=Mpw2
W=0.42
L=20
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
C {lab_pin.sym} 2020 3270 0 1 {name=l316 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1980 3300 0 0 {name=l317 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2020 3330 0 1 {name=l318 sig_type=std_logic lab=pull_2}
C {lab_pin.sym} 2020 3300 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {stacked weak pull-up, about 0.1 uA} 2060 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=Mns
W=1
L=1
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
C {lab_pin.sym} 20 3490 0 1 {name=l320 sig_type=std_logic lab=slow}
C {lab_pin.sym} -20 3520 0 0 {name=l321 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 3550 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l323 sig_type=std_logic lab=vss}
T {lets go once node A nears Vbe} 60 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3520 0 0 {name=Mks
W=0.42
L=4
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
C {lab_pin.sym} 420 3490 0 1 {name=l324 sig_type=std_logic lab=vg}
C {lab_pin.sym} 380 3520 0 0 {name=l325 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 3550 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3520 0 1 {name=l327 sig_type=std_logic lab=vss}
T {pulls the sources out of the state with only R2 conducting, where the pair is off} 460 3450 0 0 0.2 0.2 {}
