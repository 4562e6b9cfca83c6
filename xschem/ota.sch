v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota.sch: folded-cascode OTA, PMOS input, single-ended
============================================================} -440 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -220 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -190 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -130 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=VBNC}
C {devices/ipin.sym} -400 -70 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 -40 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 -10 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 50 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MTAIL
W=72
L=1
nf=4
mult=1
ad=10.44 as=15.66 pd=73.16 ps=109.74
nrd=0.0161 nrs=0.0161
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
T {72/1 on VBP: 24 uA (23.6-24.5 uA over corners); L=1 keeps VBP's gate load, and its wake, near the 8 uA tail's} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MIN1
W=80
L=0.5
nf=4
mult=1
ad=11.6 as=17.4 pd=81.16 ps=121.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l5 lab=FN1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l8 lab=TAIL}
T {lvt 80/0.5: gm 190 uS at 12 uA, near weak inversion, above the sinks' noise; well on TAIL} 440 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MIN2
W=80
L=0.5
nf=4
mult=1
ad=11.6 as=17.4 pd=81.16 ps=121.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l9 lab=FN2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l12 lab=TAIL}
T {matches MIN1} 840 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MSK1
W=13
L=1.5
nf=4
mult=1
ad=1.885 as=2.828 pd=14.16 ps=21.24
nrd=0.0892 nrs=0.0892
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l13 lab=FN1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l16 lab=VSS}
T {13/1.5 on VBN: 16 uA (15.8-16.9 uA); small gate area, since VBN wakes on 2 uA} 1240 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MSK2
W=13
L=1.5
nf=4
mult=1
ad=1.885 as=2.828 pd=14.16 ps=21.24
nrd=0.0892 nrs=0.0892
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l17 lab=FN2}
C {devices/lab_pin.sym} 80 160 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 120 190 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 160 0 1 {name=l20 lab=VSS}
T {matches MSK1} 40 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNC1
W=8
L=0.5
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 520 190 0 1 {name=l23 lab=FN1}
C {devices/lab_pin.sym} 520 160 0 1 {name=l24 lab=VSS}
T {4 VBNC units at 4 uA: sink Vds 0.20 V, Vdsat 0.13 V} 440 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNC2
W=8
L=0.5
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 880 160 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} 920 190 0 1 {name=l27 lab=FN2}
C {devices/lab_pin.sym} 920 160 0 1 {name=l28 lab=VSS}
T {4 VBNC units: output low edge ~0.35 V} 840 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MPC1
W=32
L=0.5
nf=2
mult=1
ad=4.64 as=9.28 pd=32.58 ps=65.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l31 lab=PX}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l32 lab=VDD}
T {2 VBPC units at 4 uA: unit density, mirror Vsd 0.27 V} 1240 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MPC2
W=32
L=0.5
nf=2
mult=1
ad=4.64 as=9.28 pd=32.58 ps=65.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 80 420 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 120 390 0 1 {name=l35 lab=PO}
C {devices/lab_pin.sym} 120 420 0 1 {name=l36 lab=VDD}
T {2 VBPC units: output high edge ~VDD - 0.3 V} 40 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MPM1
W=8
L=0.5
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l37 lab=PX}
C {devices/lab_pin.sym} 480 420 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 520 390 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 420 0 1 {name=l40 lab=VDD}
T {8/0.5 at 4 uA: unit current density, 1/8 of its gate C} 440 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MPM2
W=8
L=0.5
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l41 lab=PO}
C {devices/lab_pin.sym} 880 420 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 920 390 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 920 420 0 1 {name=l44 lab=VDD}
T {matches MPM1; mirror pole > 100 MHz} 840 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MPPD
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l46 lab=PDB}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l48 lab=VDD}
T {PD: mirror gate to VDD, no floating node} 1240 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 680 0 0 {name=MPI
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 710 0 1 {name=l49 lab=PDB}
C {devices/lab_pin.sym} 80 680 0 0 {name=l50 lab=PD}
C {devices/lab_pin.sym} 120 650 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 120 680 0 1 {name=l52 lab=VDD}
T {PD inverter; hvt, since it is off in power-down} 40 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 680 0 0 {name=MNI
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 650 0 1 {name=l53 lab=PDB}
C {devices/lab_pin.sym} 480 680 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 520 710 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 680 0 1 {name=l56 lab=VSS}
T {PD inverter} 440 735 0 0 0.2 0.2 {}
