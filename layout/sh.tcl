# =============================================================================
# sh.tcl: drawn dual sample-and-hold, one column pitch wide
# =============================================================================
# The cell is one pitch wide (P = 12.84 um), so sixteen columns abut under the
# pixel array and every column is read at the same end. The 2P option with
# alternate columns read at the two ends was not needed: C1 and C2 fit as one
# unit-wide stack along the column, and one end keeps the S1, S2 and VBP lines
# common to the whole array. This floorplan bounds P from below: it would
# close at 12.58 um, where the 9.00 um MIM units, their top plates (0.14 um
# past capm) and on each side a shield, a hold track and half an edge guard
# at the metal4 minimum of 0.30 um width and space fill the width.
#
# Switch 1, follower 1 and load 1 lie on the left of the column axis and their
# twins on the right, as mirror images. The hold capacitors are one stack
# D A B B A D (A in C1, B in C2, D a dummy with both plates on VSS), so C1 and
# C2 share their centroid. Every MIM bottom plate lies on one metal3 sheet on
# VSS. COL enters on metal2 at the top, under the pixel's column line, and OUT1
# and OUT2 leave on metal2 at the bottom.

snap internal
cellname rename (UNNAMED) sh

# ---- pitch and floorplan (um) -------------------------------------------------
set P        12.84
set axis     [expr {$P / 2.0}]

set y_pd     0.30
set y_vddb   1.20
set y_load   2.30
set y_vbp    35.70
set y_vssb   36.50
set y_sf     37.60
set y_cap    65.60
set unit_h   15.28
set y_h      [expr {$y_cap + 6 * $unit_h + 2.60}]
set y_p      [expr {$y_h + 1.45}]
set y_n      [expr {$y_p + 3.80}]
set y_top    [expr {$y_n + 4.60}]

# gate centres of the left switch and inverter
set gx_sw    4.60
set gx_inv   2.00

# ---- cell edges ------------------------------------------------------------------
# Each edge carries a 0.30 um guard on VSS (metal2 to metal4) centred on it,
# which the neighbour draws in the same place, so abutted columns share it.
# No hold node comes within 0.45 um of an edge: the H1 and H2 tracks lie
# inside the guards, between them and the shields of the capacitor stack.
set guard_w  0.30
set h1_x     {0.56 0.86}
set h2_x     [list [expr {$P - 0.86}] [expr {$P - 0.56}]]
set h1_c     [expr {([lindex $h1_x 0] + [lindex $h1_x 1]) / 2.0}]
set h2_c     [expr {$P - $h1_c}]
set shield_x {1.16 1.48}

# The n-tap rows reach the cell edges, so their n-well overhangs each edge by
# the tap enclosure (0.18 um) and overlaps the neighbour's.
set well_out 0.18

# ---- drawing procedures ----------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mirror {x} {
    global P
    return [expr {$P - $x}]
}

# rectangle and its mirror image about the axis
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc via1 {x y} {
    square m1 $x $y 0.44
    square m2 $x $y 0.44
    square via1 $x $y 0.30
}

proc via2 {x y} {
    square m2 $x $y 0.48
    square m3 $x $y 0.48
    square via2 $x $y 0.32
}

proc via3 {x y} {
    square m3 $x $y 0.52
    square m4 $x $y 0.52
    square via3 $x $y 0.36
}

proc mcon {x y} {
    square li $x $y 0.33
    square m1 $x $y 0.33
    square mcon $x $y 0.17
}

# metal3 sheet down to a metal1 rail
proc sheet_drop {x y} {
    via2 $x $y
    via1 $x $y
}

# Tap row under a metal1 rail, edge to edge, contacts every 0.5 um. The rows
# of abutted cells merge, and so do their implants: rows that stopped short
# of the edges left 0.35 um of implant gap at each joint (nsdm.1, psdm.1).
proc tap_row {diff contact y} {
    global P
    rect $diff 0 [expr {$y - 0.20}] $P [expr {$y + 0.20}]
    rect li 0 [expr {$y - 0.13}] $P [expr {$y + 0.13}]
    for {set x 0.42} {$x < $P - 0.4} {set x [expr {$x + 0.50}]} {
        square $contact $x $y 0.17
        square mcon $x $y 0.17
    }
}

# A generated device is placed by the lower-left corner of its bounding box,
# after any rotation.
proc device {name generator x y rotation args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$rotation != 0} {clockwise $rotation}
    move to ${x}um ${y}um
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

