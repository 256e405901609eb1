snap internal                   ;# every coordinate below is in 5 nm units
load sc1

# PAINT AND VIAS

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via1 and via2 need extra metal in one direction, taken along y unless told
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
        rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    } else {
        rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
        rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    }
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

proc via4 {x y} {
    rect metal5 [expr {$x - 142}] [expr {$y - 142}] [expr {$x + 142}] [expr {$y + 142}]
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

proc place {device name x y params} {
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$params
}

# MIM ARRAY

set unit 3744                   ;# 18.72 um pitch in both directions
set centre_gap 4760             ;# cols 3 and 4, room for the four summing-node spines
set mim {w 15.66 l 15.66}

proc column_x {col} {
    global unit centre_gap
    if {$col <= 3} {
        return [expr {$col * $unit}]
    }
    return [expr {3 * $unit + $centre_gap + ($col - 4) * $unit}]
}

proc row_y {row} {
    global unit
    return [expr {$row * $unit}]
}

set array_centre [expr {([column_x 3] + [column_x 4]) / 2}]

# Rows are of one kind, so each row needs two top-plate nets and two bottom-plate
# nets. Cs1 sits in the middle row. Even rows put the P units on cols 0 3 4 7 and odd
# rows on cols 1 2 5 6, so every capacitor's P and M halves share the array centre.
set row_kind {0 ci 1 ci 2 cd 3 cs 4 ci 5 ci 6 ci}
set row_nets {
    ci {F1P O1P O1M F1M}
    cs {S1P B1P B1M S1M}
    cd {G1P S1P S1M G1M}
}
set unit_name {ci {XCIP XCIM} cs {XCSP XCSM} cd {XCDP XCDM}}
set track_offset {1280 640 -640 -1280}    ;# metal5 over an even row: top P, bottom P, bottom M, top M

# Top-plate vias sit in the row gaps, off the capm. P units reach up from even rows
# and down from odd rows, and M units the other way, so every row gap carries the
# vias of one side only.
set top_via_x {P -800 M 400}

array set count {XCIP 0 XCIM 0 XCSP 0 XCSM 0 XCDP 0 XCDM 0}
array set track {}

foreach {row kind} $row_kind {
    set y [row_y $row]
    if {$row % 2 == 0} {
        set p_cols {0 3 4 7}
        set sign 1
    } else {
        set p_cols {1 2 5 6}
        set sign -1
    }
    set nets [dict get $row_nets $kind]
    foreach col {0 1 2 3 4 5 6 7} {
        set x [column_x $col]
        set side [expr {$col in $p_cols ? "P" : "M"}]
        set base [lindex [dict get $unit_name $kind] [expr {$side eq "P" ? 0 : 1}]]
        set name $base$count($base)
        incr count($base)
        place sky130_fd_pr__cap_mim_m3_1 $name [expr {$x - 1752}] [expr {$y - 1606}] $mim

        set vx [expr {$x + [dict get $top_via_x $side]}]
        if {$side eq "P"} {
            set up $sign
            set top_index 0
            set bottom_index 1
        } else {
            set up [expr {-$sign}]
            set top_index 3
            set bottom_index 2
        }
        rect metal4 [expr {$vx - 118}] [expr {$y + $up * 1500}] [expr {$vx + 118}] [expr {$y + $up * 1862}]
        via4 $vx [expr {$y + $up * 1744}]
        rect metal5 [expr {$vx - 160}] [expr {$y + $up * 1280}] [expr {$vx + 160}] [expr {$y + $up * 1886}]
        lappend track($row,$top_index) $vx
        via4 [expr {$x + 1700}] [expr {$y + $sign * [lindex $track_offset $bottom_index]}]
        lappend track($row,$bottom_index) [expr {$x + 1700}]
    }
}

# DUMMY RING
# Both plates of a dummy are joined and tied to VSS, so LVS drops the dummies.
set ring {}
for {set col -1} {$col <= 8} {incr col} {
    lappend ring [list $col -1] [list $col 7]
}
for {set row 0} {$row <= 6} {incr row} {
    lappend ring [list -1 $row] [list 8 $row]
}
set dummy 0
foreach spot $ring {
    lassign $spot col row
    if {$col == -1} {
        set x [expr {[column_x 0] - $unit}]
    } elseif {$col == 8} {
        set x [expr {[column_x 7] + $unit}]
    } else {
        set x [column_x $col]
    }
    set y [row_y $row]
    place sky130_fd_pr__cap_mim_m3_1 XDUMMY$dummy [expr {$x - 1752}] [expr {$y - 1606}] $mim
    incr dummy
    rect metal4 [expr {$x + 1300}] [expr {$y - 400}] [expr {$x + 1700}] [expr {$y + 400}]
    if {($col == -1 || $col == 8) && $row < 7} {
        rect metal4 [expr {$x - 1000}] [expr {$y + 1500}] [expr {$x + 200}] [expr {$y + $unit - 1500}]
    }
    if {($row == -1 || $row == 7) && $col < 8} {
        # The spines leave through the bottom row between cols 3 and 4.
        if {!($row == -1 && $col == 3)} {
            if {$col == -1} {
                set next [column_x 0]
            } else {
                set next [column_x [expr {$col + 1}]]
            }
            rect metal4 [expr {$x + 1700}] [expr {$y - 400}] [expr {$next - 1600}] [expr {$y + 400}]
        }
    }
}
set left_dummy_x [expr {[column_x 0] - $unit}]
set right_dummy_x [expr {[column_x 7] + $unit}]

# C_A UNITS
# One unit each side of the ring, level with its bottom row.
set cap_a_x {P 0 M 0}
dict set cap_a_x P [expr {$left_dummy_x - 4600}]
dict set cap_a_x M [expr {$right_dummy_x + 4700}]
place sky130_fd_pr__cap_mim_m3_1 XCAP [expr {[dict get $cap_a_x P] - 1752}] [expr {[row_y -1] - 1606}] $mim
place sky130_fd_pr__cap_mim_m3_1 XCAM [expr {[dict get $cap_a_x M] - 1752}] [expr {[row_y -1] - 1606}] $mim

# FIXED RISERS
# Nets that leave the array run on metal4: the outer nets beside the ring, and the
# summing nodes down the centre gap side by side, S1P and S1M innermost.
array set riser_x {}
set riser_x(G1P) [expr {$array_centre - 360}]
set riser_x(S1P) [expr {$array_centre - 120}]
set riser_x(S1M) [expr {$array_centre + 120}]
set riser_x(G1M) [expr {$array_centre + 360}]
set riser_x(F1P) [expr {$left_dummy_x - 1900}]
set riser_x(O1P) [expr {$left_dummy_x - 2220}]
set riser_x(B1P) [expr {$left_dummy_x - 2540}]
set riser_x(F1M) [expr {$right_dummy_x + 1970}]
set riser_x(O1M) [expr {$right_dummy_x + 2290}]
set riser_x(B1M) [expr {$right_dummy_x + 2610}]
set riser_x(AGP) [expr {[dict get $cap_a_x P] - 800}]
set riser_x(AOP) [expr {[dict get $cap_a_x P] + 1700}]
set riser_x(AGM) [expr {[dict get $cap_a_x M] - 800}]
set riser_x(AOM) [expr {[dict get $cap_a_x M] + 1700}]
set fixed [array names riser_x]

array set riser_top {}
foreach net {AGP AGM} {
    set riser_top($net) [expr {[row_y -1] - 1500}]
}
foreach net {AOP AOM} {
    set riser_top($net) [expr {[row_y -1] - 1590}]
}

# METAL5 ROW TRACKS
foreach {row kind} $row_kind {
    set nets [dict get $row_nets $kind]
    foreach index {0 1 2 3} {
        set net [lindex $nets $index]
        set sign [expr {$row % 2 == 0 ? 1 : -1}]
        set y [expr {[row_y $row] + $sign * [lindex $track_offset $index]}]
        set xs $track($row,$index)
        lappend xs $riser_x($net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 160}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 160}]
        rect metal5 $x1 [expr {$y - 160}] $x2 [expr {$y + 160}]
        via4 $riser_x($net) $y
        if {![info exists riser_top($net)] || $y > $riser_top($net)} {
            set riser_top($net) [expr {$y + 120}]
        }
    }
}

