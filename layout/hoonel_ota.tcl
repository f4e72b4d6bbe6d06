# ==============================================================================
# hoonel_ota.tcl    unit recycling folded cascode OTA
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in cells/hoonel_ota.spice and cells/hoonel_nstack.spice
# ------------------------------------------------------------------------------

set pair_w     5.0     ;# M1a M1b M2a M2b
set pair_l    10.0
set stack_w    0.45    ;# every device of a hoonel_nstack
set stack_l    0.13
set stack_n   24
set ncas_w     0.3     ;# M5a-d and M6a-d, lengths from drain to source
set ncas_l    {0.13 0.13 0.13 0.13}
set tail_w     0.5     ;# Mt
set tail_l    40.0
set pmir_w     0.5     ;# M7 M8
set pmir_l    20.0
set pcas_w     0.5     ;# M9 M10
set pcas_l     4.0
set replica_w 16.0     ;# Mj, in replica_n equal fingers
set replica_l  0.13
set replica_n  2

# Mirror stacks bottom to top: a = M3b, A = M3a, b = M4b, B = M4a.
# The order is its own mirror image with M3 and M4 exchanged, so both ends
# carry one output unit of each mirror.
set stack_order {b a a A B b b a}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Diffusion strip, left to right, with a device row of items:
# c = contact column, g = gate, s = space between series gates.
# l holds one gate length for every gate, or one length a gate in order.
# Returns the contact columns' centres and the gates' left and right edges.
proc strip {kind x y w l items} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set last [expr {[llength $items] - 1}]
    set cursor $x
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $last} {incr k} {
        switch [lindex $items $k] {
            c {
                set cursor [expr {$cursor + ($k == 0 ? 0.07 : 0.11)}]
                lappend contacts [expr {$cursor + 0.08}]
                set cursor [expr {$cursor + 0.16 + ($k == $last ? 0.07 : 0.11)}]
            }
            g {
                set length [lindex $l [expr {[llength $l] == 1 ? 0 : [llength $gates]}]]
                lappend gates [list $cursor [expr {$cursor + $length}]]
                set cursor [expr {$cursor + $length}]
            }
            s {
                set cursor [expr {$cursor + 0.18}]
            }
        }
    }
    rect $diff $x $y $cursor [expr {$y + $w}]
    foreach gate $gates {
        rect poly [lindex $gate 0] [expr {$y - 0.18}] [lindex $gate 1] [expr {$y + $w + 0.18}]
    }
    foreach xc $contacts {
        rect $cont [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect m1    [expr {$xc - 0.08}] [expr {$y + 0.02}] [expr {$xc + 0.08}] [expr {$y + $w - 0.02}]
    }
    return [list $contacts $gates $cursor]
}