# =============================================================================
# Devices
# =============================================================================

# ---- switches and their inverters ---------------------------------------------
# NMOS row above the PMOS row. Each pair of a switch and its inverter sits on
# its own side, and the right side is the mirror image of the left.
set sw_n   {nf 1 guard 0 topc 1 botc 0 l 0.15}
set sw_p   {nf 1 guard 0 l 0.15}
foreach side {1 2} {
    if {$side == 1} {
        set gs $gx_sw
        set gi $gx_inv
    } else {
        set gs [mirror $gx_sw]
        set gi [mirror $gx_inv]
    }
    device MNS$side sky130_fd_pr__nfet_01v8 [expr {$gs - 0.365}] $y_n 0 w 1 {*}$sw_n
    device MNI$side sky130_fd_pr__nfet_01v8 [expr {$gi - 0.365}] $y_n 0 w 0.42 {*}$sw_n
    device MPS$side sky130_fd_pr__pfet_01v8 [expr {$gs - 0.545}] $y_p 0 w 2 {*}$sw_p topc 0 botc 1
    device MPI$side sky130_fd_pr__pfet_01v8 [expr {$gi - 0.545}] [expr {$y_p + 1.35}] 0 \
        w 0.84 {*}$sw_p topc 0 botc 0
}

# ---- hold capacitors --------------------------------------------------------------
# Units of 9 x 13.42 um, two to each capacitor (about 0.25 pF each).
# Rotated so that the bottom-plate strip of each unit lies across the column,
# between units, and leaves the edges free for the H1 and H2 tracks.
set stack {D A B B A D}
set index 0
foreach kind $stack {
    set y [expr {$y_cap + $index * $unit_h}]
    device CU$index sky130_fd_pr__cap_mim_m3_1 1.72 $y 90 w 13.42 l 9
    incr index
}

# ---- source followers ---------------------------------------------------------------
# Two fingers of 25 um each; the guard ring is the n-well tap, tied to OUT.
set sf {w 25 l 1 nf 2 guard 1 topc 1 botc 0}
device MSF1 sky130_fd_pr__pfet_01v8_lvt 1.00 $y_sf 0 {*}$sf
device MSF2 sky130_fd_pr__pfet_01v8_lvt [expr {$P - 1.00 - 4.25}] $y_sf 0 {*}$sf

# ---- current-source loads -----------------------------------------------------------
set ld {w 32 l 2 nf 2 guard 0 topc 1 botc 0}
device MLD1 sky130_fd_pr__pfet_01v8 0.90 $y_load 0 {*}$ld
device MLD2 sky130_fd_pr__pfet_01v8 [expr {$P - 0.90 - 5.23}] $y_load 0 {*}$ld

# =============================================================================
# Wells, taps and rails
# =============================================================================

# ---- bottom: PD, VDD, loads, VBP, VSS ----------------------------------------------
# PD only crosses the cell for the array: nothing here connects to it, as in
# the schematic, where the loads turn off through VBP.
rect m1 0 $y_pd $P [expr {$y_pd + 0.30}]
rect m1 0 $y_vddb $P [expr {$y_vddb + 0.60}]
rect nwell -$well_out 0.90 [expr {$P + $well_out}] 35.30
tap_row nsubdiff nsubdiffcont [expr {$y_vddb + 0.30}]

rect m1 0 $y_vbp $P [expr {$y_vbp + 0.40}]

rect m1 0 $y_vssb $P [expr {$y_vssb + 0.60}]
tap_row psubdiff psubdiffcont [expr {$y_vssb + 0.30}]

# ---- top: VDD, switches, S2, S1, VSS ---------------------------------------------------
set y_vddt [expr {$y_h + 0.50}]
rect m1 0 $y_vddt $P [expr {$y_vddt + 0.60}]
rect nwell -$well_out [expr {$y_h + 0.10}] [expr {$P + $well_out}] [expr {$y_p + 2.81}]
tap_row nsubdiff nsubdiffcont [expr {$y_vddt + 0.30}]

set y_s2  [expr {$y_n + 1.80}]
set y_s1  [expr {$y_n + 2.45}]
set y_vsst [expr {$y_n + 3.10}]
rect m1 0 $y_s2 $P [expr {$y_s2 + 0.30}]
rect m1 0 $y_s1 $P [expr {$y_s1 + 0.30}]
rect m1 0 $y_vsst $P [expr {$y_vsst + 0.60}]
tap_row psubdiff psubdiffcont [expr {$y_vsst + 0.30}]

