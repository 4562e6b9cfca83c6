v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sh.sch: dual sample-and-hold with lvt source-follower buffers
============================================================} -440 -330 0 0 0.3 0.3 {}
T {PD is not used here: the loads are off through VBP, and nothing else draws current} -440 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=COL}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=S1}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=S2}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=OUT1}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=OUT2}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=PD}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPI1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l1 lab=S1B}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=S1}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
T {local complement of S1} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l5 lab=S1B}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l6 lab=S1}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l8 lab=VSS}
T {minimum inverter} 440 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPI2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l9 lab=S2B}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l10 lab=S2}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l12 lab=VDD}
T {local complement of S2} 840 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MNI2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l13 lab=S2B}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l14 lab=S2}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l16 lab=VSS}
T {minimum inverter} 1240 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MNS1
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l17 lab=COL}
C {devices/lab_pin.sym} 80 160 0 0 {name=l18 lab=S1}
C {devices/lab_pin.sym} 120 190 0 1 {name=l19 lab=H1}
C {devices/lab_pin.sym} 120 160 0 1 {name=l20 lab=VSS}
T {1/0.15: Ron ~5k, 2.5 ns on 0.5 pF; charge ~1 mV} 40 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MPS1
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 1 {name=l21 lab=H1}
C {devices/lab_pin.sym} 480 160 0 0 {name=l22 lab=S1B}
C {devices/lab_pin.sym} 520 130 0 1 {name=l23 lab=COL}
C {devices/lab_pin.sym} 520 160 0 1 {name=l24 lab=VDD}
T {cancels part of the NMOS charge at high COL} 440 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNS2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l25 lab=COL}
C {devices/lab_pin.sym} 880 160 0 0 {name=l26 lab=S2}
C {devices/lab_pin.sym} 920 190 0 1 {name=l27 lab=H2}
C {devices/lab_pin.sym} 920 160 0 1 {name=l28 lab=VSS}
T {same as MNS1: injections cancel in OUT1-OUT2} 840 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MPS2
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l29 lab=H2}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l30 lab=S2B}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l31 lab=COL}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l32 lab=VDD}
T {same as MPS1} 1240 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 420 0 0 {name=C1A model=cap_mim_m3_1 W=9 L=13.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 390 0 1 {name=l33 lab=H1}
C {devices/lab_pin.sym} 100 450 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 420 0 0 {name=C1B model=cap_mim_m3_1 W=9 L=13.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 390 0 1 {name=l53 lab=H1}
C {devices/lab_pin.sym} 260 450 0 1 {name=l54 lab=VSS}
T {C1 = two 9 x 13.42 units, 0.5 pF: kT/C 90 uV; own mismatch draws} 40 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 420 0 0 {name=C2A model=cap_mim_m3_1 W=9 L=13.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 390 0 1 {name=l35 lab=H2}
C {devices/lab_pin.sym} 500 450 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 420 0 0 {name=C2B model=cap_mim_m3_1 W=9 L=13.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 390 0 1 {name=l55 lab=H2}
C {devices/lab_pin.sym} 660 450 0 1 {name=l56 lab=VSS}
T {C2 = two units, separate devices from C1; one ABBA stack with dummies} 440 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 420 0 0 {name=MSF1
W=50
L=1
nf=2
mult=1
ad=7.25 as=14.5 pd=50.58 ps=101.16
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 880 420 0 0 {name=l38 lab=H1}
C {devices/lab_pin.sym} 920 390 0 1 {name=l39 lab=OUT1}
C {devices/lab_pin.sym} 920 420 0 1 {name=l40 lab=OUT1}
T {lvt 50/1 (two 25 um fingers): Vsg 0.49 V at 8 uA; W*L 50 um2, pair sigma 2.2 mV; own well on OUT1} 840 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 420 0 0 {name=MSF2
W=50
L=1
nf=2
mult=1
ad=7.25 as=14.5 pd=50.58 ps=101.16
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l42 lab=H2}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l43 lab=OUT2}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l44 lab=OUT2}
T {matches MSF1, in its own well on OUT2} 1240 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=MLD1
W=64
L=2
nf=2
mult=1
ad=9.28 as=18.56 pd=64.58 ps=129.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 710 0 1 {name=l45 lab=OUT1}
C {devices/lab_pin.sym} 80 680 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 120 650 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 120 680 0 1 {name=l48 lab=VDD}
T {4 VBP units (two 32/2 fingers): 8 uA, Vdsat 0.09 V} 40 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 680 0 0 {name=MLD2
W=64
L=2
nf=2
mult=1
ad=9.28 as=18.56 pd=64.58 ps=129.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 710 0 1 {name=l49 lab=OUT2}
C {devices/lab_pin.sym} 480 680 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 520 650 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 520 680 0 1 {name=l52 lab=VDD}
T {4 VBP units: 8 uA} 440 735 0 0 0.2 0.2 {}
