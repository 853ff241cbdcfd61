# ---------------------------------------------------------------------------
# pa_core.tcl   drawn switch pair, cascodes and bank
# ---------------------------------------------------------------------------
# Run by make layout in Magic with the kit's rc file, from build/layout.

drc off
set layout_dir [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------------------
# Drawing helpers, microns
# ---------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
}

# Places a generated device with the lower-left corner of its bounding box
# at x y, and returns the device's own origin there.
proc place_device {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    move to $x $y
    select clear
    return [list [expr {$x - [lindex $bounds 0]}] [expr {$y - [lindex $bounds 1]}]]
}

# Via stack from layer index low to high over one area
proc via_stack {low high x1 y1 x2 y2} {
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5}
    for {set level $low} {$level < $high} {incr level} {
        paint_box [dict get $cuts $level] $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------------------
# One half
# ---------------------------------------------------------------------------
# The drain side faces +x, where the bank sits. Buses run on Metal3:
# vss at the left edge, mid between switch and cascode, drain at the right.
# Alternate Metal2 straps cross each device and tap its source or its drain
# stripes, so no Metal1 stripe carries current along more than a strap pitch.

set finger(lv)    0.51
set finger(hv)    0.83
set stripe_x0     0.38
set stripe_width  0.26
set stripe_low    0.66
set strap_height  1.0
set strap_pitch   1.6
set ring_top      27.4
# bounding-box pitch of the stacked cascode devices, guard rings abutting
set cascode_pitch 26.1

# Lower edges of a device's straps, from the bottom
proc strap_rows {origin width} {
    global stripe_low strap_height strap_pitch
    set oy [lindex $origin 1]
    set count [expr {int(($width - 2 * $stripe_low - $strap_height) / $strap_pitch) + 1}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [expr {$oy + $stripe_low + 0.3 + $index * $strap_pitch}]
    }
    return $rows
}

proc straps {origin pitch fingers width first_bus_x second_bus_x} {
    # even stripes to the bus on the left, odd ones to the bus on the right
    global stripe_x0 stripe_width strap_height
    set ox [lindex $origin 0]
    set last_x [expr {$ox + $stripe_x0 + $pitch * $fingers + $stripe_width}]
    set index 0
    foreach y1 [strap_rows $origin $width] {
        set y2 [expr {$y1 + $strap_height}]
        set side [expr {$index % 2}]
        incr index
        if {$side == 0} {
            paint_box m2 [lindex $first_bus_x 0] $y1 $last_x $y2
            via_stack 2 3 [lindex $first_bus_x 0] $y1 [lindex $first_bus_x 1] $y2
        } else {
            set x1 [expr {$ox + $stripe_x0 + $pitch}]
            paint_box m2 $x1 $y1 [lindex $second_bus_x 1] $y2
            via_stack 2 3 [lindex $second_bus_x 0] $y1 [lindex $second_bus_x 1] $y2
        }
        for {set k $side} {$k <= $fingers} {incr k 2} {
            set x [expr {$ox + $stripe_x0 + $pitch * $k}]
            paint_box via1 $x $y1 [expr {$x + $stripe_width}] $y2
        }
    }
}

proc ring_taps {origin width ring_x} {
    # a Metal1 widening of the guard ring's left side under every even strap
    global strap_height
    foreach {y1 odd} [strap_rows $origin $width] {
        set y2 [expr {$y1 + $strap_height}]
        paint_box m1 [expr {$ring_x - 0.2}] [expr {$y1 - 0.1}] [expr {$ring_x + 0.16}] [expr {$y2 + 0.1}]
        paint_box via1 [expr {$ring_x - 0.16}] $y1 [expr {$ring_x + 0.14}] $y2
    }
}

proc draw_half {} {
    global finger ring_top cascode_pitch
    load pa_half
    select top cell
    erase *

    # switch, 16 fingers of 24 um
    set switch [place_device sg13_lv_nmos xmsw 4.0 3.04 w 24 l 0.13 nf 16 \
        viasrc 0 viadrn 0 viagate 100 conn_gates 1 guard 1]
    # cascode, two devices of 16 fingers of 24 um stacked in one isolated
    # p-well, each with its own gate bars: the kit's model puts its gate
    # resistance on each instance, 20 ohm for the pair against 46 ohm for
    # one 16-finger device of 48 um (doc/layout.rst)
    set cascode_low [place_device sg13_hv_nmos xmcas1 18.5 3.04 w 24 l 0.45 nf 16 \
        viasrc 0 viadrn 0 viagate 100 conn_gates 1 guard 1]
    set cascode_high [place_device sg13_hv_nmos xmcas2 18.5 [expr {3.04 + $cascode_pitch}] w 24 l 0.45 nf 16 \
        viasrc 0 viadrn 0 viagate 100 conn_gates 1 guard 1]
    lassign $switch sx sy
    lassign $cascode_low cx cy
    set cy_high [lindex $cascode_high 1]

    set vss_bus   [list 1.0 3.0]
    set mid_bus   [list 14.6 16.6]
    set drain_bus [list [expr {$cx + 15.2}] [expr {$cx + 17.2}]]
    set top_y     [expr {$cy_high + 30.0}]
    paint_box m3 [lindex $vss_bus 0] 0 [lindex $vss_bus 1] $top_y
    paint_box m3 [lindex $mid_bus 0] 0 [lindex $mid_bus 1] $top_y
    paint_box m3 [lindex $drain_bus 0] 0 [lindex $drain_bus 1] $top_y

    straps $switch $finger(lv) 16 24 $vss_bus $mid_bus
    straps $cascode_low $finger(hv) 16 24 $mid_bus $drain_bus
    straps $cascode_high $finger(hv) 16 24 $mid_bus $drain_bus

    # switch gate, both gate bars to one Metal2 spine on the left
    set gate_low  [expr {$sy + 0.225}]
    set gate_high [expr {$sy + 24.955}]
    paint_box m2 -1.5 $gate_low [expr {$sx + 8.67}] [expr {$gate_low + 0.29}]
    paint_box m2 -1.5 [expr {$gate_high - 0.29}] [expr {$sx + 8.67}] $gate_high
    paint_box m2 -1.5 $gate_low -0.5 $gate_high

    # cascode gate: the upper device's top bar up to the edge, and the
    # facing bars between the devices up a Metal3 spine to the same strap
    set bias_y [expr {$cy_high + 24.665}]
    paint_box m2 [expr {$cx + 6.0}] $bias_y [expr {$cx + 8.0}] $top_y
    set joint_low  [expr {$cy + 24.665}]
    set joint_high [expr {$cy_high + 0.515}]
    paint_box m2 [expr {$cx + 6.0}] $joint_low [expr {$cx + 8.0}] $joint_high
    paint_box m3 [expr {$cx + 6.0}] $joint_low [expr {$cx + 8.0}] $top_y
    via_stack 2 3 [expr {$cx + 6.0}] $joint_low [expr {$cx + 8.0}] $joint_high
    via_stack 2 3 [expr {$cx + 6.0}] [expr {$top_y - 2.0}] [expr {$cx + 8.0}] $top_y

    # body ties: each source strap also taps its device's guard ring
    ring_taps $switch 24 [expr {$sx - 0.08}]
    ring_taps $cascode_low 24 [expr {$cx - 0.08}]
    ring_taps $cascode_high 24 [expr {$cx - 0.08}]

    # drain up to TopMetal1
    via_stack 3 5 [lindex $drain_bus 0] 0 [lindex $drain_bus 1] $top_y
    paint_box via5 [lindex $drain_bus 0] 0.5 [lindex $drain_bus 1] [expr {$top_y - 0.5}]
    paint_box metal6 [expr {[lindex $drain_bus 0] - 0.5}] 0 [expr {[lindex $drain_bus 1] + 0.5}] $top_y

    # fixed drain capacitor above the switch, plate on vss
    set cap [place_device cap_cmim xcfx 4.2 31.0 w 8.2 l 8.2]
    paint_box metal6 12.0 33.0 [lindex $drain_bus 0] 38.0
    paint_box m5 1.0 33.0 4.5 38.0
    via_stack 3 5 1.0 33.0 3.0 38.0

    set top [expr {$cy_high + $ring_top}]
    box values [expr {$cx - 2.1}] [expr {$cy - 2.1}] [expr {$cx + 16.5}] $top
    sg13g2::hvdeep_nwell_draw
    # The ring's top tap comes out 5 nm short of the thick oxide's minimum
    # width after rounding, so the tap and its well are drawn 10 nm deeper.
    paint_box nwell [expr {$cx - 1.6}] [expr {$top - 0.76}] [expr {$cx + 16.0}] [expr {$top - 0.74}]
    paint_box hvnsd [expr {$cx - 1.6}] [expr {$top - 0.135}] [expr {$cx + 16.0}] [expr {$top - 0.125}]

    save pa_half
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
# The n half is the p half mirrored about the differential axis, with the
# bank between them. Every port is labelled on a piece of metal drawn in the
# top cell over the subcell's own.

proc place_cell {cell x y {mirror 0}} {
    box values 0 0 0 0
    getcell $cell
    if {$mirror} {sideways}
    move to $x $y
    set placed [box values]
    select clear
    return $placed
}

proc cell_bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# A p-half point x lies at n_base - x in the n half.
proc n_x {x} {
    global n_base
    return [expr {$n_base - $x}]
}

# Port of both halves: the p half's shape and its mirror image
proc pin_pair {name layer x1 y1 x2 y2} {
    paint_pin ${name}_p $layer $x1 $y1 $x2 $y2
    paint_pin ${name}_n $layer [n_x $x2] $y1 [n_x $x1] $y2
}

proc draw_core {} {
    global n_base cascode_pitch
    lassign [cell_bounds pa_half] hx1 hy1 hx2 hy2
    draw_pa_bank
    lassign [cell_bounds pa_bank] bx1 by1 bx2 by2
    load pa_core
    select top cell
    erase *

    # halves level with the bank's drain spines
    set rise 45.0
    place_cell pa_half $hx1 [expr {$hy1 + $rise}]
    set bank_x [expr {$hx2 + 2.0}]
    place_cell pa_bank $bank_x 0
    set n_left [expr {$bank_x + $bx2 - $bx1 + 2.0}]
    place_cell pa_half $n_left [expr {$hy1 + $rise}] 1
    set n_base [expr {$n_left + $hx2}]

    # drains onto the bank's spines
    set spine_low [expr {$rise + 5.0}]
    set spine_high [expr {$rise + 55.0}]
    paint_box metal6 34.0 $spine_low [expr {$bank_x + 1.0}] $spine_high
    paint_box metal6 [n_x [expr {$bank_x + 1.0}]] $spine_low [n_x 34.0] $spine_high

    # vss under both halves and the bank, on Metal4
    set low -4.0
    paint_box m4 $hx1 $low [n_x $hx1] [expr {$low + 2.0}]
    foreach {x1 x2} [list 1.0 3.0 [n_x 3.0] [n_x 1.0]] {
        paint_box m3 $x1 $low $x2 $rise
        via_stack 3 4 $x1 $low $x2 [expr {$low + 2.0}]
    }
    set bank_vss [expr {$bank_x - $bx1 + 47.3}]
    paint_box m2 $bank_vss $low [expr {$bank_vss + 0.6}] 0.8
    via_stack 2 4 $bank_vss $low [expr {$bank_vss + 0.6}] [expr {$low + 2.0}]

    # ports of the halves, raised with them
    pin_pair gate  m2     -1.5  [expr {$rise + 10.0}]  -0.5  [expr {$rise + 11.0}]
    pin_pair mid   m3     14.6  [expr {$rise + 10.0}]  16.6  [expr {$rise + 11.0}]
    pin_pair drain metal6 34.0  [expr {$rise + 10.0}]  37.0  [expr {$rise + 12.0}]
    # the cascode stack stands taller than its 24 um fingers by the pitch
    set stack [expr {$rise + $cascode_pitch - 24.0}]
    pin_pair bias  m2     25.0  [expr {$stack + 56.0}]  27.0  [expr {$stack + 57.0}]
    pin_pair dnw   m1     30.0  [expr {$stack + 54.85}] 31.0  [expr {$stack + 55.01}]
    paint_pin vss m4 5.0 $low 7.0 [expr {$low + 2.0}]

    # ports of the bank, over its own pins at its lower edge
    set base [expr {$bank_x - $bx1}]
    foreach {name x} {code0 44.0 code1 44.8 code2 45.6 code3 46.4} {
        paint_pin $name m2 [expr {$base + $x}] 0.0 [expr {$base + $x + 0.4}] 0.8
    }
    paint_pin vdd m2 [expr {$base + 48.3}] 0.0 [expr {$base + 48.9}] 0.8

    save pa_core
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
random seed 1
draw_half
source $layout_dir/pa_bank.tcl
draw_core
load pa_core
gds write pa_core.gds
quit -noprompt