# ---- VDD between the two rails, on the axis -------------------------------------------
rect m2 [expr {$axis - 0.20}] [expr {$y_vddb + 0.10}] [expr {$axis + 0.20}] [expr {$y_vddt + 0.50}]
via1 $axis [expr {$y_vddb + 0.30}]
via1 $axis [expr {$y_vddt + 0.30}]

# ---- VSS sheet on metal3 -------------------------------------------------------------------
# bottom plates of every unit, from the lower VSS rail to the upper one
rect m3 1.40 $y_vssb [expr {$P - 1.40}] [expr {$y_vsst + 0.60}]
foreach x {2.60 10.24} {
    sheet_drop $x [expr {$y_vssb + 0.30}]
}
foreach x {3.00 9.84} {
    sheet_drop $x [expr {$y_vsst + 0.30}]
}

# =============================================================================
# Wiring
# =============================================================================

# ---- switch pairs ------------------------------------------------------------------
# stripe centres, left side: H1 4.38, COL 4.82 (switches); source 1.78, S1B 2.22
set y_c1 [expr {$y_p + 2.50}]
set y_c2 [expr {$y_n + 0.13}]

# COL and H joins across the gap between the rows
twin m1 4.705 $y_c1 4.935 $y_c2
twin m1 4.265 $y_c1 4.495 $y_c2
rect m1 4.705 [expr {$y_p + 2.96}] [mirror 4.705] [expr {$y_p + 3.40}]

# H1 and H2 down to their tracks
twin m1 3.30 [expr {$y_p + 3.00}] 4.495 [expr {$y_p + 3.30}]
via1 3.52 [expr {$y_p + 3.15}]
via1 [mirror 3.52] [expr {$y_p + 3.15}]
twin m2 3.30 [expr {$y_h - 0.24}] 3.74 [expr {$y_p + 3.15}]
twin m2 [lindex $h1_x 0] [expr {$y_h - 0.24}] 3.74 [expr {$y_h + 0.24}]
foreach x [list $h1_c $h2_c] {
    via2 $x $y_h
    rect m3 [expr {$x - 0.26}] [expr {$y_h - 1.00}] [expr {$x + 0.26}] [expr {$y_h + 0.24}]
    via3 $x [expr {$y_h - 0.70}]
}

# inverter outputs: drain joins, then under the PMOS row to the switch PMOS gate
twin m1 2.105 [expr {$y_p + 0.065}] 2.335 $y_c2
twin m1 2.105 [expr {$y_p + 0.065}] 4.745 [expr {$y_p + 0.295}]

# inverter gates: NMOS and PMOS poly joined across the gap
twin poly 1.925 [expr {$y_p + 1.35 + 1.20}] 2.075 [expr {$y_n + 0.05}]

# inverter PMOS sources down to VDD
twin m1 1.665 $y_vddt 1.895 [expr {$y_p + 1.66}]

# inverter NMOS sources over S1 and S2 to VSS on metal2
twin m1 1.35 [expr {$y_n + 0.12}] 1.895 [expr {$y_n + 0.56}]
via1 1.57 [expr {$y_n + 0.34}]
via1 [mirror 1.57] [expr {$y_n + 0.34}]
twin m2 1.35 [expr {$y_n + 0.12}] 1.79 [expr {$y_vsst + 0.52}]
via1 1.57 [expr {$y_vsst + 0.30}]
via1 [mirror 1.57] [expr {$y_vsst + 0.30}]

# S1 gates of the left pair: local interconnect under S2
foreach gx [list $gx_sw $gx_inv] bottom {1.32 0.74} {
    rect li [expr {$gx - 0.165}] [expr {$y_n + $bottom}] [expr {$gx + 0.165}] [expr {$y_s1 + 0.30}]
    mcon $gx [expr {$y_s1 + 0.15}]
}

# the left pads' own metal1 is an island: grown to the minimum area
foreach gx [list $gx_sw $gx_inv] bottom {1.29 0.71} {
    rect m1 [expr {$gx - 0.145}] [expr {$y_n + $bottom}] [expr {$gx + 0.145}] [expr {$y_n + $bottom + 0.33}]
}

