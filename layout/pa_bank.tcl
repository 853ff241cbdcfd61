# ---------------------------------------------------------------------------
# pa_bank.tcl   4-bit bank, unit caps in common centroid
# ---------------------------------------------------------------------------
# Sourced in Magic with the kit's rc file. draw_pa_bank saves pa_bank and its
# generated cells in the current directory and leaves pa_bank loaded. The p
# side is drawn once and mirrored about the cell's centre line for the n side.

namespace eval bank {

    # -----------------------------------------------------------------------
    # Plan, microns
    # -----------------------------------------------------------------------
    variable centre      56.5     ;# mirror line of the two sides
    variable pitch       7.2      ;# unit plate 6.6 and Metal5 space 0.6
    variable plate       6.6
    variable unit_side   5.4      ;# 44 fF unit, the old bit 0
    variable array_y     51.0     ;# lower edge of the plates

    # units of each bit over the 3 x 5 core, row 0 at the bottom
    variable pattern {
        {3 2 3}
        {3 1 3}
        {2 0 2}
        {3 1 3}
        {3 2 3}
    }

    # switch column, hv fingers
    variable hv_pitch    0.83
    variable lv_pitch    0.51
    variable series_w    24.0     ;# 2 n fingers, few wide fingers for the extracted netlist
    variable shunt_w     8.0      ;# n fingers
    variable first_tap   50.5

    # bottom band
    variable head_top    44.0     ;# upper heads of the bias resistors
    variable line_vss    45.0     ;# Metal4 rails above the resistors
    variable line_bias   45.9
    variable line_pitch  0.9
    variable driver_x    50.0     ;# left edge of the driver fingers
    variable driver_y    2.0
    variable driver_w    12.0     ;# longest driver finger
    variable code_x      44.2
    variable vss_x       47.6
    variable vdd_x       48.6
    variable gate_x      63.2
    variable bitb_x      66.4
    variable bitb_y      8.0

    variable made        {}
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc bank::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc bank::rect {layer x1 y1 x2 y2} {
    set left  [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set low   [snap [expr {min($y1, $y2)}]]
    set high  [snap [expr {max($y1, $y2)}]]
    box values $left $low $right $high
    paint $layer
}

proc bank::cut {layer x y {width 0.4} {height 0.4}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# A stack of cuts at one point, from Metal level low to level high
proc bank::stack {low high x y} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    for {set level $low} {$level < $high} {incr level} {
        cut [dict get $cuts $level] $x $y
    }
}

# x on the side being drawn
proc bank::sx {x} {
    variable flip
    return [expr {$flip eq "p" ? $x : [mirror $x]}]
}

proc bank::mirror {x} {
    variable centre
    return [expr {2 * $centre - $x}]
}

# Horizontal and vertical wires, centred on a line
proc bank::hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc bank::vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# One generated cell for each set of parameters, placed by getcell
proc bank::device {generator arguments} {
    variable made
    set key [list $generator $arguments]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    box values 0 0 0 0
    set scratch bank_scratch
    magic::gencell sg13g2::$generator $scratch {*}$arguments
    set cell [instance list celldef $scratch]
    select cell $scratch
    delete
    select clear
    dict set made $key $cell
    return $cell
}

# Places a transistor with its first source/drain stripe centred at x y.
# Orientation 270 puts the gate heads on the left and the stripes upward,
# 90 puts the heads on the right and the stripes downward.
proc bank::fet {generator w l fingers x y orientation heads} {
    set arguments [list w $w l $l nf $fingers guard 0 viagate 0 viasrc 100 viadrn 100 \
        topc 1 botc [expr {$heads == 2}]]
    set cell [device $generator $arguments]
    set anchor [expr {$fingers == 1 ? "D" : "D0"}]
    getcell $cell child label $anchor parent [snap $x] [snap $y] $orientation
}

# Stripe centres of a placed transistor
proc bank::stripes {y fingers pitch direction} {
    set list {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend list [expr {$y + $direction * $index * $pitch}]
    }
    return $list
}

# Extends a Metal2 stripe from the device edge to a Metal3 line and drops a cut there
proc bank::to_line {edge line y} {
    hwire m2 $edge $line $y 0.2
    cut via2 $line $y
}

# Metal1 bar over the gate heads on one end of rotated fingers
proc bank::gate_bar {x_edge side y1 y2} {
    if {$side < 0} {
        rect m1 [expr {$x_edge - 0.40}] $y1 [expr {$x_edge - 0.14}] $y2
    } else {
        rect m1 [expr {$x_edge + 0.14}] $y1 [expr {$x_edge + 0.40}] $y2
    }
}

# Substrate or well tap stripe with its Metal1
proc bank::tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    } else {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Unit array of one side
# ---------------------------------------------------------------------------
# Each side is 3 x 5 units with a ring of dummies. Both plates of a dummy sit
# on the drain, so extraction finds them shorted. Bottom plates drop to
# Metal4 tracks in the plate margins and run to the bit's Metal3 bus beside
# the switches. TopMetal1 runs one stripe a row from the drain's edge spine.
proc bank::unit_array {side} {
    variable flip $side
    variable pitch
    variable plate
    variable unit_side
    variable array_y
    variable pattern

    set cap [device cap_cmim [list w $unit_side l $unit_side doports 0]]

    set right [expr {5 * $pitch - 0.6}]
    set top   [expr {$array_y + 7 * $pitch - 0.6}]

    # units and dummies
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set left_edge [expr {$column * $pitch}]
            set x_low [expr {min([sx $left_edge], [sx [expr {$left_edge + $plate}]])}]
            getcell $cap child ll parent [snap $x_low] [snap [expr {$array_y + $row * $pitch}]]
        }
    }

