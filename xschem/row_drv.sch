v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
row_drv.sch: row line drivers with a ramped reset release
============================================================} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSP1
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL_I}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MSN1
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=SEL_I}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MSP2
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {line driver} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSN2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {line driver} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MTP1
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=TX_I}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=TXN}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {input inverter} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MTN1
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l21 sig_type=std_logic lab=TXN}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 sig_type=std_logic lab=TX_I}
C {devices/lab_pin.sym} 440 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input inverter} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MTP2
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 sig_type=std_logic lab=TXN}
C {devices/lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 860 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {line driver} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MTN2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l29 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 sig_type=std_logic lab=TXN}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {line driver} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MRP1
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=RST_I}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {input inverter} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MRN1
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l37 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 sig_type=std_logic lab=RST_I}
C {devices/lab_pin.sym} 440 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {input inverter} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MRN2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l41 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 860 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {fast fall} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MRP2
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l45 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l46 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l47 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {rise switch} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MRP3
W=0.42
L=11
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {starves the rise into CRMP to a ramp of about 80 ns at tt} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=CRMP
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l53 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 420 810 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {sets the ramp, since one drawn column's reset line has only a few fF; 4 x 4 um turns the reset off before TX at ss and 70 C (5 x 5 left it conducting, 29 mV of hold error) and keeps the kick under 25 mV 50 ns after reset} 480 820 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=SEL_I}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=TX_I}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=RST_I}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=SEL}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=TX}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=RST_B}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
