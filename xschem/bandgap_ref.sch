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
T {inverter on en, onb is also the switched ground of the reference} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpoff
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {holds the sources off while en is low} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mvoff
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lifts nbias while en is low, so that Msk holds vtn and vtp at vss and is fully on when en rises} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpa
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {about 1.9 uA into Q1 and R2a, W 8 L 8 for matching with headroom at ss_cold} 1660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mpb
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
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches Mpa, into R1, Q2 and R2b} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mpo
W=7.32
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
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=vtp}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output copy into Rt, W 7.32 centres V_t over the three corners} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=Mpc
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
C {lab_pin.sym} 420 190 0 1 {name=l29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 220 0 0 {name=l30 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {quarter branch into Rc for the follower gate, L 8 like the sources} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=Mpt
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
C {lab_pin.sym} 820 190 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 220 0 0 {name=l34 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {quarter branch for the vtn sink} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=Mps
W=3.5
L=7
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
C {lab_pin.sym} 1220 190 0 1 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1180 220 0 0 {name=l38 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {senses the source current for the kick, L 7 turns on a little ahead of the sources} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 220 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 190 0 1 {name=l41 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l43 sig_type=std_logic lab=vss}
T {one small unit} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 220 0 0 {name=Q2_0
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 190 0 1 {name=l44 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1980 220 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l46 sig_type=std_logic lab=vss}
T {five large units, about 25 times the saturation current of Q1} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 440 0 0 {name=Q2_1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l47 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=vss}
T {five large units, about 25 times the saturation current of Q1} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 440 0 0 {name=Q2_2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 410 0 1 {name=l50 sig_type=std_logic lab=nq}
C {lab_pin.sym} 380 440 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l52 sig_type=std_logic lab=vss}
T {five large units, about 25 times the saturation current of Q1} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 440 0 0 {name=Q2_3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 410 0 1 {name=l53 sig_type=std_logic lab=nq}
C {lab_pin.sym} 780 440 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 470 0 1 {name=l55 sig_type=std_logic lab=vss}
T {five large units, about 25 times the saturation current of Q1} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 440 0 0 {name=Q2_4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 410 0 1 {name=l56 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1180 440 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 470 0 1 {name=l58 sig_type=std_logic lab=vss}
T {five large units, about 25 times the saturation current of Q1} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 440 0 0 {name=R1
W=0.35
L=133
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 410 0 1 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1600 470 0 1 {name=l60 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 440 0 0 {name=l61 sig_type=std_logic lab=vss}
T {one strip, sets the PTAT current} 1660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 440 0 0 {name=R2a
W=0.35
L=880
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 410 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 470 0 1 {name=l63 sig_type=std_logic lab=na}
C {lab_pin.sym} 1980 440 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CTAT share, 55 um longer than R2b so that the state with only R2 conducting is unstable} 2060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R2b
W=0.35
L=825
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 690 0 1 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 660 0 0 {name=l67 sig_type=std_logic lab=vss}
T {CTAT share for a flat V_t} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 660 0 0 {name=Rt
W=0.35
L=165
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 630 0 1 {name=l68 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 400 690 0 1 {name=l69 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 380 660 0 0 {name=l70 sig_type=std_logic lab=vss}
T {V_t across its ends, the width of R1 and R2 so the ratio tracks} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 660 0 0 {name=Rc
W=0.35
L=960
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 630 0 1 {name=l71 sig_type=std_logic lab=vc}
C {lab_pin.sym} 800 690 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 660 0 0 {name=l73 sig_type=std_logic lab=vss}
T {puts vc near 0.5 V so that vtn sits near the detector ref} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=Mf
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
C {lab_pin.sym} 1220 630 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 660 0 0 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1220 690 0 1 {name=l76 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1220 660 0 1 {name=l77 sig_type=std_logic lab=vss}
T {follower of the detector replica type and current density, so vtn tracks ref} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=Msk
W=2.7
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
C {lab_pin.sym} 1620 630 0 1 {name=l78 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1580 660 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 690 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l81 sig_type=std_logic lab=vss}
T {sinks the output copy and the follower, W 2.7 puts vtn near ref with Mbd on onb, short and small so it is on within the start} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=Mip
W=3
L=5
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
C {lab_pin.sym} 2020 630 0 1 {name=l82 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1980 660 0 0 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 690 0 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 660 0 1 {name=l85 sig_type=std_logic lab=vss}
T {input pair, W 3 L 5 keeps nodes A and B fast, standard threshold keeps Mim out of triode at ss_cold} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mim
W=3
L=5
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
C {lab_pin.sym} 20 850 0 1 {name=l86 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 880 0 0 {name=l87 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 910 0 1 {name=l88 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 880 0 1 {name=l89 sig_type=std_logic lab=vss}
T {matches Mip} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=Mld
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
C {lab_pin.sym} 420 850 0 1 {name=l90 sig_type=std_logic lab=dl}
C {lab_pin.sym} 380 880 0 0 {name=l91 sig_type=std_logic lab=dl}
C {lab_pin.sym} 420 910 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 880 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {mirror load at the source current density, so dl sits near vg} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=Mlo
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
C {lab_pin.sym} 820 850 0 1 {name=l94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 880 0 0 {name=l95 sig_type=std_logic lab=dl}
C {lab_pin.sym} 820 910 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 880 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {mirror load, matches Mld} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=Mtl
W=5.5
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
C {lab_pin.sym} 1220 850 0 1 {name=l98 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 880 0 0 {name=l99 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 910 0 1 {name=l100 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 880 0 1 {name=l101 sig_type=std_logic lab=vss}
T {tail of 2.75 reference units from Rs, so the amplifier has its current from the start} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=Mbd
W=0.5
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
C {lab_pin.sym} 1620 850 0 1 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 880 0 0 {name=l103 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 910 0 1 {name=l104 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1620 880 0 1 {name=l105 sig_type=std_logic lab=vss}
T {sink bias diode, source on onb so that the lifted nbias draws nothing while en is low} 1660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 880 0 0 {name=Rs
W=0.35
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 850 0 1 {name=l106 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2000 910 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 880 0 0 {name=l108 sig_type=std_logic lab=vss}
T {reference current of about 0.6 uA at tt for the tail and the kick threshold} 2060 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Msd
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
C {lab_pin.sym} 20 1070 0 1 {name=l109 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 1100 0 0 {name=l110 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 1130 0 1 {name=l111 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 1100 0 1 {name=l112 sig_type=std_logic lab=vss}
T {reference diode, source on onb so that Rs draws nothing while en is low} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=Msr
W=0.42
L=6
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
C {lab_pin.sym} 420 1070 0 1 {name=l113 sig_type=std_logic lab=sx}
C {lab_pin.sym} 380 1100 0 0 {name=l114 sig_type=std_logic lab=ns}
C {lab_pin.sym} 420 1130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {kick threshold, and holds sx at vss while en is low} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Mki1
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
C {lab_pin.sym} 820 1070 0 1 {name=l117 sig_type=std_logic lab=kick}
C {lab_pin.sym} 780 1100 0 0 {name=l118 sig_type=std_logic lab=sx}
C {lab_pin.sym} 820 1130 0 1 {name=l119 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 1100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {kick on while Mps carries less than the threshold, supplied from en} 860 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Mki2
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
C {lab_pin.sym} 1220 1070 0 1 {name=l121 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1180 1100 0 0 {name=l122 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1220 1130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {kick off once Mps carries more than the threshold} 1260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1100 0 0 {name=Mk
W=0.42
L=11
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
C {lab_pin.sym} 1620 1070 0 1 {name=l125 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 1100 0 0 {name=l126 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 1130 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {pulls the source gates down, lvt so its drive spreads less over the corners, L 11 for the landing at ff_hot} 1660 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=Mpw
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
C {lab_pin.sym} 2020 1070 0 1 {name=l129 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1980 1100 0 0 {name=l130 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2020 1130 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {weak pull-up of the backstop, about 0.1 uA} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mns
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
C {lab_pin.sym} 20 1290 0 1 {name=l133 sig_type=std_logic lab=slow}
C {lab_pin.sym} -20 1320 0 0 {name=l134 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1350 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
T {lets go once node A nears Vbe} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=Mks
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1290 0 1 {name=l137 sig_type=std_logic lab=vg}
C {lab_pin.sym} 380 1320 0 0 {name=l138 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 1350 0 1 {name=l139 sig_type=std_logic lab=onb}
C {lab_pin.sym} 420 1320 0 1 {name=l140 sig_type=std_logic lab=vss}
T {weak backstop out of the state with only R2 conducting, where the pair is off} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1320 0 0 {name=Mfa
W=0.84
L=2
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
C {lab_pin.sym} 820 1290 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1320 0 0 {name=l142 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 1350 0 1 {name=l143 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
T {presets node A near Vbe while the kick is on, lvt so that the preset reaches Vbe at ss_cold} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1320 0 0 {name=Mfb
W=0.84
L=4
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
C {lab_pin.sym} 1220 1290 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1320 0 0 {name=l146 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 1350 0 1 {name=l147 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1320 0 1 {name=l148 sig_type=std_logic lab=vss}
T {presets node B near Vbe while the kick is on, L 4 so that R1 does not lift node B far above Vbe at ff_hot} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=Msw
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
C {lab_pin.sym} 1620 1290 0 1 {name=l149 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1580 1320 0 0 {name=l150 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 1350 0 1 {name=l151 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 1320 0 1 {name=l152 sig_type=std_logic lab=vss}
T {ties dl to vg while the kick is on, so the mirror starts at its operating point} 1660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1320 0 0 {name=Mnkoff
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
C {lab_pin.sym} 2020 1290 0 1 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1980 1320 0 0 {name=l154 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2020 1350 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1320 0 1 {name=l156 sig_type=std_logic lab=vss}
T {holds the kick and the presets off while en is low} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=Ca model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l157 sig_type=std_logic lab=na}
C {lab_pin.sym} 0 1570 0 1 {name=l158 sig_type=std_logic lab=vss}
T {slows node A a little below node B, damps the approach at ss_cold} 60 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1540 0 0 {name=Ct model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1510 0 1 {name=l159 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 400 1570 0 1 {name=l160 sig_type=std_logic lab=vtn}
T {about 10 ns with Rt, smooths the short dip of vg below its settled value when the kick lets go} 460 1470 0 0 0.2 0.2 {}
