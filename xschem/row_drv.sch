v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
row_drv.sch: row line drivers for the sixteen pixels of a slice row, with a ramped reset release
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
T {input inverter PMOS: twice the NMOS's width for even
edges; L = 0.5 um keeps power-down leakage low (failures
3)} 60 40 0 0 0.2 0.2 {}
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
T {input inverter NMOS: minimum width, it drives only the
line driver's gates; L = 0.5 um for power-down leakage} 480 40 0 0 0.2 0.2 {}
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
T {SEL pull-up: sixteen select gates and 205 um of metal
(about 60 fF) reach 90 % at the far pixel 2.5 ns after
the input at ss_cold, an eighth of a 20 ns tick} 900 40 0 0 0.2 0.2 {}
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
T {SEL pull-down: 10 % at the far pixel 1.4 ns after the
input at ss_cold; half the PMOS's width for its higher
mobility} 1320 40 0 0 0.2 0.2 {}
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
T {input inverter PMOS: twice the NMOS's width for even
edges; L = 0.5 um keeps power-down leakage low (failures
3)} 60 300 0 0 0.2 0.2 {}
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
T {input inverter NMOS: minimum width, it drives only the
line driver's gates; L = 0.5 um for power-down leakage} 480 300 0 0 0.2 0.2 {}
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
T {TX pull-up: sixteen transfer gates and 205 um of metal
(about 60 fF) reach 90 % at the far pixel 2.3 ns after
the input at ss_cold, an eighth of a tick} 900 300 0 0 0.2 0.2 {}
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
T {TX pull-down: 10 % at the far pixel 1.3 ns after the
input at ss_cold, so the transfer ends on its tick} 1320 300 0 0 0.2 0.2 {}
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
T {input inverter PMOS: twice the NMOS's width for even
edges; L = 0.5 um keeps power-down leakage low (failures
3)} 60 560 0 0 0.2 0.2 {}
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
T {input inverter NMOS: minimum width, it drives only the
line driver's gates; L = 0.5 um for power-down leakage} 480 560 0 0 0.2 0.2 {}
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
T {fast fall: pulls RST_B's sixteen reset gates and metal
(about 120 fF) to 10 % at the far pixel 1.6 ns after the
input at ss_cold, so the reset starts on its tick} 900 560 0 0 0.2 0.2 {}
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
T {rise switch: lets the starve charge RST_B while RST_I is
high; its on resistance is small against the starve's} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MRP3
W=1.4
L=20
nf=1
mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {starve, gate fixed at VSS (no bias line reaches the row driver): its current ramps RST_B on the line's own load, sixteen reset gates
and 16 pitches of metal (about 120 fF), with no ramp MIM (a MIM's corners, high at ss_cold and low at ff_hot, would widen the spread).
W/L = 1.4/20 is the lowest ff_hot kick (21 mV) that puts RST_B above the working level when TX rises 120 ns after the release,
at ss_cold (1.28 V against 1.10 V) and at ss and 70 C (1.32 V against 1.27 V). The working level is RST_B at which the pixel's
reset PMOS, FD 0.5 V below VDD, carries 10 pA: 0.2 mV of FD over the rest of the read. L = 20 um, the kit's longest, starts the ramp
from its own channel charge and slows its top, about 2 mV less kick than L = 11 um at the same reach; two in series dump too much
charge (30 mV at ff_hot). benches/row_line.spice shows it on the column and on the slice.} 60 820 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=SEL_I}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=TX_I}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=RST_I}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=SEL}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=TX}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=RST_B}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