# S2 gates of the right pair: straight up on metal1
foreach gx [list [mirror $gx_sw] [mirror $gx_inv]] bottom {1.29 0.71} {
    rect m1 [expr {$gx - 0.145}] [expr {$y_n + $bottom}] [expr {$gx + 0.145}] [expr {$y_s2 + 0.10}]
}

# ---- COL from the top edge -------------------------------------------------------------
# The pixel's column line comes down at x = 12.30 .. 12.68.
set y_colj [expr {$y_top - 0.60}]
rect m2 12.30 $y_colj 12.68 $y_top
rect m2 [expr {$axis - 0.15}] $y_colj 12.68 [expr {$y_colj + 0.30}]
rect m2 [expr {$axis - 0.15}] [expr {$y_p + 2.96}] [expr {$axis + 0.15}] [expr {$y_colj + 0.30}]
via1 $axis [expr {$y_p + 3.18}]

# ---- hold capacitor top plates ----------------------------------------------------------
set index 0
foreach kind $stack {
    set y [expr {$y_cap + $index * $unit_h}]
    switch $kind {
        A {rect m4 [lindex $h1_x 0] [expr {$y + 5.0}] 2.60 [expr {$y + 10.0}]}
        B {rect m4 [mirror 2.60] [expr {$y + 5.0}] [lindex $h2_x 1] [expr {$y + 10.0}]}
        D {rect m4 3.00 [expr {$y + 0.06}] 9.84 [expr {$y + 2.20}]}
    }

    # Each track is shielded on VSS from the other capacitor's plates: without
    # the shields H1 and H2 coupled by 3.1 fF, and H1 moved by 0.6 % of the
    # step that H2 takes from one row to the next.
    if {$kind != "A"} {
        rect m4 [lindex $shield_x 0] [expr {$y + 0.02}] [lindex $shield_x 1] [expr {$y + $unit_h + 0.02}]
        rect m4 [lindex $shield_x 0] [expr {$y + 0.02}] 1.90 [expr {$y + 0.50}]
    }
    if {$kind != "B"} {
        rect m4 [mirror [lindex $shield_x 1]] [expr {$y + 0.02}] [mirror [lindex $shield_x 0]] [expr {$y + $unit_h + 0.02}]
        rect m4 [mirror 1.90] [expr {$y + 0.02}] [mirror [lindex $shield_x 0]] [expr {$y + 0.50}]
    }
    incr index
}
twin m4 [lindex $h1_x 0] [expr {$y_sf + 24.80}] [lindex $h1_x 1] [expr {$y_h - 0.40}]

# ---- followers -------------------------------------------------------------------
# left follower stripes: source 1.835, drain 3.125, source 4.415
set y_g [expr {$y_sf + 25.945}]
twin m1 [lindex $h1_x 0] $y_g 4.25 [expr {$y_g + 0.23}]
foreach x [list $h1_c $h2_c] {
    rect m1 [expr {$x - 0.225}] [expr {$y_g - 0.15}] [expr {$x + 0.225}] [expr {$y_g + 0.40}]
    via1 $x [expr {$y_g + 0.12}]
    rect m2 [expr {$x - 0.24}] [expr {$y_g - 0.90}] [expr {$x + 0.24}] [expr {$y_g + 0.40}]
    via2 $x [expr {$y_g - 0.60}]
    rect m3 [expr {$x - 0.26}] [expr {$y_g - 1.70}] [expr {$x + 0.26}] [expr {$y_g - 0.40}]
    via3 $x [expr {$y_g - 1.30}]
}

# body ties: source stripes to the guard ring
foreach y {5.0 13.0 21.0} {
    twin li 1.18 [expr {$y_sf + $y}] 1.92 [expr {$y_sf + $y + 0.40}]
    twin li 4.33 [expr {$y_sf + $y}] 5.07 [expr {$y_sf + $y + 0.40}]
}

# both source stripes joined on metal2, not through the ring
foreach y {1.50 13.00} {
    foreach x {1.835 4.415} {
        via1 $x [expr {$y_sf + $y}]
        via1 [mirror $x] [expr {$y_sf + $y}]
    }
    twin m2 1.615 [expr {$y_sf + $y - 0.22}] 4.635 [expr {$y_sf + $y + 0.22}]
}

# drains straight down to VSS
twin m1 3.01 [expr {$y_vssb + 0.30}] 3.24 [expr {$y_sf + 0.80}]