# SWITCHES
# Each entry is name, device, w, drain, gate, source. Wide devices are split into
# 10 um fingers, each its own instance. M devices mirror the P devices about the
# array centre, with drain and source strips swapped to keep the mirror image.
set n_side {
    TCPN nlvt 30 B1P ENC VCM
    TIPN nlvt 30 B1P ENI INP
    ROPN nlvt 2 O1P RST VCM
    AO2PN nlvt 2 AOP P2 VCM
    AO1PN nlvt 10 AOP P1 O1P
    AG2P nlvt 1 AGP P2 VCMI
    AG1P nlvt 4 AGP P1 G1P
    RGP nlvt 1 G1P RST VCMI
    RFP nlvt 2 F1P RST VREFN
    FP nlvt 10 F1P P2 S1P
    S1P nlvt 2 S1P P1 VREFN
    RPN n 5 B1P SN1P VREFN
}
set n_shared {
    IC1 n 1 CSB CAL_SHORT VSS
    NI1 n 1 ENI P1DB VSS
    NI2 n 1 ENI CAL_SHORT VSS
    II1 n 2 ENIB ENI VSS
    NC1 n 1 ENC P1DB VSS
    NC2 n 1 ENC CSB VSS
    IC3 n 2 ENCB ENC VSS
}
set p_side {
    TCPP p 60 B1P ENCB VCM
    TIPP p 60 B1P ENIB INP
    AO1PP p 20 AOP P1B O1P
    AO2PP p 4 AOP P2B VCM
    ROPP p 4 O1P RST_N VCM
    RPP p 10 B1P SP1P VREFP
}
set p_shared {
    IC2 p 1 CSB CAL_SHORT VDD
    NI3 p 6 ENIX P1DB VDD
    NI4 p 6 ENI CAL_SHORT ENIX
    II2 p 4 ENIB ENI VDD
    NC3 p 6 ENCX P1DB VDD
    NC4 p 6 ENC CSB ENCX
    IC4 p 4 ENCB ENC VDD
}