    # dummy ring, one Metal5 piece tied up to the drain
    set ring [expr {$pitch - 0.6}]
    rect m5 [sx -1.4] [expr {$array_y - 1.4}] [sx [expr {$right + 1.4}]] [expr {$array_y + $ring}]
    rect m5 [sx -1.4] [expr {$top - $ring}] [sx [expr {$right + 1.4}]] [expr {$top + 1.4}]
    rect m5 [sx -1.4] [expr {$array_y - 1.4}] [sx $ring] [expr {$top + 1.4}]
    rect m5 [sx [expr {4 * $pitch}]] [expr {$array_y - 1.4}] [sx [expr {$right + 1.4}]] [expr {$top + 1.4}]
    for {set row 0} {$row < 7} {incr row} {
        set y [expr {$array_y + $row * $pitch + $plate / 2}]
        cut via5 [sx -0.7] [expr {$y - 1.2}] 0.8 0.8
        cut via5 [sx -0.7] [expr {$y + 1.2}] 0.8 0.8
    }

    # TopMetal1 spine and row stripes
    rect m6 [sx -2.2] [expr {$array_y - 1.4}] [sx 0] [expr {$top + 1.4}]
    for {set row 0} {$row < 7} {incr row} {
        set y [expr {$array_y + $row * $pitch}]
        rect m6 [sx -2.2] [expr {$y + 0.8}] [sx [expr {4 * $pitch + 5.8}]] [expr {$y + 5.8}]
    }

    # bottom plate tracks: outer units on the lower margin, the middle unit on the upper
    for {set row 1} {$row <= 5} {incr row} {
        set bits [lindex $pattern [expr {$row - 1}]]
        set y [expr {$array_y + $row * $pitch}]
        set outer [lindex $bits 0]
        set middle [lindex $bits 1]
        foreach {bit track columns} [list $outer [expr {$y + 0.3}] {1 3} $middle [expr {$y + 6.3}] {2}] {
            foreach column $columns {
                cut via4 [sx [expr {$column * $pitch + $plate / 2}]] $track
            }
            set bus [bus_x $bit]
            set start [expr {[lindex $columns 0] * $pitch + $plate / 2 - 0.25}]
            hwire m4 [sx $start] [sx [expr {$bus + 0.25}]] $track 0.5
            cut via3 [sx $bus] $track
            bus_reach $side $bit $track
        }
    }
}

