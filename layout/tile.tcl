# =============================================================================
# tile.tcl: sixteen pixels over sixteen S/H cells, side by side
# =============================================================================
# Each column is one pixel placed on top of one S/H, so that the pixel's
# column line lands on the S/H's COL entry. The cells are read from their
# built GDS and placed one pitch apart; nothing is drawn here but the port
# labels, each on a copy of the metal it marks.

units internal
snap internal

set P       12.84
set columns 16

# Both cells hold the same kit transistor (sky130_fd_pr__nfet_01v8_QZED9V,
# one generator call with the same parameters), so Magic warns that it was
# read twice.
gds readonly true
gds read build/layout/sh.gds
gds read build/layout/pixel.gds

# ---- cell data (internal units) ----------------------------------------------------
# port name, layer and label rectangle of every port of a cell
proc cell_ports {cell} {
    load $cell
    box values 0 0 0 0
    set result {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        findlabel $name
        set rect [box values]
        select area label
        lappend result $name [list [lindex [setlabel layer] 0] $rect]
        select clear
    }
    return $result
}

set sh_ports    [cell_ports sh]
set pixel_ports [cell_ports pixel]

load sh
select top cell
set sh_height [lindex [select bbox] 3]
select clear

# ---- placement -----------------------------------------------------------------------
load tile
box values 0 0 ${P}um 0
set pitch [lindex [box values] 2]

for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$k * $pitch}]
    box values 0 0 0 0
    getcell sh child 0 0 parent $x 0
    identify sh_$k
    box values 0 0 0 0
    getcell pixel child 0 0 parent $x $sh_height
    identify pixel_$k
}
select clear

# ---- port labels -----------------------------------------------------------------------
# A name labelled twice keeps the index of its first label.
set indices {}

proc port_label {name ports port dx dy} {
    global indices
    lassign [dict get $ports $port] layer rect
    lassign $rect x1 y1 x2 y2
    box values [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    paint $layer
    label $name c $layer
    if {![dict exists $indices $name]} {
        dict set indices $name [expr {[dict size $indices] + 1}]
    }
    port make [dict get $indices $name]
}

# lines shared by the row
foreach port {S1 S2 VBP PD VDD VSS} {
    port_label $port $sh_ports $port 0 0
}
foreach port {TX RST_B SEL} {
    port_label $port $pixel_ports $port 0 $sh_height
}

# The pixels' VDD lines run along the column and are joined above the array,
# so each one is labelled here. The pixel row's VSS line is labelled as well.
for {set k 0} {$k < $columns} {incr k} {
    port_label VDD $pixel_ports VDD [expr {$k * $pitch}] $sh_height
}
port_label VSS $pixel_ports VSS 0 $sh_height

# lines of each column
foreach port {COL PDN OUT1 OUT2} {
    for {set k 0} {$k < $columns} {incr k} {
        if {$port == "PDN"} {
            port_label ${port}_$k $pixel_ports $port [expr {$k * $pitch}] $sh_height
        } else {
            port_label ${port}_$k $sh_ports $port [expr {$k * $pitch}] 0
        }
    }
}

# ---- output ----------------------------------------------------------------------------
# Magic's hierarchical output would patch the implants at the joints in the
# top cell and hide the gaps of a cell that does not abut cleanly, so it is
# turned off: the GDS holds the cells as built and the labels.
cif *hier write disable
select top cell
file mkdir build/layout
gds write build/layout/tile.gds
quit -noprompt