# Poly contact centred on (x, y) with its poly and Metal1 pads
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc via {name lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $name  [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal1 to Metal3 at one point
proc stack {x y} {
    via via1 m1 m2 $x $y
    via via2 m2 m3 $x $y
}

proc hline {layer x1 x2 y {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Tap ring of diffusion, contact strip and Metal1, outer corners given
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
                           $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 \
                           [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.4}] [expr {$y1 + 0.22}] [expr {$x2 - 0.4}] [expr {$y1 + 0.38}] \
                           [expr {$x1 + 0.4}] [expr {$y2 - 0.38}] [expr {$x2 - 0.4}] [expr {$y2 - 0.22}] \
                           [expr {$x1 + 0.22}] [expr {$y1 + 0.8}] [expr {$x1 + 0.38}] [expr {$y2 - 0.8}] \
                           [expr {$x2 - 0.38}] [expr {$y1 + 0.8}] [expr {$x2 - 0.22}] [expr {$y2 - 0.8}]] {
        rect $cont $a $b $c $d
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

load hoonel_ota -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Mirror stacks
# ------------------------------------------------------------------------------

# Left-hand Metal2 buses of the mirror nodes
array set bus {ny -1.6 nx -2.6 nb -3.6 na -4.6}
array set drain {a ny A na b nx B nb}
array set gate  {a na A na b nb B nb}

proc series {n} {
    set items c
    for {set k 1} {$k < $n} {incr k} {lappend items g s}
    return [concat $items g c]
}
set stack_items [series $stack_n]
set stack_pitch [expr {$stack_w + 1.4}]

set r 0
foreach unit $stack_order {
    set y  [expr {$r * $stack_pitch}]
    set yc [expr {$y + $stack_w / 2.0}]
    set yg [expr {$y + $stack_w + 0.45}]
    lassign [strip n 0 $y $stack_w $stack_l $stack_items] contacts gates stack_end

    # gate comb over the strip, contacted left of the drain
    set gx2 [lindex $gates end 1]
    foreach g $gates {
        rect poly [lindex $g 0] [expr {$y + $stack_w}] [lindex $g 1] [expr {$yg + 0.15}]
    }
    rect poly -0.9 [expr {$yg - 0.15}] $gx2 [expr {$yg + 0.15}]
    polycontact -0.75 $yg

    set xd [lindex $contacts 0]
    hline m1 $bus($drain($unit)) $xd $yc
    via via1 m1 m2 $bus($drain($unit)) $yc
    hline m1 $bus($gate($unit)) -0.75 $yg
    via via1 m1 m2 $bus($gate($unit)) $yg
    incr r
}
set stack_top [expr {$r * $stack_pitch}]
set source_x  [expr {$stack_end - 0.15}]
vline m1 $source_x -1.7 [expr {$stack_top - 1.0}] 0.3

# ------------------------------------------------------------------------------
# NMOS cascodes M5 and M6 on one gate comb
# ------------------------------------------------------------------------------

# sources (nx, ny) on the left, drains (nd, out) on the right
set cascode_l [lreverse $ncas_l]
set cx    [expr {$stack_end + 2.0}]
set y5    2.0
set y6    [expr {$y5 + $ncas_w + 1.2}]
lassign [strip n $cx $y5 $ncas_w $cascode_l [series [llength $ncas_l]]] c5 g5 cascode_end
lassign [strip n $cx $y6 $ncas_w $cascode_l [series [llength $ncas_l]]] c6 g6
foreach g $g5 {
    rect poly [lindex $g 0] [expr {$y5 - 0.9}] [lindex $g 1] [expr {$y6 + 0.18}]
}
rect poly [lindex $g5 0 0] [expr {$y5 - 0.9}] [lindex $g5 end 1] [expr {$y5 - 0.6}]
set vcn_x [expr {[lindex $g5 0 0] + 0.15}]
set vcn_y [expr {$y5 - 0.75}]
polycontact $vcn_x $vcn_y
via via1 m1 m2 $vcn_x $vcn_y
vline m2 $vcn_x $vcn_y -3.4 0.4

# sources to the nx and ny buses on Metal3
set y5c [expr {$y5 + $ncas_w / 2.0}]
set y6c [expr {$y6 + $ncas_w / 2.0}]
stack [lindex $c5 0] $y5c
hline m3 $bus(nx) [lindex $c5 0] $y5c
via via2 m2 m3 $bus(nx) $y5c
stack [lindex $c6 0] $y6c
hline m3 $bus(ny) [lindex $c6 0] $y6c
via via2 m2 m3 $bus(ny) $y6c

# drains out to the nd and out tracks
set nd_x  [expr {$cascode_end + 1.0}]
set out_x [expr {$cascode_end + 2.0}]
hline m1 [lindex $c5 1] $nd_x $y5c
via via1 m1 m2 $nd_x $y5c
hline m1 [lindex $c6 1] $out_x $y6c
via via1 m1 m2 $out_x $y6c

# ------------------------------------------------------------------------------
# Substrate ring on vss
# ------------------------------------------------------------------------------

set nx1 -5.8
set ny1 -2.4
set nx2 [expr {$out_x + 1.2}]
set ny2 [expr {$stack_top + 0.6}]
ring psd psc $nx1 $ny1 $nx2 $ny2
vline m1 $source_x -1.7 [expr {$ny1 + 0.3}] 0.3

# ------------------------------------------------------------------------------
# Input pair, common centroid in an n-well on cs
# ------------------------------------------------------------------------------

# M1a and M2a in the lower row, M2b and M1b in the upper row, cs between halves
set qy0   [expr {$ny2 + 2.5}]
set row1  [expr {$qy0 + 3.0}]
set row2  [expr {$row1 + $pair_w + 2.0}]
lassign [strip p 0 $row1 $pair_w $pair_l {c g c g c}] q1 p1 pair_end
lassign [strip p 0 $row2 $pair_w $pair_l {c g c g c}] q2 p2
set qx2 [expr {$pair_end + 1.5}]
set qy2 [expr {$row2 + $pair_w + 3.0}]
rect nwell -1.5 $qy0 $qx2 $qy2
ring nsd nsc -1.2 [expr {$qy0 + 0.3}] [expr {$qx2 - 0.3}] [expr {$qy2 - 0.3}]

# ------------------------------------------------------------------------------
# Junction replica Mj in its own n-well on vdd
# ------------------------------------------------------------------------------

# The well sits at NW.b1 (1.8 um) from the cs well, and the fingers are centred
# on the pair, so its junctions run at the pair's temperature.
set jx0      [expr {$qx2 + 1.8}]
set finger_w [expr {$replica_w / $replica_n}]
set jy       [expr {($qy0 + $qy2 - $finger_w) / 2.0}]
set items c
for {set k 0} {$k < $replica_n} {incr k} {lappend items g c}
lassign [strip p [expr {$jx0 + 1.5}] $jy $finger_w $replica_l $items] cj gj endj
set jx2 [expr {$endj + 1.5}]
set jy0 [expr {$jy - 1.5}]
set jy2 [expr {$jy + $finger_w + 1.9}]
rect nwell $jx0 $jy0 $jx2 $jy2
ring nsd nsc [expr {$jx0 + 0.3}] [expr {$jy0 + 0.3}] [expr {$jx2 - 0.3}] [expr {$jy2 - 0.3}]

# gates, sources and drains all on cs
set jg [expr {$jy + $finger_w + 0.45}]
foreach g $gj {
    rect poly [lindex $g 0] [expr {$jy + $finger_w}] [lindex $g 1] [expr {$jg + 0.15}]
}
rect poly [lindex $gj 0 0] [expr {$jg - 0.15}] [lindex $gj end 1] [expr {$jg + 0.15}]
polycontact [lindex $cj 1] $jg
hline m1 [lindex $cj 0] [lindex $cj end] $jg
foreach xc $cj {
    vline m1 $xc [expr {$jy + $finger_w / 2.0}] $jg 0.16
}

# cs over the tie ring on Metal2, to the cs well ring
set jc [expr {$jy + $finger_w / 2.0}]
via via1 m1 m2 [lindex $cj 0] $jc
hline m2 [expr {$qx2 - 0.6}] [lindex $cj 0] $jc
via via1 m1 m2 [expr {$qx2 - 0.6}] $jc

set inp_x [expr {max($nx2, $jx2) + 1.5}]
set inn_x [expr {$inp_x + 1.0}]

# gate extensions and contacts, with two levels so the Metal3 lines can pass
set low1  [expr {$row1 - 1.15}]
set high1 [expr {$row1 - 0.45}]
set low2  [expr {$row2 + $pair_w + 1.15}]
set high2 [expr {$row2 + $pair_w + 0.45}]
foreach {gates base level net} [list $p1 $row1 [list $low1 $high1] {inp inn} \
                                     $p2 $row2 [list $low2 $high2] {inn inp}] {
    foreach g $gates y $level name $net end {left right} {
        lassign $g gx1 gx2
        if {$base == $row1} {
            rect poly $gx1 [expr {$row1 - 1.45}] $gx2 $row1
        } else {
            rect poly $gx1 [expr {$row2 + $pair_w}] $gx2 [expr {$row2 + $pair_w + 1.45}]
        }
        set x [expr {$end eq "left" ? $gx1 + 0.3 : $gx2 - 0.3}]
        polycontact $x $y
        stack $x $y
        set track [expr {$name eq "inp" ? $inp_x : $inn_x}]
        hline m3 $x $track $y
        via via2 m2 m3 $track $y
    }
}
# the two levels swap between rows, so each gate line clears the other pad
vline m2 $inp_x [expr {$low1 - 0.5}] [expr {$low2 + 0.5}] 0.4
vline m2 $inn_x [expr {$low1 - 0.5}] [expr {$low2 + 0.5}] 0.4

# drains to the mirror buses on Metal3; the right-hand drains jog into the
# gap between the rows to pass the left-hand ones
set mid1 [expr {$row1 + $pair_w / 2.0}]
set mid2 [expr {$row2 + $pair_w / 2.0}]
set gap1 [expr {$row1 + $pair_w + 0.6}]
set gap2 [expr {$row1 + $pair_w + 1.4}]
foreach {xc y run net} [list [lindex $q1 0] $mid1 $mid1 na \
                             [lindex $q1 2] $mid1 $gap1 nb \
                             [lindex $q2 0] $mid2 $mid2 ny \
                             [lindex $q2 2] $mid2 $gap2 nx] {
    stack $xc $y
    vline m3 $xc $y $run
    hline m3 $bus($net) $xc $run
    via via2 m2 m3 $bus($net) $run
}
foreach net {ny nx nb na} {
    vline m2 $bus($net) -1.0 [expr {$row2 + $pair_w}] 0.4
}

# common source to the well ring
set cs_x [lindex $q1 1]
vline m1 $cs_x [expr {$qy0 + 0.6}] [expr {$qy2 - 0.6}] 0.16

# ------------------------------------------------------------------------------
# PMOS cascode mirror and tail in an n-well on vdd
# ------------------------------------------------------------------------------

set py0  [expr {$qy2 + 2.0}]
set ym   [expr {$py0 + 2.4}]
lassign [strip p 0 $ym $pcas_w $pcas_l {c g c}] c9 g9 end9
set x7 [expr {$end9 + 1.0}]
lassign [strip p $x7 $ym $pmir_w $pmir_l {c g c g c}] c7 g7 end7
set x10 [expr {$end7 + 1.0}]
lassign [strip p $x10 $ym $pcas_w $pcas_l {c g c}] c10 g10 end10

set ymc [expr {$ym + min($pcas_w, $pmir_w) / 2.0}]
hline m1 [lindex $c9 1] [lindex $c7 0] $ymc 0.2
hline m1 [lindex $c7 2] [lindex $c10 0] $ymc 0.2

# M7 and M8 gates joined over the strip and contacted on the nd track
set bar [expr {$ym + $pmir_w + 0.5}]
foreach g $g7 {
    rect poly [lindex $g 0] [expr {$ym + $pmir_w}] [lindex $g 1] [expr {$bar + 0.15}]
}
rect poly [lindex $g7 0 0] [expr {$bar - 0.15}] [lindex $g7 1 1] [expr {$bar + 0.15}]
set nd_bar_x [expr {max($nd_x, [lindex $g7 0 0] + 0.3)}]
polycontact $nd_bar_x $bar
via via1 m1 m2 $nd_bar_x $bar

# M9 and M10 gates on vcp below the strip
set vcp_y [expr {$ym - 0.6}]
foreach g [list [lindex $g9 0] [lindex $g10 0]] x [list [expr {[lindex $g9 0 0] + 0.3}] [expr {[lindex $g10 0 1] - 0.3}]] {
    rect poly [lindex $g 0] [expr {$ym - 0.9}] [lindex $g 1] $ym
    polycontact $x $vcp_y
    stack $x $vcp_y
}
set xt  [expr {max([lindex $q1 1] + 3.0, $out_x + 1.0)}]
set px2 [expr {max($end10, $xt + $tail_l + 0.68) + 1.5}]
hline m3 [expr {[lindex $g9 0 0] + 0.3}] $px2 $vcp_y

# nd and out tracks up from the cascodes
vline m2 $nd_x $y5c $bar 0.4
vline m2 $out_x $y6c $ymc 0.4
stack [lindex $c9 0] $ymc
hline m3 [lindex $c9 0] $nd_x $ymc
via via2 m2 m3 $nd_x $ymc
stack [lindex $c10 1] $ymc
hline m3 $out_x [lindex $c10 1] $ymc
via via2 m2 m3 $out_x $ymc

# tail above the mirror, drain to cs through the well rings
set yt  [expr {$bar + 1.6}]
lassign [strip p $xt $yt $tail_w $tail_l {c g c}] ct gt endt
set vbp_y [expr {$yt + $tail_w + 0.6}]
rect poly [lindex $gt 0 0] [expr {$yt + $tail_w}] [lindex $gt 0 1] [expr {$vbp_y + 0.15}]
set vbp_x [expr {[lindex $gt 0 0] + 0.3}]
polycontact $vbp_x $vbp_y
stack $vbp_x $vbp_y
hline m3 $vbp_x $px2 $vbp_y

set cs_top [expr {$qy2 - 0.6}]
set tail_cs_x [lindex $ct 0]
via via1 m1 m2 $tail_cs_x [expr {$yt + $tail_w / 2.0}]
vline m2 $tail_cs_x [expr {$yt + $tail_w / 2.0}] $cs_top 0.4
via via1 m1 m2 $tail_cs_x $cs_top

# vdd well and its ring, sources tied up to the ring
set py2 [expr {$vbp_y + 1.6}]
rect nwell -1.5 $py0 $px2 $py2
ring nsd nsc -1.2 [expr {$py0 + 0.3}] [expr {$px2 - 0.3}] [expr {$py2 - 0.3}]
vline m1 [lindex $c7 1] $ym [expr {$py2 - 0.6}] 0.16
vline m1 [lindex $ct 1] $yt [expr {$py2 - 0.6}] 0.16

# replica well up to the vdd ring
vline m1 [expr {$jx2 - 0.6}] [expr {$jy2 - 0.6}] [expr {$py0 + 0.6}]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

pin inp  m2 [expr {$inp_x - 0.2}] [expr {$low1 - 0.5}] [expr {$inp_x + 0.2}] [expr {$low1 + 0.5}]
pin inn  m2 [expr {$inn_x - 0.2}] [expr {$low1 - 0.5}] [expr {$inn_x + 0.2}] [expr {$low1 + 0.5}]
pin out  m2 [expr {$out_x - 0.2}] [expr {$ny2 + 0.5}] [expr {$out_x + 0.2}] [expr {$ny2 + 1.5}]
pin vbp  m3 [expr {$px2 - 1.0}] [expr {$vbp_y - 0.18}] $px2 [expr {$vbp_y + 0.18}]
pin vcp  m3 [expr {$px2 - 1.0}] [expr {$vcp_y - 0.18}] $px2 [expr {$vcp_y + 0.18}]
pin vcn  m2 [expr {$vcn_x - 0.2}] -3.6 [expr {$vcn_x + 0.2}] -2.8
pin vdd  m1 -1.08 [expr {$py2 - 0.78}] 1.0 [expr {$py2 - 0.42}]
pin vss  m1 [expr {$nx1 + 0.12}] [expr {$ny1 + 0.12}] [expr {$nx1 + 2.0}] [expr {$ny1 + 0.48}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write hoonel_ota
quit -noprompt
