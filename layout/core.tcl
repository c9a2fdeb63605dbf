set DIODE_UNITS 38     ;# xb5, the DAC reference diode, in units of w=5 l=20

set DAC_COLUMNS 9      ;# active columns; rows follow from the unit count
set MIRROR_COLUMNS 7

file mkdir build/layout
cd build/layout

# HELPERS
# Coordinates are in microns; Magic's internal grid is 5 nm.

proc grid {x} {expr {int(round($x * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Contact with its pads, centred on (x, y). Metal3 and metal4 pads are 0.5 um
# square so that a lone via meets their minimum area.
array set CUT {
    mcon  {locali metal1 0.17 0.09 0.12}
    via1  {metal1 metal2 0.26 0.03 0.03}
    via2  {metal2 metal3 0.28 0.05 0.11}
    via3  {metal3 metal4 0.32 0.09 0.09}
}
proc cut {type x y} {
    global CUT
    lassign $CUT($type) lower upper size lowpad uppad
    set h [expr {$size / 2.0}]
    rect $lower [expr {$x-$h-$lowpad}] [expr {$y-$h-$lowpad}] [expr {$x+$h+$lowpad}] [expr {$y+$h+$lowpad}]
    rect $upper [expr {$x-$h-$uppad}] [expr {$y-$h-$uppad}] [expr {$x+$h+$uppad}] [expr {$y+$h+$uppad}]
    rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Stack of vias from one metal to another at (x, y)
proc stack {from to x y} {
    set order {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        cut [lindex $vias $i] $x $y
    }
}

# Wires: a horizontal or vertical strip of the given width between two points
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# Substrate tap strip, centred on y, strapped in metal1
proc ptap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect psubdiffcont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect locali [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect metal1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# Well tap strip inside an n-well
proc ntap {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect nsubdiffcont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect locali [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect metal1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# Kit device cell, generated once for each parameter set
proc device {type args} {
    global DEVICES
    set key [list $type {*}$args]
    if {![info exists DEVICES($key)]} {
        set DEVICES($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $DEVICES($key)
}

proc place {cell name x y {orient {}}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orient eq {}} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# Geometry of a kit MOSFET drawn with its gate contacts on top only (topc 1 botc 0).
# Diffusion runs from y = -w/2-0.155 to w/2-0.155; contact strips are 0.23 wide.
proc mos_box {w l nf} {
    set length [expr {$nf*$l + ($nf+1)*0.29}]
    dict create bottom [expr {-$w/2.0-0.155}] top [expr {$w/2.0-0.155}] \
        gate_low [expr {$w/2.0+0.005}] gate_high [expr {$w/2.0+0.235}] \
        length $length
}
# x of source/drain strip j (0 ... nf) and of gate i (0 ... nf-1)
proc mos_strip {l nf j} {
    set length [expr {$nf*$l + ($nf+1)*0.29}]
    expr {-$length/2.0 + 0.145 + $j*($l+0.29)}
}
proc mos_gate {l nf i} {
    set length [expr {$nf*$l + ($nf+1)*0.29}]
    expr {-$length/2.0 + 0.29 + $l/2.0 + $i*($l+0.29)}
}

# COMMON-CENTROID PLACEMENT
# Fills an odd-by-odd grid of cells pitch_x by pitch_y: the centre cell gets
# centre_label and every other cell is paired with its mirror through the
# centre, so a linear gradient cancels in every group. groups is a list of
# {first_label second_label count}. The pairs are taken in order of distance
# from the centre and each group's pairs are spread evenly along that order,
# so every group also samples all radii alike and a bowl-shaped gradient
# moves the groups together.
proc centroid_grid {cols rows pitch_x pitch_y centre_label groups} {
    set half [expr {($cols*$rows - 1) / 2}]
    set order {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$r*$cols + $c >= $half} continue
            set dx [expr {($c - $cols/2) * $pitch_x}]
            set dy [expr {($r - $rows/2) * $pitch_y}]
            lappend order [list [expr {$dx*$dx + $dy*$dy}] [expr {atan2($dy, $dx)}] $c $r]
        }
    }
    set scan {}
    foreach cell [lsort -real -index 0 [lsort -real -index 1 $order]] {
        lappend scan [lrange $cell 2 3]
    }
    set used 0
    foreach group $groups {incr used [lindex $group 2]}
    if {$used > $half} {error "centroid_grid: $used pairs do not fit in $half"}
    lappend groups [list dummy dummy [expr {$half - $used}]]

    set items {}
    set order 0
    foreach group $groups {
        lassign $group first second count
        for {set k 0} {$k < $count} {incr k} {
            lappend items [list [expr {($k+0.5)/$count}] $order $first $second]
        }
        incr order
    }
    set items [lsort -real -index 0 [lsort -integer -index 1 $items]]

    set cells [dict create]
    dict set cells [expr {$cols/2}],[expr {$rows/2}] $centre_label
    foreach place $scan item $items {
        lassign $place c r
        dict set cells $c,$r [lindex $item 2]
        dict set cells [expr {$cols-1-$c}],[expr {$rows-1-$r}] [lindex $item 3]
    }
    return $cells
}

# UNIT ARRAY
# Single-finger units of one size in rows, with a ring of dummy units. Every
# row has a substrate tap strip below it and a gate strap in metal1 above it.
# Diode units tie their drain to the gate strap; other units reach their net
# on a metal2 track over the row, and the tracks of one net meet on a metal3
# line at the right. The gate net and vss leave on metal2 lines at the left.
# Returns the x of each right-hand line and the left-hand lines.
proc unit_array {prefix x0 y0 w l cols rows cells nets diode} {
    set cell [device nfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0]
    set g [mos_box $w $l 1]
    set bottom [dict get $g bottom]
    set top [dict get $g top]
    set pitch_x [expr {$l + 1.0}]
    set pitch_y [expr {$w + 1.4}]
    set source [mos_strip $l 1 0]
    set drain [mos_strip $l 1 1]
    set ncols [expr {$cols + 2}]
    set nrows [expr {$rows + 2}]
    set left [expr {$x0 - $pitch_x/2.0}]
    set right [expr {$x0 + ($ncols-0.5)*$pitch_x}]
    set gate_line [expr {$left - 1.0}]
    set vss_line [expr {$left - 2.0}]
    set tap_y [expr {$bottom - 0.55}]
    set gate_y [expr {$w/2.0 + 0.165}]
    set rail [dict create]
    foreach net [dict values $nets] {
        if {![dict exists $rail $net]} {
            dict set rail $net [expr {$right + 0.6 + 0.9*[dict size $rail]}]
        }
    }
    set low [dict create]
    set high [dict create]

    for {set r 0} {$r < $nrows} {incr r} {
        set yc [expr {$y0 + $r*$pitch_y}]
        ptap [expr {$vss_line - 0.3}] $right [expr {$yc + $tap_y}]
        cut via1 $vss_line [expr {$yc + $tap_y}]
        set pieces {}
        set piece {}
        set row_nets [dict create]

        for {set c 0} {$c < $ncols} {incr c} {
            set xc [expr {$x0 + $c*$pitch_x}]
            set inner [expr {$r > 0 && $r < $nrows-1 && $c > 0 && $c < $ncols-1}]
            set label [expr {$inner ? [dict get $cells [expr {$c-1}],[expr {$r-1}]] : "dummy"}]
            place $cell ${prefix}_${c}_$r $xc $yc
            # source to the tap strip
            rect metal1 [expr {$xc+$source-0.115}] [expr {$yc+$tap_y}] [expr {$xc+$source+0.115}] [expr {$yc+$bottom}]
            # dummy: drain and gate to the tap strip as well
            if {$label eq "dummy"} {
                rect metal1 [expr {$xc+$drain-0.115}] [expr {$yc+$tap_y}] [expr {$xc+$drain+0.115}] [expr {$yc+$w/2.0+0.235}]
                rect metal1 [expr {$xc+$l/2.0-0.1}] [expr {$yc+$w/2.0+0.005}] [expr {$xc+$drain}] [expr {$yc+$w/2.0+0.235}]
                if {$piece ne {}} {lappend pieces $piece; set piece {}}
                continue
            }
            if {$piece eq {}} {set piece [list $xc $xc]} else {lset piece 1 $xc}
            if {$label eq $diode} {
                rect metal1 [expr {$xc+$drain-0.115}] [expr {$yc+$top}] [expr {$xc+$drain+0.115}] [expr {$yc+$w/2.0+0.235}]
                continue
            }
            set net [dict get $nets $label]
            set k [lsearch [dict values $nets] $net]
            set track [expr {$yc + $bottom + 0.43 + 0.5*$k}]
            cut via1 [expr {$xc+$drain}] $track
            if {![dict exists $row_nets $net]} {dict set row_nets $net [list $xc $track]}
        }
        if {$piece ne {}} {lappend pieces $piece}

        # gate straps, broken at inner dummies, and a metal2 track over them to the gate line
        foreach run $pieces {
            lassign $run first last
            rect metal1 [expr {$first-$l/2.0+0.02}] [expr {$yc+$w/2.0+0.005}] \
                [expr {$last+$drain+0.115}] [expr {$yc+$w/2.0+0.235}]
            cut via1 [expr {$first - $l/2.0 + 0.5}] [expr {$yc+$gate_y}]
            hwire metal2 $gate_line [expr {$first - $l/2.0 + 0.5}] [expr {$yc+$gate_y}] 0.32
        }
        # drain tracks to their lines
        dict for {net start} $row_nets {
            lassign $start xc track
            set x [dict get $rail $net]
            hwire metal2 [expr {$xc+$drain}] $x $track 0.26
            cut via2 $x $track
            if {![dict exists $low $net]} {dict set low $net $track}
            dict set high $net $track
        }
    }

    set y_low [expr {$y0 + $tap_y}]
    set y_high [expr {$y0 + ($nrows-1)*$pitch_y + $gate_y}]
    vwire metal2 $gate_line [expr {$y0 + $pitch_y + $gate_y}] [expr {$y0 + ($nrows-2)*$pitch_y + $gate_y}] 0.4
    set vss_high [expr {$y0 + ($nrows-1)*$pitch_y + $tap_y}]
    vwire metal2 $vss_line $y_low $vss_high 0.4
    dict for {net x} $rail {
        if {[dict exists $low $net]} {
            vwire metal3 $x [dict get $low $net] [dict get $high $net] 0.5
        }
    }
    dict create rail $rail gate_line $gate_line vss_line $vss_line vss_high $vss_high \
        left $left right $right y_low $y_low y_high $y_high \
        gate_low [expr {$y0 + $pitch_y + $gate_y}] gate_high [expr {$y0 + ($nrows-2)*$pitch_y + $gate_y}] \
        low $low high $high
}

# G1 QUAD
# Each side of the pair is eight two-finger units, placed ABBA along rows and
# columns inside a ring of dummy units. Tracks over each row carry the tail and
# both drains, and two tracks above each row carry the gates.
proc g1_quad {x0 y0} {
    set w 20
    set l 3.2
    set cell [device nfet_01v8_lvt w $w l $l nf 2 guard 0 topc 1 botc 0]
    set g [mos_box $w $l 2]
    set bottom [dict get $g bottom]
    set pitch_x 8.0
    set pitch_y 22.5
    set strips [list [mos_strip $l 2 0] [mos_strip $l 2 1] [mos_strip $l 2 2]]
    set gate_low [expr {$w/2.0+0.005}]
    set gate_high [expr {$w/2.0+0.235}]
    set tap_y [expr {$bottom - 0.55}]
    set left [expr {$x0 - $pitch_x/2.0}]
    set right [expr {$x0 + 5.5*$pitch_x}]
    set vss_line [expr {$left - 1.0}]
    set nets {tail g1n g1p int1p int1n}
    set track [dict create tail -3.0 g1n 0.0 g1p 3.0 int1p [expr {$w/2.0+0.55}] int1n [expr {$w/2.0+1.2}]]
    set rail [dict create]
    set k 0
    foreach net $nets {dict set rail $net [expr {$right + 0.6 + 0.9*$k}]; incr k}
    set pattern {{A B B A} {B A A B} {B A A B} {A B B A}}

    for {set r 0} {$r < 6} {incr r} {
        set yc [expr {$y0 + $r*$pitch_y}]
        ptap [expr {$vss_line - 0.3}] $right [expr {$yc + $tap_y}]
        cut via1 $vss_line [expr {$yc + $tap_y}]
        for {set c 0} {$c < 6} {incr c} {
            set xc [expr {$x0 + $c*$pitch_x}]
            place $cell g1_${c}_$r $xc $yc
            set x0s [expr {$xc + [lindex $strips 0]}]
            set x1s [expr {$xc + [lindex $strips 1]}]
            set x2s [expr {$xc + [lindex $strips 2]}]
            if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
                foreach x [list $x0s $x2s] {
                    rect metal1 [expr {$x-0.115}] [expr {$yc+$tap_y}] [expr {$x+0.115}] [expr {$yc+$gate_high}]
                }
                rect metal1 [expr {$x1s-0.115}] [expr {$yc+$tap_y}] [expr {$x1s+0.115}] [expr {$yc+$bottom}]
                rect metal1 [expr {$x0s-0.115}] [expr {$yc+$gate_low}] [expr {$x2s+0.115}] [expr {$yc+$gate_high}]
                continue
            }
            set side [lindex $pattern [expr {$r-1}] [expr {$c-1}]]
            set drain [expr {$side eq "A" ? "g1n" : "g1p"}]
            set gate [expr {$side eq "A" ? "int1p" : "int1n"}]
            cut via1 $x0s [expr {$yc + [dict get $track tail]}]
            cut via1 $x2s [expr {$yc + [dict get $track tail]}]
            cut via1 $x1s [expr {$yc + [dict get $track $drain]}]
            set gy [expr {$yc + [dict get $track $gate]}]
            rect metal1 [expr {$xc+[mos_gate $l 2 0]-1.58}] [expr {$yc+$gate_low}] [expr {$xc+[mos_gate $l 2 1]+1.58}] [expr {$yc+$gate_high}]
            rect metal1 [expr {$xc-0.6}] [expr {$yc+$gate_low}] [expr {$xc+0.6}] [expr {$gy+0.16}]
            cut via1 $xc $gy
        }
        if {$r == 0 || $r == 5} continue
        set first [expr {$x0 + $pitch_x}]
        foreach net {tail g1n g1p} {
            set y [expr {$yc + [dict get $track $net]}]
            hwire metal2 [expr {$first + [lindex $strips 0]}] [dict get $rail $net] $y 0.3
            cut via2 [dict get $rail $net] $y
        }
        foreach net {int1p int1n} {
            set y [expr {$yc + [dict get $track $net]}]
            hwire metal2 $first [dict get $rail $net] $y 0.3
            cut via2 [dict get $rail $net] $y
        }
    }
    # top tap strip over the upper dummy row
    set ytop [expr {$y0 + 6*$pitch_y + $tap_y}]
    ptap [expr {$vss_line - 0.3}] $right $ytop
    cut via1 $vss_line $ytop
    vwire metal2 $vss_line [expr {$y0 + $tap_y}] $ytop 0.4
    dict create rail $rail vss_line $vss_line \
        low [expr {$y0 + $pitch_y - 3.0}] high [expr {$y0 + 4*$pitch_y + $w/2.0 + 1.2}] \
        y_low [expr {$y0 + $tap_y}] y_high $ytop
}

# RESISTOR ARRAY
# One kit array of nseg segments side by side, the outer two being dummies tied
# to the guard ring. links joins segment ends on metal2 lines above (top) or
# below (bottom) the ring; a link of one segment, or one marked out, leaves on
# a metal3 line at the right.
proc resistor_array {prefix xc yc l nseg top_links bottom_links} {
    set cell [device res_high_po_1p41 w 1.41 l $l nx $nseg guard 1]
    place $cell $prefix $xc $yc
    set half [expr {$nseg * 0.945}]
    set ring [expr {$half + 0.325}]
    set contact [expr {$l/2.0 + 1.0}]
    set right [expr {$xc + $half + 1.2}]
    set pins [dict create]
    set k 0
    foreach {side links} [list 1 $top_links -1 $bottom_links] {
        set level 0
        foreach link $links {
            lassign $link net segments exit
            set y [expr {$yc + $side*($l/2.0 + 3.3 + 0.7*$level)}]
            set xs {}
            foreach seg $segments {
                set x [expr {$xc + ($seg - ($nseg-1)/2.0)*1.89}]
                lappend xs $x
                vwire metal1 $x [expr {$yc + $side*$contact}] $y 0.4
                cut via1 $x $y
            }
            if {[llength $segments] == 1 || $exit eq "out"} {
                set pin [expr {$right + 0.9*$k}]
                hwire metal2 [tcl::mathfunc::min {*}$xs] $pin $y 0.3
                cut via2 $pin $y
                dict set pins $net [list $pin $y]
                incr k
            } else {
                hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
            }
            incr level
        }
    }
    # dummies and the ring to vss
    foreach side {1 -1} {
        set y [expr {$yc + $side*$contact}]
        foreach sx {-1 1} {
            set xr [expr {$xc + $sx*$ring}]
            cut mcon $xr $y
            hwire metal1 $xr [expr {$xc + $sx*($half-0.945)}] $y 0.4
        }
    }
    set xv [expr {$xc - $ring - 1.0}]
    hwire metal1 [expr {$xc - $ring}] $xv [expr {$yc - $contact}] 0.4
    stack metal1 metal3 $xv [expr {$yc - $contact}]
    dict set pins vss [list $xv [expr {$yc - $contact}]]
    return $pins
}

# INVERTER
# nfet at (x, y), pfet above it in its own n-well; the input leaves on metal2
# at the left, the output rises on metal3 at the right.
proc inverter {name x y} {
    set pcell [device pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set ncell [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set yp [expr {$y + 1.45}]
    set yt [expr {$y + 2.6}]
    place $ncell ${name}_n $x $y
    place $pcell ${name}_p $x $yp
    rect nwell [expr {$x - 2.2}] [expr {$y + 0.5}] [expr {$x + 1.2}] [expr {$yt + 0.43}]
    ntap [expr {$x - 2.0}] [expr {$x + 0.9}] $yt
    # sources
    rect metal1 [expr {$x-0.335}] [expr {$y-0.915}] [expr {$x-0.105}] [expr {$y-0.365}]
    rect metal1 [expr {$x-0.335}] [expr {$yp+0.6}] [expr {$x-0.105}] $yt
    # gate
    rect metal1 [expr {$x-0.145}] [expr {$y+0.215}] [expr {$x+0.145}] [expr {$yp-0.445}]
    rect metal1 [expr {$x-0.91}] [expr {$y+0.44}] [expr {$x+0.145}] [expr {$y+0.76}]
    cut via1 [expr {$x-0.75}] [expr {$y+0.6}]
    # output
    cut via1 [expr {$x+0.22}] [expr {$y-0.155}]
    cut via1 [expr {$x+0.22}] [expr {$yp+0.18}]
    vwire metal2 [expr {$x+0.22}] [expr {$y-0.155}] [expr {$yp+0.18}] 0.32
    cut via2 [expr {$x+0.22}] [expr {$yp+0.18}]
    dict create output [expr {$yp+0.18}] tap $yt
}

# STEERING SWITCH ROW
# Two switches share the source bar: the left one is driven by the input and
# the right one by the inverted input. Drains go to metal2 tracks that end on
# the block's metal3 lines at x_rail.
proc switch_row {name x y weight input output left_drain right_drain rails} {
    if {$weight >= 4} {
        set wf 4
        set nf [expr {$weight / 4}]
    } else {
        set wf $weight
        set nf 1
    }
    set l 0.5
    set cell [device nfet_01v8 w $wf l $l nf $nf guard 0 topc 1 botc 0]
    set length [expr {$nf*$l + ($nf+1)*0.29}]
    set bottom -2.155
    set oy [expr {$y + $wf/2.0 - 2.0}]
    set inverter_x [expr {$x - 3.5}]

    ptap [expr {$inverter_x - 2.9}] [expr {$x + 2*$length + 2.5}] [expr {$y + $bottom - 1.2}]
    rect metal1 [expr {$x-0.3}] [expr {$y+$bottom-0.7}] [expr {$x + 2*$length + 1.3}] [expr {$y+$bottom-0.3}]
    set inv [inverter ${name}_inv $inverter_x [expr {$y - 2.44}]]

    set levels [list [expr {$y + 2.17}] [expr {$y + 2.77}]]
    set tracks [list [expr {$y - 2.0}] [expr {$y - 1.5}]]
    set gates [list $input $output]
    set drains [list $left_drain $right_drain]
    foreach side {0 1} {
        set xc [expr {$x + $length/2.0 + $side*($length + 1.0)}]
        place $cell ${name}_$side $xc $oy
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$xc + [mos_strip $l $nf $j]}]
            if {$j % 2 == 0} {
                rect metal1 [expr {$xs-0.115}] [expr {$y+$bottom-0.5}] [expr {$xs+0.115}] [expr {$y+$bottom}]
            } else {
                cut via1 $xs [lindex $tracks $side]
            }
        }
        set g0 [expr {$xc + [mos_gate $l $nf 0] - 0.23}]
        set g1 [expr {$xc + [mos_gate $l $nf [expr {$nf-1}]] + 0.23}]
        rect metal1 $g0 [expr {$oy+$wf/2.0+0.005}] $g1 [expr {$oy+$wf/2.0+0.235}]
        set level [lindex $levels $side]
        rect metal1 $g0 [expr {$oy+$wf/2.0+0.005}] [expr {$g0+0.32}] [expr {$level+0.16}]
        cut via1 [expr {$g0+0.16}] $level
        set rail [dict get $rails [lindex $drains $side]]
        hwire metal2 [expr {$xc + [mos_strip $l $nf 1]}] $rail [lindex $tracks $side] 0.26
        cut via2 $rail [lindex $tracks $side]
    }
    # input down to the inverter, output up from it
    set x_in [expr {$inverter_x - 0.75}]
    hwire metal2 $x_in [expr {$x + [mos_gate $l $nf 0] - 0.07 + $length/2.0}] [lindex $levels 0] 0.32
    vwire metal2 $x_in [expr {$y - 2.44 + 0.6}] [lindex $levels 0] 0.26
    set x_out [expr {$inverter_x + 0.22}]
    vwire metal3 $x_out [dict get $inv output] [lindex $levels 1] 0.5
    cut via2 $x_out [lindex $levels 1]
    hwire metal2 $x_out [expr {$x + 1.5*$length + 1.0 + [mos_gate $l $nf 0] - 0.07}] [lindex $levels 1] 0.32
    # supply stacks at the left: vdd from the inverter's tap, vss from the row's tap
    stack metal1 metal3 [expr {$inverter_x - 1.7}] [dict get $inv tap]
    stack metal1 metal3 [expr {$inverter_x - 2.6}] [expr {$y + $bottom - 1.2}]
    dict create source [list [expr {$x - 0.1}] [expr {$y+$bottom-0.5}]] \
        input [list $x_in [lindex $levels 0]] \
        vdd [expr {$inverter_x - 1.7}] vss [expr {$inverter_x - 2.6}] vdd_y [dict get $inv tap]
}

# LABELS
proc pin {name layer x y} {
    box values [grid [expr {$x-0.1}]] [grid [expr {$y-0.1}]] [grid [expr {$x+0.1}]] [grid [expr {$y+0.1}]]
    label $name c $layer
    port make
}

# GLOBAL ROUTING
# Each shared net has one metal4 trunk between the DAC and the top row; pins
# reach it on metal3.
set TRUNKS [dict create vss 229.0 vdd 230.0 int1p 231.0 int1n 232.0 g1p 233.0 g1n 234.0 tail 235.0 dacg 236.0 dref 237.0]
array set SPAN {}
proc drop {net x y} {
    global TRUNKS SPAN
    set yt [dict get $TRUNKS $net]
    vwire metal3 $x $y $yt 0.5
    cut via3 $x $yt
    lappend SPAN($net) $x
}
proc trunks {} {
    global TRUNKS SPAN
    foreach net [array names SPAN] {
        set xs $SPAN($net)
        hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $TRUNKS $net] 0.6
    }
}

# TOP CELL
cellname create core
load core
snap internal

# TRIM DAC ARRAY
# bit k has 2^k units; bit 0 sits at the centre and every other bit in mirrored pairs.
set dac_units [expr {255 + 1 + $DIODE_UNITS}]
set dac_rows [expr {($dac_units + 1 + $DAC_COLUMNS - 1) / $DAC_COLUMNS}]
if {$dac_rows % 2 == 0} {incr dac_rows}
set groups {}
for {set bit 7} {$bit >= 1} {incr bit -1} {
    lappend groups [list b$bit b$bit [expr {1 << ($bit-1)}]]
}
lappend groups [list diode diode [expr {$DIODE_UNITS / 2}]]
lappend groups [list test [expr {$DIODE_UNITS % 2 ? "diode" : "dummy"}] 1]
set dac_cells [centroid_grid $DAC_COLUMNS $dac_rows 21.0 6.4 b0 $groups]
set dac_nets [dict create b7 s7 b6 s6 b5 s5 b4 s4 b3 s3 b2 s2 b1 s1 b0 s0 test st]
set dac [unit_array dac 12.0 6.0 5 20 $DAC_COLUMNS $dac_rows $dac_cells $dac_nets diode]

# STEERING SWITCHES AND INVERTERS
set switch_x 262.0
set switch_rails [dict create g1n 318.0 g1p 318.9 vdd 319.8]
set rows {}
for {set bit 7} {$bit >= 0} {incr bit -1} {
    lappend rows [list sw$bit [expr {1 << $bit}] trim$bit trimb$bit g1n g1p s$bit]
}
lappend rows [list swt 1 test testb g1p vdd st]
set y 12.0
set switch_low {}
foreach row $rows {
    lassign $row name weight input output left_drain right_drain source
    set s [switch_row $name $switch_x $y $weight $input $output $left_drain $right_drain $switch_rails]
    # source bar to the DAC line of the same net on metal4
    lassign [dict get $s source] xs ys
    stack metal1 metal4 $xs $ys
    set xr [dict get $dac rail $source]
    hwire metal4 $xr $xs $ys 0.4
    cut via3 $xr $ys
    vwire metal3 $xr $ys [dict get $dac high $source] 0.5
    lassign [dict get $s input] xi yi
    pin $input metal2 $xi $yi
    if {$switch_low eq {}} {set switch_low [expr {$y - 4.0}]}
    set y_last $y
    set y [expr {$y + 7.0}]
}
set switch_vdd [dict get $s vdd]
set switch_vss [dict get $s vss]
vwire metal3 $switch_vdd [expr {$switch_low + 1.5}] [dict get $s vdd_y] 0.5
vwire metal3 $switch_vss $switch_low [expr {$y_last - 3.355}] 0.5
dict for {net x} $switch_rails {vwire metal3 $x [expr {$switch_low + 1.0}] [expr {$y_last - 1.5}] 0.5}

# TAIL AND DAC REFERENCE MIRROR
# xb2 at the centre, xb0's ten diode units and xb1's hundred in mirrored pairs
set mirror_rows 17
set mirror_cells [centroid_grid $MIRROR_COLUMNS $mirror_rows 9.0 3.4 xb2 {{xb1 xb1 50} {xb0 xb0 5}}]
set mirror [unit_array mirror 265.0 90.0 2 8 $MIRROR_COLUMNS $mirror_rows $mirror_cells [dict create xb1 tail xb2 dref] xb0]

# PMOS MIRROR: xb3 diode and xb4 into the DAC diodes
set pcell [device pfet_01v8 w 2 l 8 nf 1 guard 0 topc 1 botc 0]
set px 275.0
set py 160.0
rect nwell [expr {$px - 6.0}] [expr {$py - 3.2}] [expr {$px + 16.0}] [expr {$py + 2.6}]
ntap [expr {$px - 5.5}] [expr {$px + 15.5}] [expr {$py - 2.3}]
place $pcell xb3 $px $py
place $pcell xb4 [expr {$px + 10.0}] $py
foreach xc [list $px [expr {$px + 10.0}]] {
    rect metal1 [expr {$xc-4.26}] [expr {$py-2.3}] [expr {$xc-4.03}] [expr {$py-1.155}]
}
rect metal1 [expr {$px-3.98}] [expr {$py+1.005}] [expr {$px+13.98}] [expr {$py+1.235}]
rect metal1 [expr {$px+4.03}] [expr {$py+0.8}] [expr {$px+4.26}] [expr {$py+1.235}]
cut via1 [expr {$px+4.4}] [expr {$py+1.3}]
cut via1 [expr {$px+14.145}] [expr {$py-0.155}]
stack metal1 metal3 [expr {$px-5.0}] [expr {$py-2.3}]

# TOP ROW: R1, G1, RL
set r1 [resistor_array r1 22.0 306.0 107.3 10 \
    {{r1p1 {1 4}} {r1n1 {2 3}} {r1n3 {6 7}} {r1p3 {5 8}}} \
    {{r1p {1}} {r1n {2}} {r1n2 {3 6}} {r1p2 {4 5}} {int1n {7}} {int1p {8}}}]
set g1 [g1_quad 56.0 256.0]
set rl [resistor_array rl 130.0 312.0 120.3 8 \
    {{g1pl1 {1 4}} {g1nl1 {2 3}} {g1p {5}} {g1n {6}}} \
    {{vdd {1 2} out} {g1nl2 {3 6}} {g1pl2 {4 5}}}]

# ROUTES TO THE TRUNKS
foreach net {int1p int1n} {
    lassign [dict get $r1 $net] x y
    drop $net $x $y
    set x [dict get $g1 rail $net]
    drop $net $x [dict get $g1 high]
}
foreach net {g1p g1n tail} {
    drop $net [dict get $g1 rail $net] [dict get $g1 high]
}
lassign [dict get $r1 vss] x y
drop vss $x $y
lassign [dict get $rl vss] x y
drop vss $x $y
foreach net {g1p g1n} {
    lassign [dict get $rl $net] x y
    drop $net $x $y
    drop $net [dict get $switch_rails $net] [expr {$switch_low + 1.0}]
}
drop vdd [dict get $switch_rails vdd] [expr {$switch_low + 1.0}]
drop vdd $switch_vdd [expr {$switch_low + 1.5}]
drop vss $switch_vss $switch_low

lassign [dict get $rl vdd] x y
drop vdd $x $y

# G1 tap strips and the arrays' left-hand lines
stack metal2 metal3 [dict get $g1 vss_line] [dict get $g1 y_low]
drop vss [dict get $g1 vss_line] [dict get $g1 y_low]
stack metal2 metal3 [dict get $dac vss_line] [dict get $dac vss_high]
drop vss [dict get $dac vss_line] [dict get $dac vss_high]
stack metal2 metal3 [dict get $dac gate_line] [dict get $dac gate_high]
drop dacg [dict get $dac gate_line] [dict get $dac gate_high]
stack metal2 metal3 [dict get $mirror vss_line] [dict get $mirror vss_high]
drop vss [dict get $mirror vss_line] [dict get $mirror vss_high]
pin ig1 metal2 [dict get $mirror gate_line] [dict get $mirror gate_low]

# mirror outputs, pmos mirror
foreach net {tail dref} {
    set x [dict get $mirror rail $net]
    drop $net $x [dict get $mirror high $net]
}
hwire metal2 [expr {$px+4.4}] [expr {$px+7.0}] [expr {$py+1.3}] 0.32
stack metal2 metal3 [expr {$px+7.0}] [expr {$py+1.3}]
drop dref [expr {$px+7.0}] [expr {$py+1.3}]
vwire metal2 [expr {$px+14.145}] [expr {$py-0.155}] [expr {$py+3.0}] 0.32
stack metal2 metal3 [expr {$px+14.145}] [expr {$py+3.0}]
drop dacg [expr {$px+14.145}] [expr {$py+3.0}]
drop vdd [expr {$px-5.0}] [expr {$py-2.3}]

trunks

# PORTS
foreach net {int1p int1n g1p g1n vdd vss} {
    pin $net metal4 [lindex $SPAN($net) 0] [dict get $TRUNKS $net]
}
foreach net {r1p r1n} {
    lassign [dict get $r1 $net] x y
    pin $net metal3 $x $y
}

# OUTPUT
select top cell
save core
writeall force
gds write core.gds
quit -noprompt
