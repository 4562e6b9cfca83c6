v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
row_load.sch: the other fifteen pixels of the active row and their row-line metal
============================================================} -400 -400 0 0 0.3 0.3 {}
T {The single column carries the load of the slice's row lines, so that it sees the slice's ramp of RST_B (R5-1).
Its own pixel and its own pitch of metal are in the column; this cell is the other fifteen. Gates are the pixel's
devices at the pixel's sizes, one draw each (mult=15). No DC path: every channel ends on one rail.} -400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSEL
W=0.42
L=0.15
nf=1
mult=15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {15 row selects, the pixel's size; channel at VSS,
inverted while SEL is high as it is on a column line} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MTX
W=0.42
L=0.3
nf=1
mult=15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {15 transfer gates, the pixel's size; channel at VSS,
inverted while TX is high as in a lit pixel (the heavier
load)} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MRST
W=0.42
L=1
nf=1
mult=15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {15 reset PMOS, the pixel's size; source and drain at VDD
as after a reset, so the channel goes as RST_B crosses
VDD - |Vtp|} 900 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=CSEL
value=43.4f
m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {wire estimate: 15 pitches x 2.90 fF, SEL's wiring in the
extracted pixel (every coupling taken to ground)} 60 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 260 0 0 {name=CTX
value=36.7f
m=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 420 290 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {wire estimate: 15 pitches x 2.45 fF, TX's wiring in the
extracted pixel (every coupling taken to ground)} 480 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 260 0 0 {name=CRST
value=53.0f
m=1}
C {devices/lab_pin.sym} 840 230 0 1 {name=l17 sig_type=std_logic lab=RST_B}
C {devices/lab_pin.sym} 840 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {wire estimate: 15 pitches x 3.53 fF, RST_B's wiring in
the extracted pixel (every coupling taken to ground)} 900 300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=TX}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=RST_B}
C {devices/iopin.sym} -400 -200 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
