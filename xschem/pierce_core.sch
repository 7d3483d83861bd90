v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pierce core} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -600 -440 0 0 {name=p1 lab=g}
C {iopin.sym} -600 -400 0 0 {name=p2 lab=xin}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=xout}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=ib}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=en}
C {iopin.sym} -600 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=45
L=0.25
nf=10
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
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=xout}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {gm 7.7 mS at 750 uA, L 0.25 for ro1 near 6.5 kOhm} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 150 0 0 {name=Rg
L=2.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 120 0 1 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} -200 180 0 1 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} -220 150 0 0 {name=l14 sig_type=std_logic lab=vss}
T {about 205 Ohm with Cgs, damps the bond-wire mode near 16 GHz; the kit's drawn 5.73 um width, long for matching} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2
W=240
L=1
nf=30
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
C {lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=xout}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {30 fingers of M3, 750 uA, L 1 for ro2 near 43 kOhm} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M3
W=8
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
C {lab_pin.sym} -280 -270 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} -320 -300 0 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {mirror diode for 25 uA} -240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -200 0 0 {name=Cdec model=cap_mim_m3_1 W=16 L=16 MF=2 spiceprefix=X}
C {lab_pin.sym} -500 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -170 0 1 {name=l24 sig_type=std_logic lab=ib}
T {1 pF, filters bias noise on the M2 gate} -460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=Mfb
W=0.42
L=2.5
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
C {lab_pin.sym} 320 -180 0 1 {name=l25 sig_type=std_logic lab=xout}
C {lab_pin.sym} 280 -150 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l27 sig_type=std_logic lab=xin}
C {lab_pin.sym} 320 -150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {low-Vt triode, with Mfbp about 70 kOhm, Rfb C2 near 30 ns} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=Mfbp
W=0.84
L=0.5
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
C {lab_pin.sym} 470 -120 0 1 {name=l29 sig_type=std_logic lab=xin}
C {lab_pin.sym} 430 -150 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -180 0 1 {name=l31 sig_type=std_logic lab=xout}
C {lab_pin.sym} 470 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off once settled, charges xin while xout is high at start} 510 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C1 model=cap_mim_m3_1 W=5.9 L=5.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l33 sig_type=std_logic lab=xout}
C {lab_pin.sym} 300 180 0 1 {name=l34 sig_type=std_logic lab=vss}
T {2 units of 73 fF, C1 about 0.39 pF with pad and devices} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C2 model=cap_mim_m3_1 W=5.9 L=5.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l35 sig_type=std_logic lab=xin}
C {lab_pin.sym} 600 180 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 units of 73 fF, same units as C1 so the two match} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=Mpu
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
C {lab_pin.sym} -280 -570 0 1 {name=l37 sig_type=std_logic lab=ib}
C {lab_pin.sym} -320 -600 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {holds M2 off while en is low, small to keep ib quiet} -240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Minvp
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
C {lab_pin.sym} 320 -570 0 1 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 -600 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -630 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum inverter for the pull-down} 360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=Minvn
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
C {lab_pin.sym} 320 -480 0 1 {name=l45 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 -450 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -420 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -450 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Mpd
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
C {lab_pin.sym} 620 -180 0 1 {name=l49 sig_type=std_logic lab=xin}
C {lab_pin.sym} 580 -150 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 -120 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l52 sig_type=std_logic lab=vss}
T {small, pulls xin low so every DC-coupled load is off} 660 -200 0 0 0.2 0.2 {}
