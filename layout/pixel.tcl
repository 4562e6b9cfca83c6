# =============================================================================
# pixel.tcl: drawn four-transistor pixel, one column pitch square
# =============================================================================
# P = 12.84 um is the column pitch that the S/H and the tile are drawn to.
# The pixel alone could shrink to 7.93 um square, set by the MIMs: they may
# cover the transistors but not the photodiode, and Magic's capm.2a keeps
# 0.84 um between any two, neighbours' included, in x or in y. Side by side
# along the row that is 3.25 + 0.84 + 3.00 + 0.84 = 7.93 um. Nothing else
# binds: along the row the devices need 6.98 um (photodiode 2.20, diff/tap.3
# 0.27, TX 0.88, diff/tap.9 0.34, n-well 0.84 by nwell.1, 0.34, follower
# 0.84, 0.27, select 0.73, 0.27 to the next photodiode), and along the
# column the MIMs and the top-plate vias' metal3, 1.34 um from any MIM
# (capm.11), need 3.25 + 1.34 + 0.60 + 1.34 = 6.53 um. Reset wells of
# neighbouring pixels stay far beyond nwell.2a's 1.27 um.
#
# The photodiode is an n+ junction on the substrate, 2.2 um square, with TX's
# source 0.27 um from its right edge. Nothing above li lies over it.

units internal
snap internal
cellname rename (UNNAMED) pixel

# ---- pitch and floorplan (um) ---------------------------------------------
set P          12.84
set pd_x       {0.95 3.15}
set pd_y       {0.90 3.10}
set tx_x       3.86
set wx1        7.92
set well_w     0.84
set fd_y       2.00

set wx2 [expr {$wx1 + $well_w}]

# ---- drawing procedures ----------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# m1 to m2
proc via1 {x y} {
    square m1 $x $y 0.38
    square m2 $x $y 0.38
    square via1 $x $y 0.26
}

# m2 to m4 through a pad of m3
proc via23 {x y} {
    square m2 $x $y 0.40
    square m3 $x $y 0.60
    square m4 $x $y 0.50
    square via2 $x $y 0.28
    square via3 $x $y 0.32
}

# poly to m1
proc polycontact {x y} {
    square poly $x $y 0.37
    square li $x $y 0.35
    square m1 $x $y 0.38
    square pc $x $y 0.17
    square mcon $x $y 0.17
}

# substrate or well tap to m1
proc tap {diff contact x y} {
    rect $diff [expr {$x - 0.21}] [expr {$y - 0.15}] [expr {$x + 0.21}] [expr {$y + 0.15}]
    square li $x $y 0.33
    square $contact $x $y 0.17
    square mcon $x $y 0.17
}

# A generated cell is centred on its bounding box, so each device is placed
# by that centre, after any rotation.
proc device {name generator cx cy rotation args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$rotation != 0} {clockwise $rotation}
    lassign [select bbox] x1 y1 x2 y2
    set llx [expr {$cx - ($x2 - $x1) * 0.0025}]
    set lly [expr {$cy - ($y2 - $y1) * 0.0025}]
    move to ${llx}um ${lly}um
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# ---- devices ----------------------------------------------------------------
# Transfer gate: its source diffusion faces the photodiode, 0.27 um away.
device MTX  sky130_fd_pr__nfet_01v8 $tx_x [expr {$fd_y + 0.155}] 0 \
    w 0.42 l 0.3 nf 1 guard 0 topc 1 botc 0

# The reset PMOS stands along the n-well strip, width across it. Its own well
# is trimmed to the diffusion (sub_surround 0) because the generator's
# default well, which covers the gate contacts, is wider than the strip.
# The gate is contacted by hand outside the well.
device MRST sky130_fd_pr__pfet_01v8 8.34 [expr {$fd_y + 0.645}] 90 \
    w 0.42 l 1 nf 1 guard 0 topc 0 botc 0 sub_surround 0

device MSF  sky130_fd_pr__nfet_01v8 9.60 $fd_y 90 \
    w 0.84 l 1 nf 1 guard 0 topc 0 botc 1

device MSEL sky130_fd_pr__nfet_01v8 10.90 1.51 0 \
    w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0

device CPD  sky130_fd_pr__cap_mim_m3_1 3.60 5.40 0 w 3.25 l 3.25
device CFD  sky130_fd_pr__cap_mim_m3_1 8.56 5.40 0 w 3 l 3

