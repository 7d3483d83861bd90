* Deliberately garbled test netlist: one M1 finger's width is not a number
.subckt pierce_core g xin xout ib en vdd vss
X0 vss g1 xout vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X1 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X2 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X3 vss g1 xout vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X4 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5x l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X5 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X6 vss g1 xout vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X7 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X8 xout g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X9 vss g1 xout vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 ad=0.65 as=0.65 pd=5.8 ps=5.8
X10 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X11 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X12 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X13 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X14 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X15 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X16 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X17 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X18 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X19 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X20 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X21 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X22 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X23 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X24 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X25 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X26 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X27 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X28 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X29 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X30 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X31 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X32 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X33 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X34 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X35 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X36 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X37 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X38 vdd ib xout vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X39 xout ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X40 vdd ib ib vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=0.65 as=0.65 pd=5.8 ps=5.8
X41 xin vdd xout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.65 as=0.65 pd=5.8 ps=5.8
X42 xout vss xin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.65 as=0.65 pd=5.8 ps=5.8
X43 g g1 vss sky130_fd_pr__res_high_po_5p73 l=2.3
X44 xout vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
X45 vss xin sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
X46 vdd ib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X47 xout vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
X48 vss xin sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
X49 vdd ib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X50 ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.65 as=0.65 pd=5.8 ps=5.8
X51 x1_enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.65 as=0.65 pd=5.8 ps=5.8
X52 vss en x1_enb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.65 as=0.65 pd=5.8 ps=5.8
X53 xin x1_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.65 as=0.65 pd=5.8 ps=5.8
C0 xin vss 3.4f
C1 xout vss 4.1f
C2 xin xout 0.35f
C3 g1 vss 1.2f
.ends
