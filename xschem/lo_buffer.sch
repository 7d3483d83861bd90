v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=xin}
C {opin.sym} -400 -510 0 0 {name=p2 lab=lo}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mp0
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror input, 10 uA from the bias} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mp1
W=8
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
C {lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice Mp0, 20 uA into the replica} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mr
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
C {lab_pin.sym} 820 -330 0 1 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 780 -300 0 0 {name=l10 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {replica of Mb at one tenth, same L so the corners track} 860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=Rb
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1200 -330 0 1 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1200 -270 0 1 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {81 kOhm, 12 uS at the gate, settles in about 18 ns} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 1 {name=l16 sig_type=std_logic lab=xin}
C {lab_pin.sym} 0 30 0 1 {name=l17 sig_type=std_logic lab=gate}
T {206 fF, passes 0.93 of xin past the gate's 15 fF} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mb
W=8.4
L=0.15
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
C {lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=lo}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {265 uA at tt, L 0.15 keeps the load on xin near 14 fF} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RL
W=2
L=18
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 800 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l23 sig_type=std_logic lab=lo}
C {lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3.2 kOhm, same poly as the bias resistor, I RL 0.82 V at tt and 0.70 V at ss_cold. Its size also caps the mean current under full drive.} 860 -50 0 0 0.2 0.2 {}
