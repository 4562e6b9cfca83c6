v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
col_bias.sch: wide-swing cascode bias mirrored from IBIAS
============================================================} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDP
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter; long L, off in power-down} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MPDN
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter; long L} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MCLAMP
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {parks IBIAS at VDD in power-down; the bench current returns to VDD} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSWN
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {reference switch, NMOS half} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MSWP
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS half carries the current at ss_cold, where the NMOS half starves; 2/0.5 holds IBIAS at 1.20 V there, inside the tap's compliance; regular Vt, since an lvt switch leaks 5 nA in power-down at ff_hot} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 260 0 0 {name=RN
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 290 0 1 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 400 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {sets the unit's Vds: VBNC - VBN = I*R} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MRC
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l24 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 260 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 860 290 0 1 {name=l26 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 860 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {replica of the unit cascode} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MRU
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l28 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {NMOS unit, defines VBN at 2 uA} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MOFFN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {VBN off in power-down} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MOFFNC
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l36 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 400 520 0 0 {name=l37 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {VBNC off in power-down} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MNU1
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l40 sig_type=std_logic lab=XNP1}
C {devices/lab_pin.sym} 820 520 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {NMOS unit feeding the PMOS reference} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MNC1
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l44 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l45 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l46 sig_type=std_logic lab=XNP1}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {unit cascode} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPC1
W=16
L=0.5
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l48 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 810 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {replica of the PMOS unit cascode} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MPU1
W=16
L=2
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 780 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 810 0 1 {name=l54 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 440 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {PMOS unit, defines VBP at 2 uA} 480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MNU2
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l56 sig_type=std_logic lab=XNP2}
C {devices/lab_pin.sym} 820 780 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 810 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 780 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {NMOS unit feeding the PMOS reference} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNC2
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l61 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l62 sig_type=std_logic lab=XNP2}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {unit cascode} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPC2
W=16
L=0.5
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l64 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l65 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {replica of the PMOS unit cascode} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MPU2
W=16
L=2
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l69 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l70 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {PMOS unit, defines VBP at 2 uA} 480 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MNU3
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l72 sig_type=std_logic lab=XNP3}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {NMOS unit feeding the PMOS reference} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MNC3
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l76 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l77 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l78 sig_type=std_logic lab=XNP3}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {unit cascode} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPC3
W=16
L=0.5
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l80 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l81 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l82 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {replica of the PMOS unit cascode} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MPU3
W=16
L=2
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l86 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {PMOS unit, defines VBP at 2 uA} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNU4
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l88 sig_type=std_logic lab=XNP4}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {NMOS unit feeding the PMOS reference} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MNC4
W=2
L=0.5
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l92 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l93 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l94 sig_type=std_logic lab=XNP4}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {unit cascode} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPC4
W=16
L=0.5
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l96 sig_type=std_logic lab=XP4}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l97 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l98 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {replica of the PMOS unit cascode} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MPU4
W=16
L=2
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l102 sig_type=std_logic lab=XP4}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {PMOS unit, defines VBP at 2 uA} 480 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1560 0 0 {name=RP
L=22.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l104 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l105 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {sets the PMOS unit's Vsd: VBP - VBPC = I*R} 900 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MOFFP
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l108 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l109 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {VBP off in power-down} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MOFFPC
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l112 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l113 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {VBPC off in power-down} 60 1860 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=VBNC}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=VBPC}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
