v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_ref.sch: held gate line for the column bias taps
============================================================} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=VBR}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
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
T {PD inverter pull-up; long L, off in power-down} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MPDN
W=0.42
L=0.15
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
T {short L: the holds open before the columns' clamps lift the taps' drains} 480 40 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=NDN}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input switch, NMOS half} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MSWP
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=NDN}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {input switch, PMOS half; the bench source has the headroom} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MN1
W=4
L=8
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l21 sig_type=std_logic lab=NDN}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 440 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input of the 1:1 mirror; long L for matching and output resistance} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MDN
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 sig_type=std_logic lab=NDN}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 860 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {opens MN1's diode so NG stays near its level; long L for leakage} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MN2
W=4
L=8
nf=1
mult=4
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l29 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror output, four copies of MN1 (mult=4)} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSER
W=8
L=1
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {breaks the reference branch in power-down; wide for a small drop at 8 uA} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MPR
W=3
L=3
nf=1
mult=4
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 440 550 0 1 {name=l39 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 440 520 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {reference, four copies of the column tap at 2 uA each (mult=4): a quarter of the noise power a single copy puts on VBR} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MDP
W=1
L=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l41 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 860 550 0 1 {name=l43 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 860 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {opens MPR's diode; Vgs = -VBR in power-down, so it is off hard} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=CH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l45 lab=VBR}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l46 lab=VDD}
T {hold, about 1 pF to VDD: VBR follows the supply; plate m3 on VDD} 1320 560 0 0 0.2 0.2 {}