# OUT down to the load drain and on to the bottom edge
twin m2 4.195 [expr {$y_vbp + 0.45}] 4.635 [expr {$y_sf + 1.50}]
twin m2 3.295 [expr {$y_vbp + 0.45}] 4.635 [expr {$y_vbp + 0.75}]
twin m2 3.295 0 3.735 [expr {$y_vbp + 0.75}]
twin m1 3.295 [expr {$y_load + 0.50}] 3.735 [expr {$y_load + 0.94}]
via1 3.515 [expr {$y_load + 0.72}]
via1 [mirror 3.515] [expr {$y_load + 0.72}]

# ---- edge guards -----------------------------------------------------------------
# From the lower VSS rail to the upper one, dropped to both rails on the edge.
# The guard is repeated on metal2 and metal3, and on metal1 beside the
# follower gates, because the hold nodes leave their tracks on those layers at
# the track ends, level with the neighbour's.
foreach x [list 0 $P] {
    set half [expr {$guard_w / 2.0}]
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - $half}] [expr {$y_vssb + 0.04}] [expr {$x + $half}] [expr {$y_vsst + 0.56}]
    }
    rect m1 [expr {$x - $half}] [expr {$y_g - 1.00}] [expr {$x + $half}] [expr {$y_g + 1.00}]
    via1 $x [expr {$y_g + 0.12}]
    foreach y [list [expr {$y_vssb + 0.30}] [expr {$y_vsst + 0.30}]] {
        via3 $x $y
        via2 $x $y
        via1 $x $y
    }
}

# ---- loads ---------------------------------------------------------------------------
# left load stripes: source 1.225, drain 3.515, source 5.805
twin m1 1.39 [expr {$y_load + 32.60}] 3.35 [expr {$y_vbp + 0.20}]
twin m1 3.68 [expr {$y_load + 32.60}] 5.64 [expr {$y_vbp + 0.20}]
twin m1 1.11 [expr {$y_vddb + 0.30}] 1.34 [expr {$y_load + 0.50}]
twin m1 5.69 [expr {$y_vddb + 0.30}] 5.92 [expr {$y_load + 0.50}]

# n-well tap between the loads, to VDD on the axis
# The bottom tap row alone leaves the top of the 32 um fingers out of the
# latch-up distance (LU.3, 15 um).
rect nsubdiff [expr {$axis - 0.135}] [expr {$y_load + 0.30}] [expr {$axis + 0.135}] [expr {$y_load + 32.30}]
rect li [expr {$axis - 0.085}] [expr {$y_load + 0.30}] [expr {$axis + 0.085}] [expr {$y_load + 32.30}]
rect m1 [expr {$axis - 0.165}] [expr {$y_load + 0.30}] [expr {$axis + 0.165}] [expr {$y_load + 32.30}]
for {set y [expr {$y_load + 0.60}]} {$y < $y_load + 32.1} {set y [expr {$y + 0.50}]} {
    square nsubdiffcont $axis $y 0.17
    square mcon $axis $y 0.17
}
foreach y {8.0 18.0 28.0} {
    via1 $axis [expr {$y_load + $y}]
}

# =============================================================================
# Labels
# =============================================================================
port_label COL  m2 12.30 [expr {$y_top - 0.30}] 12.68 $y_top 1
port_label S1   m1 0.40 $y_s1 0.80 [expr {$y_s1 + 0.30}] 2
port_label S2   m1 0.40 $y_s2 0.80 [expr {$y_s2 + 0.30}] 3
port_label OUT1 m2 3.295 0 3.735 0.30 4
port_label OUT2 m2 [mirror 3.735] 0 [mirror 3.295] 0.30 5
port_label VBP  m1 0.40 $y_vbp 0.80 [expr {$y_vbp + 0.40}] 6
port_label PD   m1 0.40 $y_pd 0.80 [expr {$y_pd + 0.30}] 7
port_label VDD  m1 0.40 $y_vddb 0.80 [expr {$y_vddb + 0.60}] 8
port_label VSS  m1 0.40 $y_vssb 0.80 [expr {$y_vssb + 0.60}] 9
net_label  H1   m4 [lindex $h1_x 0] [expr {$y_cap + 40.0}] [lindex $h1_x 1] [expr {$y_cap + 41.0}]
net_label  H2   m4 [lindex $h2_x 0] [expr {$y_cap + 40.0}] [lindex $h2_x 1] [expr {$y_cap + 41.0}]

# ---- output ----------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/sh.gds
quit -noprompt
