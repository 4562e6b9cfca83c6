v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pixel.sch: four-transistor pixel, PMOS hard reset
============================================================} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTX
W=0.42
L=0.3
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum width for the smallest FD junction; L=0.3 cuts off-state leakage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MRST
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum width keeps the channel charge small; long L for the hard reset to VDD} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MSF
W=0.84
L=1
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=SFS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {drops COL at reset under 0.62 V at ss_cold; W*L for a 3-sigma offset near 16 mV} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSEL
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=SFS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum size; its drain is one of 128 on COL} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CFD
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {bulk of C_FD (about 22 fF total at tt); MIM leaks nothing} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 260 0 0 {name=CPD
model=cap_mim_m3_1
W=3.25
L=3.25
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 420 290 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {most of C_PD; a leak-free share keeps the 70 C dark signal near 45 mV per ms} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 840 260 0 0 {name=DPD
model=diode_pw2nd_05v5
area=4.84
perim=8.8
spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l21 sig_type=std_logic lab=PDN}
C {devices/lab_pin.sym} 840 290 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {n+ photodiode, 2.2 um square: the largest that keeps its dark current under 1.4 pA at 70 C} 900 300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=PDN}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=TX}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=RST_B}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=SEL}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=COL}
