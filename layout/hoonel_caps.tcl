# ==============================================================================
# hoonel_caps.tcl    C1, C2 and Cff cap_cmim array
# ==============================================================================

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------

set unit      74.0     ;# cap_cmim side, as in the schematic
set pitch     80.0
set rows      6
set columns   {C1 C2 C2 C1 C1 C2 C2 C1}
set dummy     10.0     ;# width of the dummy MIM strips
set frame     20.0     ;# outer edge of the vss frame from the array
set strap     20.0     ;# TopMetal2 and Metal4 strap width
set cff       {29.0 35.5}
set cff_x     680.0
set bus_n1    510.0
set bus_vin   -45.0
set bus_n2    -75.0
set bus_width 20.0

set gap       [expr {$pitch - $unit}]
set width     [expr {[llength $columns] * $pitch}]
set height    [expr {$rows * $pitch}]
set edge      [expr {$gap / 2.0}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# MIM plate with its Vmim field and TopMetal1 cover; Metal5 is drawn by the caller
proc plate {x1 y1 x2 y2} {
    rect mimcap $x1 $y1 $x2 $y2
    rect m6     [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mimcc  [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

load hoonel_caps -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Common-centroid array
# ------------------------------------------------------------------------------

# Columns ABBAABBA put both centroids on the array centre. Each column is one
# capacitor, so its Metal5 bottom plate and TopMetal1 top plate run unbroken.
for {set i 0} {$i < [llength $columns]} {incr i} {
    set name [lindex $columns $i]
    set x1   [expr {$i * $pitch + $edge}]
    set x2   [expr {$x1 + $unit}]
    set xc   [expr {($x1 + $x2) / 2.0}]
    set top  [expr {$height - $edge + 0.6}]
    if {$name eq "C1"} {set top [expr {$height + $edge - 0.6}]}

    rect m5 [expr {$x1 - 0.6}] [expr {$edge - 0.6}] [expr {$x2 + 0.6}] $top
    rect m6 [expr {$x1 + 0.2}] [expr {$edge + 0.2}] [expr {$x2 - 0.2}] [expr {$height - $edge - 0.2}]
    for {set j 0} {$j < $rows} {incr j} {
        set y1 [expr {$j * $pitch + $edge}]
        plate $x1 $y1 $x2 [expr {$y1 + $unit}]
    }

    # C1 leaves north (n1 on TopMetal2, vss into the frame) and C2 south
    # (n2 on TopMetal2, vin on Metal4 under the frame)
    set xs1 [expr {$xc - $strap / 2.0}]
    set xs2 [expr {$xc + $strap / 2.0}]
    if {$name eq "C1"} {
        set yv [expr {($rows - 1) * $pitch}]
        rect via6 [expr {$xs1 + 1}] [expr {$yv - 1.5}] [expr {$xs2 - 1}] [expr {$yv + 1.5}]
        rect m7   $xs1 [expr {$yv - 3}] $xs2 [expr {$bus_n1 + $bus_width}]
    } else {
        set yv $pitch
        rect via6 [expr {$xs1 + 1}] [expr {$yv - 1.5}] [expr {$xs2 - 1}] [expr {$yv + 1.5}]
        rect m7   $xs1 $bus_n2 $xs2 [expr {$yv + 3}]
        rect m4   $xs1 $bus_vin $xs2 [expr {$yv + 2}]
        rect via4 [expr {$xs1 + 1}] [expr {$yv - 1.5}] [expr {$xs2 - 1}] [expr {$yv + 1.5}]
        rect via4 [expr {$xs1 + 1}] [expr {$bus_vin + 1}] [expr {$xs2 - 1}] [expr {$bus_vin + $bus_width - 1}]
    }
}

# ------------------------------------------------------------------------------
# Dummy ring on vss
# ------------------------------------------------------------------------------

# Metal5 frame under the dummies, TopMetal1 frame over them, TopVia1 between
set fx1 [expr {-$frame}]
set fy1 [expr {-$frame}]
set fx2 [expr {$width + $frame}]
set fy2 [expr {$height + $frame}]
rect m5 $fx1 $fy1 $fx2 [expr {-$edge + 0.6}]
rect m5 $fx1 [expr {$height + $edge - 0.6}] $fx2 $fy2
rect m5 $fx1 $fy1 [expr {-$edge + 0.6}] $fy2
rect m5 [expr {$width + $edge - 0.6}] $fy1 $fx2 $fy2

set tx1 [expr {$fx1 + 1}]
set ty1 [expr {$fy1 + 1}]
set tx2 [expr {$fx2 - 1}]
set ty2 [expr {$fy2 - 1}]
rect m6 $tx1 $ty1 $tx2 [expr {-$edge - 0.2}]
rect m6 $tx1 [expr {$height + $edge + 0.2}] $tx2 $ty2
rect m6 $tx1 $ty1 [expr {-$edge - 0.2}] $ty2
rect m6 [expr {$width + $edge + 0.2}] $ty1 $tx2 $ty2

set lo [expr {-$edge - $dummy}]
set hi [expr {-$edge}]
for {set i 0} {$i < [llength $columns]} {incr i} {
    set x1 [expr {$i * $pitch + $edge}]
    plate $x1 $lo [expr {$x1 + $unit}] $hi
    plate $x1 [expr {$height - $hi}] [expr {$x1 + $unit}] [expr {$height - $lo}]
}
for {set j 0} {$j < $rows} {incr j} {
    set y1 [expr {$j * $pitch + $edge}]
    plate $lo $y1 $hi [expr {$y1 + $unit}]
    plate [expr {$width - $hi}] $y1 [expr {$width - $lo}] [expr {$y1 + $unit}]
}
foreach {x y} [list $lo $lo $lo [expr {$height - $hi}] [expr {$width - $hi}] $lo \
                   [expr {$width - $hi}] [expr {$height - $hi}]] {
    plate $x $y [expr {$x + $dummy}] [expr {$y + $dummy}]
}

# TopVia1 rows along the outer edge tie the dummy top plates to the frame
set v1 [expr {$fx1 + 2}]
set v2 [expr {$fx1 + 5}]
rect via5 $v1 $v1 [expr {$fx2 - 2}] $v2
rect via5 $v1 [expr {$fy2 - 5}] [expr {$fx2 - 2}] [expr {$fy2 - 2}]
rect via5 $v1 [expr {$v2 + 2}] $v2 [expr {$fy2 - 7}]
rect via5 [expr {$fx2 - 5}] [expr {$v2 + 2}] [expr {$fx2 - 2}] [expr {$fy2 - 7}]

# ------------------------------------------------------------------------------
# Cff beside the array
# ------------------------------------------------------------------------------

set cw  [lindex $cff 0]
set cl  [lindex $cff 1]
set cy1 [expr {$height / 2.0 - $cl / 2.0}]
set cx2 [expr {$cff_x + $cw}]
set cy2 [expr {$cy1 + $cl}]
set cxc [expr {$cff_x + $cw / 2.0}]
rect m5 [expr {$cff_x - 0.6}] [expr {$cy1 - 0.6}] [expr {$cx2 + 0.6}] [expr {$cy2 + 0.6}]
rect m5 [expr {$cxc - 4}] $bus_vin [expr {$cxc + 4}] $cy1
rect m6 [expr {$cff_x + 0.2}] [expr {$cy1 + 0.2}] [expr {$cx2 - 0.2}] [expr {$cy2 + 12}]
plate $cff_x $cy1 $cx2 $cy2
rect via6 [expr {$cff_x + 2}] [expr {$cy2 + 5}] [expr {$cx2 - 2}] [expr {$cy2 + 10}]
rect m7 [expr {$cff_x}] [expr {$cy2 + 3}] $cx2 [expr {$bus_n1 + $bus_width}]

# ------------------------------------------------------------------------------
# Buses and pins
# ------------------------------------------------------------------------------

rect m7 0 $bus_n1 $cx2 [expr {$bus_n1 + $bus_width}]
rect m5 0 $bus_vin $cx2 [expr {$bus_vin + $bus_width}]
rect m7 0 [expr {$bus_n2 - $bus_width}] [expr {$width}] $bus_n2

pin n1  m7 0 $bus_n1 $bus_width [expr {$bus_n1 + $bus_width}]
pin n2  m7 0 [expr {$bus_n2 - $bus_width}] $bus_width $bus_n2
pin vin m5 0 $bus_vin $bus_width [expr {$bus_vin + $bus_width}]
pin vss m5 $fx1 $fy1 [expr {$fx1 + 10}] [expr {$fy1 + 10}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write hoonel_caps
quit -noprompt