# P-side names and nets that change for the M side
set m_name {
    TCPN TCMN TIPN TIMN ROPN ROMN AO2PN AO2MN AO1PN AO1MN AG2P AG2M AG1P AG1M RGP RGM
    RFP RFM FP FM S1P S1M RPN RMN TCPP TCMP TIPP TIMP AO1PP AO1MP AO2PP AO2MP ROPP ROMP RPP RMP
}
set m_net {
    B1P B1M O1P O1M AOP AOM AGP AGM G1P G1M F1P F1M S1P S1M INP INM SN1P SN1M SP1P SP1M
}

set device_type {
    nlvt sky130_fd_pr__nfet_01v8_lvt
    n sky130_fd_pr__nfet_01v8
    p sky130_fd_pr__pfet_01v8
}

# Expands a list of devices into fingers: name, type, finger width, drain, gate, source.
proc fingers {devices} {
    set out {}
    foreach {name type w drain gate source} $devices {
        set count [expr {int(ceil($w / 10.0))}]
        set finger [expr {$w / $count}]
        for {set k 0} {$k < $count} {incr k} {
            lappend out [list X${name}_$k $type $finger $drain $gate $source]
        }
    }
    return $out
}

# Lays out a row from the centre outwards and returns the placed fingers as
# {name type w drain gate source x mirrored}.
# Each shared gate is split into two halves mirrored about the centre, on either side of
# a gap under the four summing-node risers. Placed off centre and whole, the enable
# drivers' straps crossed the P-side summing tracks more than the M-side ones, so the
# input and the calibration short read offsets about 1 mV apart.
set logic_gap 4000

