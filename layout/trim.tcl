snap internal
load trim
cellname delete (UNNAMED)

# HELPERS

set port_order {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 S1P S1M VREFP VREFN P1 P1B P2 P2B VDD VSS}

proc pin {name layer x1 y1 x2 y2} {
    global port_order
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias at minimum enclosure
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc place {cell name x y} {
    box 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    identify $name
    move to [um $x] [um $y]
    select clear
}

# The kit's hashed cell names are replaced by names of this block, so that the blocks
# that share build/layout never overwrite each other's subcells.
proc makecell {name device args} {
    box 0 0 0 0
    magic::gencell sky130::$device probe_$name {*}$args
    set generated [instance list celldef probe_$name]
    select cell probe_$name
    delete
    cellname rename $generated $name
}

# KIT CELLS

makecell trim_cap_unit sky130_fd_pr__cap_mim_m3_1 w 2 l 2
makecell trim_cap_bridge sky130_fd_pr__cap_mim_m3_1 w 4.15 l 4.15

set mos_options {l 0.15 nf 1 guard 1 botc 0 viagb 100}
makecell trim_nlvt_w1 sky130_fd_pr__nfet_01v8_lvt w 1 {*}$mos_options
makecell trim_n_w05 sky130_fd_pr__nfet_01v8 w 0.5 {*}$mos_options
makecell trim_n_w1 sky130_fd_pr__nfet_01v8 w 1 {*}$mos_options
makecell trim_n_w2 sky130_fd_pr__nfet_01v8 w 2 {*}$mos_options
makecell trim_p_w1 sky130_fd_pr__pfet_01v8 w 1 {*}$mos_options
makecell trim_p_w2 sky130_fd_pr__pfet_01v8 w 2 {*}$mos_options
makecell trim_p_w4 sky130_fd_pr__pfet_01v8 w 4 {*}$mos_options

# FLOOR PLAN

set width 125.4
set slot_pitch 2.1
set slot_x0 6.0
set nfet_row_y 0.0
set pfet_row_y 4.4
set track_y0 11.3
set track_pitch 0.7
set bus_y0 34.0
set array_x0 17.76                 ;# array centred over the switch slots
set array_y0 43.8                  ;# top band bus 1.2 um below the bottom plates
set column_pitch 5.06
set row_pitch 3.6
set xp_riser_x 2.0
set vss_riser_x 3.0

# XP and XM lie below every bit track, so that no bit riser crosses them.
set channel_nets {XP XM P1 P2B VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
    TB0 TB1 TB2 TB3 TB4 TB5 RAP RAM BTP0 BTP1 BTP2 BTP3 BTP4 BTP5 BTM0 BTM1 BTM2 BTM3 BTM4 BTM5}
set band_nets {VREFN BTP0 BTP1 BTP2 BTP3 BTP4 BTP5 BTM0 BTM1 BTM2 BTM3 BTM4 BTM5}

set index 0
foreach net $channel_nets {
    set track_y($net) [expr {$track_y0 + $track_pitch * $index}]
    incr index
}
set index 0
foreach net $band_nets {
    set bus_y($net) [expr {$bus_y0 + $track_pitch * $index}]
    incr index
}

proc reach {table net x} {
    upvar #0 $table extent
    if {![info exists extent($net)]} {
        set extent($net) [list $x $x]
    } else {
        lassign $extent($net) low high
        set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# SWITCHES
# Every device has its own slot, nfets below and pfets above, so each terminal gets its own m2
# column up to the channel. The M switches mirror the P switches about the block's centre line.

set p_side {
    XXP   trim_nlvt_w1 XP    P1    VREFN
    XRAPN trim_n_w2    VREFN P1    RAP
    XRAPP trim_p_w4    VREFP P2B   RAP
}
foreach k {5 4 3 2 1 0} {
    lappend p_side XUP${k}N trim_nlvt_w1 RAP TB$k BTP$k
    lappend p_side XUP${k}P trim_p_w2 RAP TRIM$k BTP$k
    lappend p_side XUP${k}R trim_n_w1 VREFN TRIM$k BTP$k
}
set inverters {}
foreach k {0 1 2 3 4 5} {
    lappend inverters XIN$k trim_n_w05 VSS TRIM$k TB$k
    lappend inverters XIP$k trim_p_w1 VDD TRIM$k TB$k
}
set m_side {}
foreach {name cell left gate right} $p_side {
    set mirror [string map {XXP XXM XRAPN XRAMN XRAPP XRAMP XUP XUM} $name]
    set net_map {XP XM RAP RAM BTP BTM}
    set left [string map $net_map $left]
    set right [string map $net_map $right]
    if {[string match XUP*N $name]} {
        set gate [string map {TB TRIM} $gate]
    } elseif {[string match XUP* $name]} {
        set gate [string map {TRIM TB} $gate]
    }
    set m_side [concat [list $mirror $cell $right $gate $left] $m_side]
}

set device_width {trim_nlvt_w1 1 trim_n_w05 0.5 trim_n_w1 1 trim_n_w2 2 trim_p_w1 1 trim_p_w2 2 trim_p_w4 4}
set slot 0
foreach {name cell left gate right} [concat $p_side $inverters $m_side] {
    set w [dict get $device_width $cell]
    set x [expr {$slot_x0 + $slot_pitch * ($slot + 0.5)}]
    if {[string match trim_p* $cell]} {
        set half [expr {0.92 + 0.5 * $w}]
        set y [expr {$pfet_row_y + $half}]
        set diff_y [expr {$y - 0.18}]
        set pad_y [expr {$diff_y + 0.5 * $w + 0.205}]
        set ring_top [expr {$pfet_row_y + 0.38}]
    } else {
        set half [expr {0.895 + 0.5 * $w}]
        set y [expr {$nfet_row_y + $half}]
        set diff_y [expr {$y - 0.155}]
        set pad_y [expr {$diff_y + 0.5 * $w + 0.16}]
        set ring_top [expr {$nfet_row_y + 0.38}]
    }
    place $cell $name [expr {$x - 1.055}] [expr {$y - $half}]

    # gate contact
    rect m1 [expr {$x - 0.16}] $pad_y [expr {$x + 0.16}] [expr {$pad_y + 0.26}]
    set terminals [list [list $gate $x [expr {$pad_y + 0.13}]]]

    # source and drain
    foreach {net side} [list $left -1 $right 1] {
        set inner [expr {$x + $side * 0.105}]
        if {$net eq "VSS" || $net eq "VDD"} {
            rect m1 [expr {$x + $side * 0.335}] $ring_top $inner [expr {$diff_y - 0.5 * $w + 0.05}]
            continue
        }
        set via_x [expr {$x + $side * 0.7}]
        rect m1 $inner [expr {$diff_y - 0.13}] [expr {$via_x + $side * 0.16}] [expr {$diff_y + 0.13}]
        lappend terminals [list $net $via_x $diff_y]
    }

    foreach terminal $terminals {
        lassign $terminal net stub_x stub_y
        via1 $stub_x $stub_y
        rect m2 [expr {$stub_x - 0.13}] $stub_y [expr {$stub_x + 0.13}] $track_y($net)
        via2 $stub_x $track_y($net)
        reach channel $net $stub_x
    }
    incr slot
}

# body rails
rect m1 2.6 [expr {$nfet_row_y + 0.15}] [expr {$width - 2.6}] [expr {$nfet_row_y + 0.38}]
rect m1 5.0 [expr {$pfet_row_y + 0.15}] [expr {$width - 5.0}] [expr {$pfet_row_y + 0.38}]

# UNIT ARRAY
# 16 x 8 units in columns P M M P, so that each side is point symmetric about the array
# centre and every bit of both sides has its centroid there. A unit and its mirror through the
# centre always carry the same bit, except the pair next to the centre, which holds the LSB and
# the terminating unit. Within a side the bits interleave as nested checkerboards.

proc side {column} {
    if {$column % 4 == 0 || $column % 4 == 3} { return P }
    return M
}

proc bit_of {u r} {
    if {($u + $r) % 2 == 0} { return 5 }
    if {$u % 2 == 0} { return 4 }
    if {(($u - 1) / 2 + $r / 2) % 2 == 0} { return 3 }
    if {$u == 3 && $r == 4} { return 0 }
    if {$u == 1 && $r == 2} { return 1 }
    return 2
}

foreach array_side {P M} {
    set columns {}
    for {set c 0} {$c < 16} {incr c} {
        if {[side $c] eq $array_side} { lappend columns $c }
    }
    for {set u 0} {$u < 4} {incr u} {
        for {set r 0} {$r < 8} {incr r} {
            set c [lindex $columns $u]
            set mate_c [lindex $columns [expr {7 - $u}]]
            set mate_r [expr {7 - $r}]
            set bit [bit_of $u $r]
            set bottom($c,$r) BT$array_side$bit
            if {$bit == 0} {
                set bottom($mate_c,$mate_r) VREFN
            } else {
                set bottom($mate_c,$mate_r) BT$array_side$bit
            }
        }
    }
}

for {set c -1} {$c <= 16} {incr c} {
    for {set r -1} {$r <= 8} {incr r} {
        set x [expr {$array_x0 + ($c + 1) * $column_pitch}]
        set y [expr {$array_y0 + ($r + 1) * $row_pitch}]
        place trim_cap_unit C_${c}_$r $x $y
    }
}

# dummy ring, both plates on VSS
set ring_low [expr {$array_y0 + 1.0}]
set ring_high [expr {$array_y0 + 9 * $row_pitch + 1.4}]
foreach c {-1 16} {
    set x [expr {$array_x0 + ($c + 1) * $column_pitch}]
    rect m4 [expr {$x + 0.9}] $ring_low [expr {$x + 1.5}] $ring_high
}
for {set c -1} {$c <= 16} {incr c} {
    set x [expr {$array_x0 + ($c + 1) * $column_pitch}]
    for {set r -1} {$r <= 8} {incr r} {
        if {$c >= 0 && $c <= 15 && $r >= 0 && $r <= 7} continue
        set y [expr {$array_y0 + ($r + 1) * $row_pitch}]
        rect m4 [expr {$x + 2.0}] [expr {$y + 1.0}] [expr {$x + 3.4}] [expr {$y + 1.4}]
    }
    if {$c < 16} {
        foreach y [list $array_y0 [expr {$array_y0 + 9 * $row_pitch}]] {
            rect m4 [expr {$x + 3.8}] [expr {$y + 1.0}] [expr {$x + $column_pitch + 0.5}] [expr {$y + 1.4}]
        }
    }
}
# A VSS shield runs between every two columns, so that a unit's strip never faces the top
# plate of the next column and every unit sees the same neighbours.
for {set c -1} {$c < 16} {incr c} {
    set x [expr {$array_x0 + ($c + 1) * $column_pitch}]
    rect m4 [expr {$x + 4.35}] $ring_low [expr {$x + 5.15}] $ring_high
}

# VSS risers, between the XP or XM riser and the bit risers
set ring_right [expr {$array_x0 + 17 * $column_pitch}]
foreach x [list $vss_riser_x [expr {$width - $vss_riser_x}]] {
    if {$x < $array_x0} {
        rect m4 [expr {$x - 0.2}] [expr {$array_y0 + 1.0}] [expr {$array_x0 + 0.5}] [expr {$array_y0 + 1.4}]
    } else {
        rect m4 [expr {$ring_right + 3.8}] [expr {$array_y0 + 1.0}] [expr {$x + 0.2}] [expr {$array_y0 + 1.4}]
    }
    rect m4 [expr {$x - 0.2}] [expr {$nfet_row_y + 0.1}] [expr {$x + 0.2}] [expr {$array_y0 + 1.4}]
    rect m3 [expr {$x - 0.35}] [expr {$nfet_row_y - 0.085}] [expr {$x + 0.35}] [expr {$nfet_row_y + 0.615}]
    via3 $x [expr {$nfet_row_y + 0.265}]
    via2 $x [expr {$nfet_row_y + 0.265}]
    via1 $x [expr {$nfet_row_y + 0.265}]
}

# Bottom plates leave each unit through a via2 under the kit's strip, 1.34 um clear of the
# capm, and run down on m2 beneath the metal3 plates. Each unit has its own m2 track, and the
# tracks of one column step away from the strip row by row so that none crosses another.
# XP and XM stay on metal4 above, so no bottom-plate wire crosses a top-plate wire.
set spine_top [expr {$array_y0 + 8 * $row_pitch + 3.08}]
for {set c 0} {$c <= 15} {incr c} {
    set x [expr {$array_x0 + ($c + 1) * $column_pitch}]
    rect m4 [expr {$x + 1.0}] [expr {$array_y0 + $row_pitch + 1.0}] [expr {$x + 1.4}] $spine_top
    for {set r 0} {$r <= 7} {incr r} {
        set y [expr {$array_y0 + ($r + 1) * $row_pitch + 1.2}]
        set strip_x [expr {$x + 3.69}]
        if {$r % 2 == 0} {
            set track_x [expr {$strip_x + 0.225 * $r}]
        } else {
            set track_x [expr {$strip_x - 0.225 * ($r + 1)}]
        }
        set net $bottom($c,$r)
        via2 $strip_x $y
        rect m2 [expr {min($strip_x, $track_x) - 0.1}] [expr {$y - 0.1}] [expr {max($strip_x, $track_x) + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$track_x - 0.1}] $bus_y($net) [expr {$track_x + 0.1}] [expr {$y + 0.1}]
        via2 $track_x $bus_y($net)
        reach band $net $track_x
    }
}

# TOP PLATES
# The spines hop over the top dummy row on metal5. XP joins on a narrow metal4 bus, and XM on
# metal5 4.6 um above it, which keeps the coupling between the two buses to a few crossings.
set hop_low [expr {$array_y0 + 8 * $row_pitch + 2.5 + 0.59}]
set xp_bus [expr {$array_y0 + 10 * $row_pitch + 0.3 + 0.59}]
set xm_bus [expr {$xp_bus + 6.0}]
set xp_right 0
set xm_left $width
for {set c 0} {$c <= 15} {incr c} {
    set x [expr {$array_x0 + ($c + 1) * $column_pitch + 1.2}]
    via4 $x $hop_low
    if {[side $c] eq "P"} {
        via4 $x $xp_bus
        rect m5 [expr {$x - 0.8}] $hop_low [expr {$x + 0.8}] $xp_bus
        set xp_right [expr {max($xp_right, $x + 0.59)}]
    } else {
        rect m5 [expr {$x - 0.8}] $hop_low [expr {$x + 0.8}] [expr {$xm_bus + 0.8}]
        set xm_left [expr {min($xm_left, $x - 0.8)}]
    }
}
set xm_riser_x [expr {$width - $xp_riser_x}]
rect m4 [expr {$xp_riser_x - 0.2}] [expr {$xp_bus - 0.25}] $xp_right [expr {$xp_bus + 0.25}]
rect m5 $xm_left [expr {$xm_bus - 0.8}] [expr {$xm_riser_x + 0.8}] [expr {$xm_bus + 0.8}]
via4 $xm_riser_x $xm_bus
foreach {net x} [list XP $xp_riser_x XM $xm_riser_x] {
    rect m4 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] [expr {$xp_bus + 0.5}]
    if {$net eq "XM"} {
        rect m4 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] $xm_bus
    }
    via3 $x $track_y($net)
    reach channel $net $x
}

# BRIDGE CAPACITORS
# Each bridge sits under its own S1 port at the top edge. The bottom plate strip drops straight
# onto XP (metal4) or through a via4 onto XM (metal5).
set bridge_y [expr {$xm_bus + 0.8 + 1.5}]
set bridge_px 40.0
set bridge_mx [expr {$width - $bridge_px - 6.01}]
set top [expr {$bridge_y + 4.55 + 1.2}]
place trim_cap_bridge XCBP $bridge_px $bridge_y
place trim_cap_bridge XCBM $bridge_mx $bridge_y
rect m4 [expr {$bridge_px + 5.55}] [expr {$xp_bus}] [expr {$bridge_px + 5.95}] [expr {$bridge_y + 0.5}]
rect m4 [expr {$bridge_mx + 5.55}] $xm_bus [expr {$bridge_mx + 5.95}] [expr {$bridge_y + 0.5}]
via4 [expr {$bridge_mx + 5.75}] $xm_bus
foreach {port x} [list S1P $bridge_px S1M $bridge_mx] {
    rect m4 [expr {$x + 1.9}] [expr {$bridge_y + 3.0}] [expr {$x + 2.6}] $top
    pin $port m4 [expr {$x + 1.9}] [expr {$top - 0.6}] [expr {$x + 2.6}] $top
}

# BAND RISERS
set index 0
foreach net {BTP0 BTP1 BTP2 BTP3 BTP4 BTP5 VREFN} {
    set x [expr {4.3 + 0.8 * $index}]
    lappend risers $net $x
    incr index
}
set index 0
foreach net {BTM0 BTM1 BTM2 BTM3 BTM4 BTM5} {
    set x [expr {$width - 4.3 - 0.8 * $index}]
    lappend risers $net $x
    incr index
}
foreach {net x} $risers {
    rect m4 [expr {$x - 0.2}] $track_y($net) [expr {$x + 0.2}] $bus_y($net)
    via3 $x $track_y($net)
    via3 $x $bus_y($net)
    reach channel $net $x
    reach band $net $x
}

# CHANNEL AND BAND TRACKS
foreach net $channel_nets {
    lassign $channel($net) low high
    rect m3 [expr {$low - 0.3}] [expr {$track_y($net) - 0.17}] [expr {$high + 0.3}] [expr {$track_y($net) + 0.17}]
}
foreach net $band_nets {
    lassign $band($net) low high
    rect m3 [expr {$low - 0.3}] [expr {$bus_y($net) - 0.17}] [expr {$high + 0.3}] [expr {$bus_y($net) + 0.17}]
}

# PORTS
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREFP VREFN P1 P2B} {
    set low [lindex $channel($net) 0]
    pin $net m3 [expr {$low - 0.3}] [expr {$track_y($net) - 0.17}] [expr {$low + 0.3}] [expr {$track_y($net) + 0.17}]
}
pin VSS m1 2.6 [expr {$nfet_row_y + 0.15}] 3.4 [expr {$nfet_row_y + 0.38}]
pin VDD m1 5.0 [expr {$pfet_row_y + 0.15}] 5.8 [expr {$pfet_row_y + 0.38}]

# P1B and P2 reach no device in this block; they are kept as pins for the parent.
rect m3 0.3 20.0 1.1 20.8
pin P1B m3 0.3 20.0 1.1 20.8
rect m3 0.3 22.0 1.1 22.8
pin P2 m3 0.3 22.0 1.1 22.8

save trim
writeall force
gds write trim.gds
quit -noprompt