# x of bit k's Metal3 bus on the p side
proc bank::bus_x {bit} {
    return [expr {38.0 + 1.6 * $bit}]
}

# Records the y range that a bus must cover
proc bank::bus_reach {side bit y} {
    variable reach
    set key $side$bit
    if {![info exists reach($key)]} {
        set reach($key) [list $y $y]
    }
    lassign $reach($key) low high
    set reach($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# ---------------------------------------------------------------------------
# Switch column
# ---------------------------------------------------------------------------
# Fingers run along x. For bit k the shunts sit under the series switch:
# even stripes go out to the bit's buses, odd ones to the vss spine in the
# middle or, on the series switch, to the other side's bus. Gate heads on
# both ends of the series switch meet the shunts' heads in Metal1 bars.
proc bank::switches {} {
    variable centre
    variable hv_pitch
    variable series_w
    variable shunt_w
    variable first_tap
    variable gate_x
    variable jumper

    set c $centre
    set p $hv_pitch
    set y_tap $first_tap
    for {set bit 0} {$bit < 4} {incr bit} {
        set n [expr {1 << $bit}]
        set left_bus  [bus_x $bit]
        set right_bus [mirror $left_bus]

        # substrate tap to the spine
        tap p [expr {$c - 11.0}] [expr {$c + 11.0}] $y_tap
        stack 1 3 $c $y_tap

        # shunts
        set y0 [expr {$y_tap + 1.0}]
        fet sg13_hv_nmos $shunt_w 0.45 $n [expr {$c - 8.0}] $y0 270 1
        fet sg13_hv_nmos $shunt_w 0.45 $n [expr {$c + 8.0}] [expr {$y0 + $n * $p}] 90 1
        set index 0
        foreach y [stripes $y0 $n $p 1] {
            if {$index % 2 == 0} {
                to_line [expr {$c - 12.0 + 0.1}] $left_bus $y
                bus_reach p $bit $y
            } else {
                to_line [expr {$c - 4.0 - 0.1}] $c $y
            }
            incr index
        }
        set index 0
        foreach y [stripes [expr {$y0 + $n * $p}] $n $p -1] {
            if {$index % 2 == 0} {
                to_line [expr {$c + 12.0 - 0.1}] $right_bus $y
                bus_reach n $bit $y
            } else {
                to_line [expr {$c + 4.0 + 0.1}] $c $y
            }
            incr index
        }

        # series switch
        set y1 [expr {$y0 + $n * $p + 1.3}]
        fet sg13_hv_nmos $series_w 0.45 [expr {2 * $n}] $c $y1 270 2
        set index 0
        foreach y [stripes $y1 [expr {2 * $n}] $p 1] {
            if {$index % 2 == 0} {
                to_line [expr {$c - $series_w / 2 + 0.1}] $left_bus $y
                bus_reach p $bit $y
            } else {
                to_line [expr {$c + $series_w / 2 - 0.1}] $right_bus $y
                bus_reach n $bit $y
            }
            incr index
        }

        # gate bars, and the jumper from the right bar to the gate line
        set low  [expr {$y0 + 0.5 * $p - 0.205}]
        set high [expr {$y1 + (2 * $n - 0.5) * $p + 0.205}]
        gate_bar [expr {$c - $series_w / 2}] -1 $low $high
        gate_bar [expr {$c + $series_w / 2}]  1 $low $high
        set y_jumper [expr {$y0 + $n * $p + 0.65}]
        set line [expr {$gate_x + 0.8 * $bit}]
        cut via1 [expr {$c + $series_w / 2 + 0.27}] $y_jumper
        hwire m2 $line [expr {$c + $series_w / 2 + 0.27}] $y_jumper 0.4
        cut via2 $line $y_jumper
        set jumper($bit) $y_jumper

        set y_tap [expr {$y1 + 2 * $n * $p + 1.0}]
    }
    tap p [expr {$c - 11.0}] [expr {$c + 11.0}] $y_tap
    stack 1 3 $c $y_tap
    return $y_tap
}

# ---------------------------------------------------------------------------
# Gate drivers
# ---------------------------------------------------------------------------
# One inverter above the other: tap, nmos, input, pmos in its well, well tap.
# Sources run left to the supply lines, drains right to the output line.
# One side of an inverter: even stripes to the output, odd ones to the rail
proc bank::driver_half {generator w fingers y rail_x output_x} {
    variable lv_pitch
    variable driver_x
    fet $generator $w 0.13 $fingers [expr {$driver_x + $w / 2}] $y 270 1
    set index 0
    foreach stripe [stripes $y $fingers $lv_pitch 1] {
        if {$index % 2 == 0} {
            to_line [expr {$driver_x + $w - 0.1}] $output_x $stripe
        } else {
            to_line [expr {$driver_x + 0.1}] $rail_x $stripe
        }
        incr index
    }
}

proc bank::inverter {y wn nn wp np input_x output_x} {
    variable lv_pitch
    variable driver_x
    variable driver_w
    variable vss_x
    variable vdd_x

    set p $lv_pitch
    set x0 $driver_x
    set x1 [expr {$x0 + $driver_w}]

    tap p $x0 $x1 $y
    cut via1 [expr {$x0 + 0.4}] $y
    to_line [expr {$x0 + 0.4}] $vss_x $y

    set y_n [expr {$y + 0.8}]
    driver_half sg13_lv_nmos $wn $nn $y_n $vss_x $output_x

    set y_input [expr {$y_n + $nn * $p + 0.7}]
    set y_p [expr {$y_n + $nn * $p + 1.4}]
    driver_half sg13_lv_pmos $wp $np $y_p $vdd_x $output_x

    # input on the gate bar
    gate_bar $x0 -1 [expr {$y_n + 0.5 * $p - 0.13}] [expr {$y_p + ($np - 0.5) * $p + 0.13}]
    cut via1 [expr {$x0 - 0.27}] $y_input
    hwire m2 $input_x [expr {$x0 - 0.27}] $y_input 0.4
    cut via2 $input_x $y_input

    # well and its tap
    set y_t [expr {$y_p + $np * $p + 0.8}]
    rect nwell [expr {$x0 - 0.8}] [expr {$y_p - 0.5}] [expr {$x1 + 0.5}] [expr {$y_t + 0.6}]
    tap n $x0 $x1 $y_t
    cut via1 [expr {$x0 + 0.4}] $y_t
    to_line [expr {$x0 + 0.4}] $vdd_x $y_t

    return [list $y_input [expr {$y_t + 1.3}]]
}

proc bank::drivers {} {
    variable driver_y
    variable code_x
    variable gate_x
    variable bitb_x
    variable bitb_y
    variable driver_in
    variable driver_top

    set y $driver_y
    for {set bit 0} {$bit < 4} {incr bit} {
        set n [expr {1 << $bit}]
        set code [expr {$code_x + 0.8 * $bit}]
        set bitb [expr {$bitb_x + 0.8 * $bit}]
        set gate [expr {$gate_x + 0.8 * $bit}]

        # code to bitb, 1 um / 0.5 um
        set low_bitb [expr {min($y + 0.6, $bitb_y - 0.9 * $bit - 0.2)}]
        lassign [inverter $y 0.5 1 1.0 1 $code $bitb] y_code y
        set driver_in(code$bit) $y_code

        # bitb to gate, 6n um / 3n um in fingers of at most 12 um
        set wn [expr {3.0 * $n}]
        set wp [expr {6.0 * $n}]
        set nn [expr {max(1, int(ceil($wn / 12.0)))}]
        set np [expr {max(1, int(ceil($wp / 12.0)))}]
        set low_gate [expr {$y + 0.8}]
        lassign [inverter $y [expr {$wn / $nn}] $nn [expr {$wp / $np}] $np $bitb $gate] y_bitb y
        set driver_in(bitb$bit) $y_bitb
        set driver_in(gate$bit) $low_gate

        vwire m3 $bitb $low_bitb [expr {$y_bitb + 0.2}] 0.4
    }
    set driver_top $y
}

# ---------------------------------------------------------------------------
# Bias resistors
# ---------------------------------------------------------------------------
# Stripes stand upright with their upper heads in one row. Each end reaches
# its net by a Metal3 riser to a Metal4 rail, except the ends on a bit's
# switch node, which run on Metal2 to that bit's bus. The 101 um / n divider
# legs are split into stripes joined head to head, at least two, so that
# their far end comes out at a head whose riser is free.
proc bank::resistor {x length} {
    variable head_top
    set cell [device rhigh [list w 0.5 l $length bar 0 guard 0 vias 0]]
    getcell $cell child label R1 parent [snap $x] $head_top
    set bottom [expr {$head_top - $length - 0.56}]
    rect m1 [expr {$x - 0.23}] [expr {$head_top - 0.145}] [expr {$x + 0.23}] [expr {$head_top + 0.145}]
    rect m1 [expr {$x - 0.23}] [expr {$bottom - 0.145}] [expr {$x + 0.23}] [expr {$bottom + 0.145}]
    return $bottom
}

# Riser from a head to a Metal4 rail
proc bank::riser {x y rail} {
    stack 1 3 $x $y
    vwire m3 $x [expr {min($y, $rail) - 0.2}] [expr {max($y, $rail) + 0.2}] 0.4
    cut via3 $x $rail
}

proc bank::bias_network {} {
    variable head_top
    variable line_vss
    variable line_bias
    variable line_pitch
    variable bitb_x
    variable bitb_y
    variable rail_ends

    set lengths {34.0 17.0 8.5 4.25}
    for {set bit 0} {$bit < 4} {incr bit} {
        set rail [expr {$line_bias + $line_pitch * $bit}]
        set length [lindex $lengths $bit]

        # to the switch nodes
        foreach side {p n} {
            set x [expr {35.6 - 1.4 * $bit}]
            set bus [bus_x $bit]
            if {$side eq "n"} {
                set x [mirror $x]
                set bus [mirror $bus]
            }
            set bottom [resistor $x $length]
            riser $x $head_top $rail
            cut via1 $x $bottom
            hwire m2 $x $bus $bottom 0.4
            cut via2 $bus $bottom
            bus_reach $side $bit $bottom
            lappend rail_ends($bit) $x
        }

        # from the inverted code
        set x [expr {83.4 + 1.4 * $bit}]
        set bottom [resistor $x $length]
        riser $x $head_top $rail
        set y_line [expr {$bitb_y - 0.9 * $bit}]
        riser $x $bottom $y_line
        set bitb [expr {$bitb_x + 0.8 * $bit}]
        cut via3 $bitb $y_line
        hwire m4 $bitb $x $y_line 0.5
        lappend rail_ends($bit) $x
    }

    # lower legs to vss: stripes x, lengths and which heads are joined
    set legs {
        3 {30.0 28.6}       {6.31 6.315}
        2 {27.2 25.8}       {12.625 12.625}
        1 {24.4 23.0}       {25.25 25.25}
        0 {21.6 20.2 18.8}  {33.665 33.67 33.665}
    }
    foreach {bit xs parts} $legs {
        set rail [expr {$line_bias + $line_pitch * $bit}]
        set count [llength $xs]
        set bottoms {}
        foreach x $xs part $parts {
            lappend bottoms [resistor $x $part]
        }
        riser [lindex $xs 0] $head_top $rail
        lappend rail_ends($bit) [lindex $xs 0]
        for {set index 1} {$index < $count} {incr index} {
            set a [lindex $xs [expr {$index - 1}]]
            set b [lindex $xs $index]
            set y [expr {$index % 2 ? [lindex $bottoms $index] : $head_top}]
            rect m1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        }
        set last [lindex $xs end]
        set y [expr {$count % 2 ? [lindex $bottoms end] : $head_top}]
        riser $last $y $line_vss
        lappend rail_ends(vss) $last
    }

    # Metal4 rails
    for {set bit 0} {$bit < 4} {incr bit} {
        set xs [lsort -real $rail_ends($bit)]
        hwire m4 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] \
            [expr {$line_bias + $line_pitch * $bit}] 0.5
    }
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
proc draw_pa_bank {} {
    array unset ::bank::reach
    set ::bank::made {}
    set c $::bank::centre

    set units_before [units]
    drc off
    units microns
    load pa_bank
    box values 0 0 0 0

    bank::unit_array p
    bank::unit_array n
    set top_tap [bank::switches]
    bank::drivers
    bank::bias_network

    # buses of the switch nodes
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach side {p n} {
            set x [bank::bus_x $bit]
            if {$side eq "n"} {set x [bank::mirror $x]}
            lassign $::bank::reach($side$bit) low high
            bank::vwire m3 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.8
        }
    }

    # gate lines from the drivers to the switch column
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$::bank::gate_x + 0.8 * $bit}]
        bank::vwire m3 $x [expr {$::bank::driver_in(gate$bit) - 0.2}] [expr {$::bank::jumper($bit) + 0.2}] 0.4
    }

    # vss spine, rail and supply line, and the vdd line
    set vss_rail $::bank::line_vss
    bank::vwire m3 $c [expr {$vss_rail - 0.25}] [expr {$top_tap + 0.2}] 1.0
    bank::cut via3 $c $vss_rail
    bank::vwire m3 $::bank::vss_x 0 [expr {max($vss_rail + 0.25, $::bank::driver_top - 0.5)}] 0.6
    bank::cut via3 $::bank::vss_x $vss_rail
    set xs [lsort -real [concat $::bank::rail_ends(vss) $c]]
    bank::hwire m4 [expr {[lindex $xs 0] - 0.25}] [expr {$c + 0.5}] $vss_rail 0.5
    bank::vwire m3 $::bank::vdd_x 0 [expr {$::bank::driver_top - 0.5}] 0.6

    # code lines
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$::bank::code_x + 0.8 * $bit}]
        bank::vwire m3 $x 0 [expr {$::bank::driver_in(code$bit) + 0.2}] 0.4
    }

    # ports, drains on TopMetal1 at the side edges and the rest on Metal2 at the bottom
    set y1 [expr {$::bank::array_y - 1.4}]
    set y2 [expr {$::bank::array_y + 7 * $::bank::pitch - 0.6 + 1.4}]
    bank::pin drain_p m6 -2.2 $y1 0 $y2
    bank::pin drain_n m6 [bank::mirror 0] $y1 [bank::mirror -2.2] $y2
    foreach {name x width} [list code0 $::bank::code_x 0.4 \
                                 code1 [expr {$::bank::code_x + 0.8}] 0.4 \
                                 code2 [expr {$::bank::code_x + 1.6}] 0.4 \
                                 code3 [expr {$::bank::code_x + 2.4}] 0.4 \
                                 vss $::bank::vss_x 0.6 vdd $::bank::vdd_x 0.6] {
        bank::cut via2 $x 0.6 $width 0.4
        bank::pin $name m2 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] 0.8
    }

    select clear
    writeall force
    units {*}$units_before
}

proc bank::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