proc row_layout {side shared centre} {
    global m_name m_net logic_gap
    set pitch 404
    set type_gap 400
    set outer [lreverse [fingers $side]]

    set placed {}
    set x [expr {$centre - $logic_gap / 2 - $pitch / 2}]
    set last ""
    foreach {name type w drain gate source} $shared {
        if {$last ne "" && $type ne $last} {
            incr x -$type_gap
        }
        set last $type
        set half [expr {$w / 2.0}]
        lappend placed [list X${name}_0 $type $half $drain $gate $source $x 0]
        lappend placed [list X${name}_1 $type $half $drain $gate $source [expr {2 * $centre - $x}] 1]
        incr x -$pitch
    }
    set width [expr {2 * ($centre - $x) - $pitch}]

    set offset [expr {$width / 2 + $pitch / 2}]
    foreach f $outer {
        if {[lindex $f 1] ne $last} {
            incr offset $type_gap
        }
        set last [lindex $f 1]
        lassign $f name type w drain gate source
        lappend placed [list $name $type $w $drain $gate $source [expr {$centre - $offset}] 0]
        regexp {^X(.*)_([0-9]+)$} $name -> base k
        set mirror_name X[dict get $m_name $base]_$k
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [expr {[dict exists $m_net $net] ? [dict get $m_net $net] : $net}]
        }
        lappend placed [list $mirror_name $type $w {*}$nets [expr {$centre + $offset}] 1]
        incr offset $pitch
    }
    return $placed
}

set n_row [row_layout $n_side $n_shared $array_centre]
set p_row [row_layout $p_side $p_shared $array_centre]