# ---- photodiode -------------------------------------------------------------
# n+ on the substrate, extracted as diode_pw2nd_05v5 (anode VSS, cathode PDN).
# Its one contact sits on the edge next to TX and joins TX's source in li,
# so no metal covers the junction.
rect ndiode [lindex $pd_x 0] [lindex $pd_y 0] [lindex $pd_x 1] [lindex $pd_y 1]
square ndiodec 2.90 $fd_y 0.17
rect li 2.735 [expr {$fd_y - 0.165}] 3.65 [expr {$fd_y + 0.165}]

# ---- wells and taps ---------------------------------------------------------
rect nwell $wx1 0 $wx2 $P
tap nsubdiff nsubdiffcont 8.34 9.00
via1 8.34 9.00

tap psubdiff psubdiffcont 4.50 0.28
tap psubdiff psubdiffcont 10.50 0.28

# ---- supplies ---------------------------------------------------------------
# VSS along the row on metal1, VDD along the column on metal2
rect m1 0 0 $P 0.46
rect m2 8.15 0 8.53 $P

# MIM bottom plates down to VSS
rect m3 5.00 0 5.80 3.80
square m2 5.40 0.20 0.40
square via2 5.40 0.20 0.28
square via1 5.40 0.18 0.26

# reset source and follower drain
via1 8.34 [expr {$fd_y + 1.29}]
via1 9.75 [expr {$fd_y + 0.645}]
rect m2 8.34 [expr {$fd_y + 0.455}] 9.94 [expr {$fd_y + 0.835}]

# ---- floating diffusion -----------------------------------------------------
rect m1 4.04 [expr {$fd_y - 0.12}] 9.05 [expr {$fd_y + 0.12}]
via1 6.60 $fd_y
via23 6.70 $fd_y
rect m2 6.41 [expr {$fd_y - 0.20}] 6.90 [expr {$fd_y + 0.20}]
rect m4 6.45 [expr {$fd_y - 0.25}] 6.95 4.40

# ---- photodiode node --------------------------------------------------------
rect m1 3.45 [expr {$fd_y - 0.21}] 3.81 [expr {$fd_y + 0.21}]
via1 3.62 $fd_y
rect m2 3.45 [expr {$fd_y - 0.20}] 4.45 [expr {$fd_y + 0.20}]
via23 4.25 $fd_y
rect m4 4.00 [expr {$fd_y - 0.25}] 4.50 4.40

# ---- row lines ----------------------------------------------------------------
set tx_y  {3.75 3.98}
set rst_y {4.30 4.53}
set sel_y {4.85 5.08}
rect m1 0 [lindex $tx_y 0] $P [lindex $tx_y 1]
rect m1 0 [lindex $rst_y 0] $P [lindex $rst_y 1]
rect m1 0 [lindex $sel_y 0] $P [lindex $sel_y 1]

# transfer gate up to TX
rect m1 3.715 2.37 4.005 [lindex $tx_y 1]

# reset gate: poly out of the well, then metal2 over TX to RST_B
rect poly 7.03 [expr {$fd_y + 0.48}] 8.10 [expr {$fd_y + 0.81}]
polycontact 7.20 [expr {$fd_y + 0.645}]
via1 7.20 [expr {$fd_y + 0.645}]
rect m2 7.05 [expr {$fd_y + 0.645}] 7.35 4.415
via1 7.20 4.415

# select gate: metal2 over TX and RST_B to SEL
rect m1 10.755 1.725 11.045 2.44
via1 10.90 2.25
rect m2 10.75 2.25 11.05 4.965
via1 10.90 4.965

# ---- follower output and column line ------------------------------------------
rect m1 10.05 1.24 10.70 1.47
rect m1 11.00 1.20 12.68 1.51
rect m2 12.30 0 12.68 $P
via1 12.49 1.355

# ---- labels -----------------------------------------------------------------
port_label VDD   m2 8.15 11.0 8.53 11.4 1
port_label VSS   m1 1.00 0.05 1.40 0.31 2
port_label PDN   m1 3.45 1.85 3.60 2.15 3
port_label TX    m1 1.00 [lindex $tx_y 0] 1.40 [lindex $tx_y 1] 4
port_label RST_B m1 1.00 [lindex $rst_y 0] 1.40 [lindex $rst_y 1] 5
port_label SEL   m1 1.00 [lindex $sel_y 0] 1.40 [lindex $sel_y 1] 6
port_label COL   m2 12.30 11.0 12.68 11.4 7
net_label  FD    m1 5.00 [expr {$fd_y - 0.12}] 5.40 [expr {$fd_y + 0.12}]
net_label  SFS   m1 10.25 1.24 10.55 1.47

# ---- output -------------------------------------------------------------------
select top cell
gds write build/layout/pixel.gds
quit -noprompt
