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
C {opin.sym} -400 -390 0 0 {name=p6 lab=i_alc}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=alc_en}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -300 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mla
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {nand of en and alc_en: dis is high while either is low} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mlb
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=alc_en}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=dis}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mlc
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=dis}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=ln}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mld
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=alc_en}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mle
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
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=ena}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {ena is high while the loop runs} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mlf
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
C {lab_pin.sym} 420 190 0 1 {name=l21 sig_type=std_logic lab=ena}
C {lab_pin.sym} 380 220 0 0 {name=l22 sig_type=std_logic lab=dis}
C {lab_pin.sym} 420 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=Mb0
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
C {lab_pin.sym} 820 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 220 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 250 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror input: one unit (5 uA at tt) from ib, five fingers of 1 uA} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=Mbs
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
C {lab_pin.sym} 1220 190 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 220 0 0 {name=l30 sig_type=std_logic lab=ena}
C {lab_pin.sym} 1220 250 0 1 {name=l31 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {series switch: ib's sink sits at vss while off} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mbp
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
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=ena}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds every mirror off while off} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=Mt1a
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
C {lab_pin.sym} 420 410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 440 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 470 0 1 {name=l39 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 420 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {tails, one finger (1 uA) each} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=Mt1b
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
C {lab_pin.sym} 820 410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 440 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 470 0 1 {name=l43 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 820 440 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=Mt2a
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
C {lab_pin.sym} 1220 410 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 470 0 1 {name=l47 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1220 440 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mt2b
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
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=M1p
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 380 660 0 0 {name=l54 sig_type=std_logic lab=pk}
C {lab_pin.sym} 420 690 0 1 {name=l55 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 660 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pair 1: pk against vtp; wells on vdd lift the sources for the drains at ff_hot} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 660 0 0 {name=M1v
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 780 660 0 0 {name=l58 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 820 690 0 1 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 660 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 660 0 0 {name=M2r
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l61 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1180 660 0 0 {name=l62 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 690 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {pair 2: ref against vtn; x - y = gm ((pk - ref) - (vtp - vtn))} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M2n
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l65 sig_type=std_logic lab=s2b}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 20 910 0 1 {name=l67 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 880 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 880 0 0 {name=R1
W=0.35
L=408
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 850 0 1 {name=l69 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 400 910 0 1 {name=l70 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 380 880 0 0 {name=l71 sig_type=std_logic lab=vss}
T {400 kOhm: each pair stays linear over ref - vtn (0.1 to 0.25 V) plus the error} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 880 0 0 {name=R2
W=0.35
L=408
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 850 0 1 {name=l72 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 800 910 0 1 {name=l73 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 780 880 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 880 0 0 {name=Mx
W=8
L=4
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
C {lab_pin.sym} 1220 850 0 1 {name=l75 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 880 0 0 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 910 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 880 0 1 {name=l78 sig_type=std_logic lab=vss}
T {load diodes, two fingers} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=My
W=8
L=4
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
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1100 0 0 {name=l80 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 1130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=Mos
W=4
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
C {lab_pin.sym} 420 1070 0 1 {name=l83 sig_type=std_logic lab=o}
C {lab_pin.sym} 380 1100 0 0 {name=l84 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 1130 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l86 sig_type=std_logic lab=vss}
T {output sink, I(x)/2} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=Mym
W=4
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
C {lab_pin.sym} 820 1070 0 1 {name=l87 sig_type=std_logic lab=w}
C {lab_pin.sym} 780 1100 0 0 {name=l88 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 1130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l90 sig_type=std_logic lab=vss}
T {I(y)/2 to the output source} 860 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mw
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
C {lab_pin.sym} 1220 1070 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l92 sig_type=std_logic lab=w}
C {lab_pin.sym} 1220 1130 0 1 {name=l93 sig_type=std_logic lab=w}
C {lab_pin.sym} 1220 1100 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {short, so that w follows y within tens of ns at enable} 1260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mos2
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
C {lab_pin.sym} 20 1290 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l96 sig_type=std_logic lab=w}
C {lab_pin.sym} 20 1350 0 1 {name=l97 sig_type=std_logic lab=o}
C {lab_pin.sym} 20 1320 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {output source, I(y)/2} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1320 0 0 {name=Rz
W=0.35
L=816
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1290 0 1 {name=l99 sig_type=std_logic lab=o}
C {lab_pin.sym} 400 1350 0 1 {name=l100 sig_type=std_logic lab=c}
C {lab_pin.sym} 380 1320 0 0 {name=l101 sig_type=std_logic lab=vss}
T {816 kOhm: PI zero with Ci at 1.3 MHz} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1320 0 0 {name=Ci model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l102 sig_type=std_logic lab=c}
C {lab_pin.sym} 800 1350 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {0.15 pF integrating capacitor, referred to vdd} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=Mro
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
C {lab_pin.sym} 1220 1290 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1320 0 0 {name=l105 sig_type=std_logic lab=ena}
C {lab_pin.sym} 1220 1350 0 1 {name=l106 sig_type=std_logic lab=o}
C {lab_pin.sym} 1220 1320 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {empties the integrator while off} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=Mrc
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
C {lab_pin.sym} 20 1510 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l109 sig_type=std_logic lab=ena}
C {lab_pin.sym} 20 1570 0 1 {name=l110 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 1540 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=Mcl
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
C {lab_pin.sym} 420 1510 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1540 0 0 {name=l113 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 1570 0 1 {name=l114 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 1540 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {clamp: 20 fingers = 4.0 units (20 uA at tt), floor 0.20 of full current; its finger count sets the floor} 460 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1540 0 0 {name=Mvi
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1510 0 1 {name=l116 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 1540 0 0 {name=l117 sig_type=std_logic lab=o}
C {lab_pin.sym} 820 1570 0 1 {name=l118 sig_type=std_logic lab=dv}
C {lab_pin.sym} 820 1540 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {V-to-I device} 860 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=Msw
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
C {lab_pin.sym} 1220 1510 0 1 {name=l120 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1180 1540 0 0 {name=l121 sig_type=std_logic lab=ena}
C {lab_pin.sym} 1220 1570 0 1 {name=l122 sig_type=std_logic lab=i_alc}
C {lab_pin.sym} 1220 1540 0 1 {name=l123 sig_type=std_logic lab=vss}
T {series switch of i_alc} 1260 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mlm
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
C {lab_pin.sym} 20 1730 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l125 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1790 0 1 {name=l126 sig_type=std_logic lab=u}
C {lab_pin.sym} 20 1760 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {limits the replica to about 0.5 uA} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1760 0 0 {name=Mrv
W=2
L=1
nf=2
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
C {lab_pin.sym} 420 1730 0 1 {name=l128 sig_type=std_logic lab=u}
C {lab_pin.sym} 380 1760 0 0 {name=l129 sig_type=std_logic lab=o}
C {lab_pin.sym} 420 1790 0 1 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 1760 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {two copies of Mvi} 460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1760 0 0 {name=Mq
W=0.42
L=16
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
C {lab_pin.sym} 820 1730 0 1 {name=l132 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 1760 0 0 {name=l133 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 1790 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1760 0 1 {name=l135 sig_type=std_logic lab=vss}
T {about I(y)/76 against the replica} 860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1760 0 0 {name=Mpd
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1730 0 1 {name=l136 sig_type=std_logic lab=c}
C {lab_pin.sym} 1180 1760 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1790 0 1 {name=l138 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 1760 0 1 {name=l139 sig_type=std_logic lab=c}
T {pulls c, not o, so that no kick through Rz reaches Mvi} 1260 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1980 0 0 {name=Mpe
W=8
L=4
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
C {lab_pin.sym} 20 1950 0 1 {name=l140 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 1980 0 0 {name=l141 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 2010 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l143 sig_type=std_logic lab=vss}
T {limits the knee pull-down to I(y); off while off and while the error is positive} 60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1980 0 0 {name=Mrq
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
C {lab_pin.sym} 420 1950 0 1 {name=l144 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 1980 0 0 {name=l145 sig_type=std_logic lab=dis}
C {lab_pin.sym} 420 2010 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1980 0 1 {name=l147 sig_type=std_logic lab=vss}
T {starts the knee on} 460 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1980 0 0 {name=Cq model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l148 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 2010 0 1 {name=l149 sig_type=std_logic lab=vss}
T {slows the knee loop} 860 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1980 0 0 {name=Mfx
W=8
L=4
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
C {lab_pin.sym} 1220 1950 0 1 {name=l150 sig_type=std_logic lab=e}
C {lab_pin.sym} 1180 1980 0 0 {name=l151 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 2010 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1980 0 1 {name=l153 sig_type=std_logic lab=vss}
T {I(x), a copy of Mx} 1260 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mfy
W=4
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
C {lab_pin.sym} 20 2170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l155 sig_type=std_logic lab=w}
C {lab_pin.sym} 20 2230 0 1 {name=l156 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 2200 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {I(y), from w} 60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=Mft
W=1
L=6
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
C {lab_pin.sym} 420 2170 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l159 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 2230 0 1 {name=l160 sig_type=std_logic lab=e}
C {lab_pin.sym} 420 2200 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {about 0.1 uA more: the dead band, about 30 mV of error} 460 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=Mfc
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
C {lab_pin.sym} 820 2170 0 1 {name=l162 sig_type=std_logic lab=f}
C {lab_pin.sym} 780 2200 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2230 0 1 {name=l164 sig_type=std_logic lab=e}
C {lab_pin.sym} 820 2200 0 1 {name=l165 sig_type=std_logic lab=vss}
T {cascode: e, a small node, takes the swing while Mfy wins, and f stays near its diode voltage} 860 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=Mfd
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2170 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l167 sig_type=std_logic lab=f}
C {lab_pin.sym} 1220 2230 0 1 {name=l168 sig_type=std_logic lab=f}
C {lab_pin.sym} 1220 2200 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {carries only the excess of Mfx over Mfy and Mft} 1260 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=Mfm
W=2
L=1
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
C {lab_pin.sym} 20 2390 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l171 sig_type=std_logic lab=f}
C {lab_pin.sym} 20 2450 0 1 {name=l172 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 2420 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {times 2} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2420 0 0 {name=Mgd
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
C {lab_pin.sym} 420 2390 0 1 {name=l174 sig_type=std_logic lab=k}
C {lab_pin.sym} 380 2420 0 0 {name=l175 sig_type=std_logic lab=k}
C {lab_pin.sym} 420 2450 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2420 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2420 0 0 {name=Mgo
W=2
L=1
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
C {lab_pin.sym} 820 2390 0 1 {name=l178 sig_type=std_logic lab=o}
C {lab_pin.sym} 780 2420 0 0 {name=l179 sig_type=std_logic lab=k}
C {lab_pin.sym} 820 2450 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2420 0 1 {name=l181 sig_type=std_logic lab=vss}
T {times 2 again, sinking from o: about 11 uS past the dead band} 860 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2420 0 0 {name=Cd model=cap_mim_m3_1 W=10.6 L=10.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2390 0 1 {name=l182 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1200 2450 0 1 {name=l183 sig_type=std_logic lab=k}
T {0.22 pF: while pk rises fast, s1a pushes its rate into k, so that i_alc rises before the envelope reaches A_reg} 1260 2350 0 0 0.2 0.2 {}