# VERTICAL STACK
# From the top: channel D (pfet drains and sources), the pfet row with gates at the
# bottom, channels C and B (gates), the nfet row with gates on top, channel A.
proc channel_nets {row kind} {
    set nets {}
    foreach f $row {
        lassign $f name type w drain gate source
        if {$kind eq "gate"} {
            set list [list $gate]
        } else {
            set list [list $drain $source]
        }
        foreach net $list {
            if {$net ni {VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

set channels {A {} B {} C {} D {}}
# The summing nodes take the tracks of channel A next to the row, with DC nets below
# them, so their spines cross no switching track there.
set quiet {VCMI VREFN G1P G1M S1P S1M}
set a_nets {}
foreach net [channel_nets $n_row sd] {
    if {$net ni $quiet} {
        lappend a_nets $net
    }
}
dict set channels A [concat [lreverse $quiet] $a_nets]
dict set channels B [channel_nets $n_row gate]
dict set channels C [channel_nets $p_row gate]
dict set channels D [channel_nets $p_row sd]

set track_pitch 160
array set track_y {}
set d_top [expr {[row_y -1] - 1566 - 400}]
set y $d_top
foreach net [lreverse [dict get $channels D]] {
    incr y -$track_pitch
    set track_y(D,$net) $y
}
set p_top [expr {$y - 200}]
set p_bottom [expr {$p_top - 2262}]
set y [expr {$p_bottom - 100}]
foreach net [dict get $channels C] {
    incr y -$track_pitch
    set track_y(C,$net) $y
}
incr y -200
foreach net [dict get $channels B] {
    incr y -$track_pitch
    set track_y(B,$net) $y
}
set n_top [expr {$y - 200}]
set n_bottom [expr {$n_top - 2252}]
set y [expr {$n_bottom - 100}]
foreach net [dict get $channels A] {
    incr y -$track_pitch
    set track_y(A,$net) $y
}
set block_bottom [expr {$y - 400}]

# DEVICES AND STRAPS
array set pins {}
proc pin {channel net x} {
    global pins
    lappend pins($channel,$net) $x
}

foreach f $n_row {
    lassign $f name type w drain gate source x mirrored
    set height [expr {int(round($w * 200))}]
    place [dict get $device_type $type] $name [expr {$x - 158}] $n_bottom \
        [list w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    set strip_bottom [expr {$n_bottom + 95}]
    set gate_y [expr {$n_bottom + 95 + $height + 55}]
    set left [expr {$mirrored ? $drain : $source}]
    set right [expr {$mirrored ? $source : $drain}]
    foreach {net sx} [list $left [expr {$x - 44}] $right [expr {$x + 44}]] {
        via1 $sx [expr {$strip_bottom + 32}]
        if {$net eq "VSS"} {
            rect metal2 [expr {$sx - 26}] $n_bottom [expr {$sx + 26}] [expr {$strip_bottom + 32}]
            via1 $sx $n_bottom
        } else {
            rect metal2 [expr {$sx - 26}] $track_y(A,$net) [expr {$sx + 26}] [expr {$strip_bottom + 32}]
            via2 $sx $track_y(A,$net)
            pin A $net $sx
        }
    }
    via1 $x $gate_y x
    rect metal2 [expr {$x - 26}] $gate_y [expr {$x + 26}] $track_y(B,$gate)
    via2 $x $track_y(B,$gate)
    pin B $gate $x
}

foreach f $p_row {
    lassign $f name type w drain gate source x mirrored
    set height [expr {int(round($w * 200))}]
    place [dict get $device_type $type] $name [expr {$x - 158}] [expr {$p_top - $height - 262}] \
        [list w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
    set strip_top [expr {$p_top - 95}]
    set gate_y [expr {$p_top - 95 - $height - 64}]
    set left [expr {$mirrored ? $drain : $source}]
    set right [expr {$mirrored ? $source : $drain}]
    foreach {net sx} [list $left [expr {$x - 44}] $right [expr {$x + 44}]] {
        via1 $sx [expr {$strip_top - 32}]
        if {$net eq "VDD"} {
            rect metal2 [expr {$sx - 26}] [expr {$strip_top - 32}] [expr {$sx + 26}] $p_top
            via1 $sx $p_top
        } else {
            rect metal2 [expr {$sx - 26}] [expr {$strip_top - 32}] [expr {$sx + 26}] $track_y(D,$net)
            via2 $sx $track_y(D,$net)
            pin D $net $sx
        }
    }
    via1 $x $gate_y x
    rect metal2 [expr {$x - 26}] $track_y(C,$gate) [expr {$x + 26}] $gate_y
    via2 $x $track_y(C,$gate)
    pin C $gate $x
}

# SUPPLY RAILS
# The guard rings' metal1 is joined into one rail on each row. The VSS rail runs out
# under both dummy columns, where it climbs to the ring.
set rail_left [expr {$left_dummy_x - 300}]
set rail_right [expr {$right_dummy_x + 300}]
rect metal1 $rail_left [expr {$n_bottom - 23}] $rail_right [expr {$n_bottom + 23}]
set p_xs {}
foreach f $p_row {
    lappend p_xs [lindex $f 6]
}
set vdd_left [expr {[tcl::mathfunc::min {*}$p_xs] - 158}]
set vdd_right [expr {[tcl::mathfunc::max {*}$p_xs] + 158}]
rect metal1 $vdd_left [expr {$p_top - 23}] $vdd_right [expr {$p_top + 23}]

# One well under the whole pfet row, because the wells of unequal neighbours leave notches.
rect nwell [expr {$vdd_left - 53}] [expr {$p_bottom - 53}] [expr {$vdd_right + 53}] [expr {$p_top + 53}]
foreach x [list $left_dummy_x $right_dummy_x] {
    rect metal1 [expr {$x - 40}] [expr {$n_bottom - 40}] [expr {$x + 40}] [expr {$n_bottom + 40}]
    via1 $x $n_bottom
    via2 $x $n_bottom
    rect metal3 [expr {$x - 40}] [expr {$n_bottom - 40}] [expr {$x + 40}] [expr {$n_bottom + 300}]
    via3 $x $n_bottom
    rect metal4 [expr {$x - 40}] [expr {$n_bottom - 40}] [expr {$x + 40}] [expr {[row_y -1] - 1500}]
}

# CHANNEL RISERS
# A net with pins in more than one channel gets a metal4 riser. Other ports are
# labelled on their tracks.
set ports {
    INP INM VCM VREFP VREFN VCMI S1P S1M G1P G1M O1P O1M P1 P1B P1D P1DB P2 P2B P2D P2DB
    SP1P SN1P SP1M SN1M CAL_SHORT RST RST_N VDD VSS
}
array set net_channels {}
foreach key [array names pins] {
    lassign [split $key ,] channel net
    lappend net_channels($net) $channel
}

set taken {}
foreach net $fixed {
    foreach x $riser_x($net) {
        lappend taken $x 320
    }
}
lappend taken $left_dummy_x 320 $right_dummy_x 320

# Other risers keep clear of the summing-node tracks near the centre, and a net with
# pins on both sides gets a mirrored pair of risers.
set keep_out 3600

proc clear_x {x} {
    global taken array_centre keep_out
    if {abs($x - $array_centre) < $keep_out} {
        return 0
    }
    foreach {other room} $taken {
        if {abs($x - $other) < $room} {
            return 0
        }
    }
    return 1
}

proc free_x {want pair} {
    global array_centre
    set step 160
    for {set k 0} {$k < 400} {incr k} {
        foreach x [list [expr {$want + $k * $step}] [expr {$want - $k * $step}]] {
            set mirror [expr {2 * $array_centre - $x}]
            if {[clear_x $x] && (!$pair || [clear_x $mirror])} {
                return $x
            }
        }
    }
    error "no room for a riser near $want"
}

foreach net [lsort [array names net_channels]] {
    if {[info exists riser_x($net)]} {
        continue
    }
    if {[llength $net_channels($net)] < 2} {
        continue
    }
    set xs {}
    foreach channel $net_channels($net) {
        lappend xs {*}$pins($channel,$net)
    }
    set xs [lsort -integer $xs]
    set low [lindex $xs 0]
    set high [lindex $xs end]
    if {$low < $array_centre && $high > $array_centre} {
        set spread {}
        foreach x $xs {
            lappend spread [expr {abs($x - $array_centre)}]
        }
        set spread [lsort -integer $spread]
        set half [lindex $spread [expr {[llength $spread] / 2}]]
        set want [expr {($array_centre - max($half, $keep_out)) / 160 * 160}]
        set x [free_x $want 1]
        set riser_x($net) [list $x [expr {2 * $array_centre - $x}]]
    } else {
        set want [expr {[lindex $xs [expr {[llength $xs] / 2}]] / 160 * 160}]
        set riser_x($net) [free_x $want 0]
    }
    foreach x $riser_x($net) {
        lappend taken $x 160
    }
}

# CHANNEL TRACKS
array set riser_bottom {}
foreach key [lsort [array names track_y]] {
    lassign [split $key ,] channel net
    set y $track_y($key)
    set xs $pins($key)
    if {[info exists riser_x($net)]} {
        foreach x $riser_x($net) {
            lappend xs $x
            via3 $x $y
        }
        if {![info exists riser_bottom($net)] || $y < $riser_bottom($net)} {
            set riser_bottom($net) $y
        }
        if {![info exists riser_top($net)] || $y > $riser_top($net)} {
            set riser_top($net) $y
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
    if {$x2 - $x1 < 300} {
        set x2 [expr {$x1 + 300}]
    }
    rect metal3 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
}

foreach net [array names riser_x] {
    foreach x $riser_x($net) {
        rect metal4 [expr {$x - 40}] [expr {$riser_bottom($net) - 60}] [expr {$x + 40}] [expr {$riser_top($net) + 60}]
    }
}

# PORT LABELS
set index 1
set spare_x [expr {$array_centre - 2000}]
foreach net $ports {
    if {$net eq "VSS"} {
        box values [expr {$rail_left}] [expr {$n_bottom - 23}] [expr {$rail_left + 100}] [expr {$n_bottom + 23}]
        label $net c metal1
    } elseif {$net eq "VDD"} {
        box values $vdd_left [expr {$p_top - 23}] [expr {$vdd_left + 100}] [expr {$p_top + 23}]
        label $net c metal1
    } elseif {[info exists riser_x($net)]} {
        set x [lindex $riser_x($net) 0]
        box values [expr {$x - 40}] [expr {$riser_bottom($net) - 60}] [expr {$x + 40}] [expr {$riser_bottom($net) + 40}]
        label $net c metal4
    } elseif {[info exists pins(A,$net)] || [info exists pins(B,$net)] || [info exists pins(C,$net)] || [info exists pins(D,$net)]} {
        foreach channel {A B C D} {
            if {[info exists track_y($channel,$net)]} {
                set x [lindex $pins($channel,$net) 0]
                set y $track_y($channel,$net)
                box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
                label $net c metal3
                break
            }
        }
    } else {
        # Phase ports that sc1 receives but does not use
        rect metal4 [expr {$spare_x - 150}] [expr {$block_bottom - 300}] [expr {$spare_x + 150}] $block_bottom
        box values [expr {$spare_x - 150}] [expr {$block_bottom - 300}] [expr {$spare_x + 150}] $block_bottom
        label $net c metal4
        incr spare_x 800
    }
    port make $index
    incr index
}

# SAVE
select top cell
save sc1
writeall force
gds write sc1.gds
quit -noprompt
