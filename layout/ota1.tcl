# ota1: telescopic cascode OTA of the first integrator (circuits/ota1.sp), drawn in Magic.
#
# Run from build/layout (see the Makefile). Writes ota1.mag, its device subcells and ota1.gds.
#
# Floorplan, bottom to top, every row centred on the pair's axis x = 0:
#   T   tail XM0, 4 units of 10/1                         D T T T T D
#   Pa  input pair, first row, units of 9/0.5             D A B B A D    A = XM1 (G1P), B = XM2 (G1M)
#   Pb  input pair, second row                            D B A A B D    (two-dimensional common centroid)
#   C   NMOS cascodes XM3 / XM4, units of 9/0.3           D A B B A D
#   SN  NMOS CMFB switches, P side left, M side mirrored right, the CMC reset switch XRC at
#       the centre and the halves of the charge dummy XS9 at both ends
#   --- n-well ---
#   SP  PMOS CMFB switches, mirrored the same way
#   RP  lvt PMOS reset switches XROP (left) and XROM (right), four fingers of 2/0.35 each
#   PC  PMOS cascodes XM5 / XM6, units of 9/0.5           D A B B A D
#   PL  PMOS loads XM7 / XM8, units of 10/0.5             D A B B A D
#   CMFB capacitors: XCCP inner, XCRP outer on the left; XCCM, XCRM their mirror images right
# D are dummies with every terminal on the row's rail (VSS or VDD). Each row sits in its own
# ring of substrate (p+) or well (n+) taps; neighbouring rows share the bar between them.
# Within a row, sources and drains go down or up on metal1 to horizontal metal2 tracks, gates to
# their own tracks on the other side; nets that join rows rise on metal3 at mirrored x, P side
# left and M side right, and reach the capacitors on metal4.

set DEV_GAP 0.6      ;# diffusion gap between units of a row
set TRK 0.8          ;# metal2 track pitch
set TRK_W 0.4        ;# metal2 track width
set RIS_W 0.4        ;# metal3 riser width

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [q $v]]um" }

# A rectangle of one layer, in microns, corners in any order
proc R {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# metal1 to metal2 via at (x, y): 0.26 um via1, metal1 pad stretched along y
proc via1 {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# A tap bar along a centre line (horizontal or vertical), 0.5 um of tap diffusion with a
# contact strip, local interconnect, mcon and metal1 along it. kind p: substrate, n: well.
proc tapbar {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    if {$y1 == $y2} {
        set a [expr {min($x1,$x2)}]; set b [expr {max($x1,$x2)}]
        R $diff [expr {$a-0.25}] [expr {$y1-0.25}] [expr {$b+0.25}] [expr {$y1+0.25}]
        R locali [expr {$a-0.165}] [expr {$y1-0.165}] [expr {$b+0.165}] [expr {$y1+0.165}]
        R $cont [expr {$a-0.085}] [expr {$y1-0.085}] [expr {$b+0.085}] [expr {$y1+0.085}]
        R viali [expr {$a-0.085}] [expr {$y1-0.085}] [expr {$b+0.085}] [expr {$y1+0.085}]
        R metal1 [expr {$a-0.165}] [expr {$y1-0.165}] [expr {$b+0.165}] [expr {$y1+0.165}]
    } else {
        set a [expr {min($y1,$y2)}]; set b [expr {max($y1,$y2)}]
        R $diff [expr {$x1-0.25}] [expr {$a-0.25}] [expr {$x1+0.25}] [expr {$b+0.25}]
        R locali [expr {$x1-0.165}] [expr {$a-0.165}] [expr {$x1+0.165}] [expr {$b+0.165}]
        R $cont [expr {$x1-0.085}] [expr {$a-0.085}] [expr {$x1+0.085}] [expr {$b+0.085}]
        R viali [expr {$x1-0.085}] [expr {$a-0.085}] [expr {$x1+0.085}] [expr {$b+0.085}]
        R metal1 [expr {$x1-0.165}] [expr {$a-0.165}] [expr {$x1+0.165}] [expr {$b+0.165}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# Device subcells from the kit's generators, one per parameter set. The geometry that the
# routing needs (contact strips and gate contacts) is read back from each saved subcell.

# Start from an empty cell: a rebuild must not paint over the ota1.mag of an earlier run.
# (Device subcells are named by their parameters, so regenerating one gives the same cell.)
file delete -force ota1.mag ota1.gds
load ota1
box 0 0 0 0

array set DEV {}
proc mkdev {key type w l nf gate} {
    global DEV
    set tc [expr {$gate eq "up" ? 1 : 0}]
    set bc [expr {$gate eq "up" ? 0 : 1}]
    magic::gencell sky130::sky130_fd_pr__$type tmp_$key w $w l $l nf $nf guard 0 topc $tc botc $bc
    set DEV($key,cell) [instance list celldef tmp_$key]
    set DEV($key,gate) $gate
    set DEV($key,nf) $nf
    select cell tmp_$key
    delete
}

# Every finger of the OTA's devices is at least 7 um wide, so it falls in the same model bin
# as the schematic's single device and as the bias block's replicas (8 and 9 um).
mkdev T  nfet_01v8     10  1    1 down
mkdev PA nfet_01v8_lvt 9   0.5  1 up
mkdev PB nfet_01v8_lvt 9   0.5  1 down
mkdev C  nfet_01v8_lvt 9   0.3  1 up
mkdev SN nfet_01v8_lvt 1   0.15 1 up
mkdev SP pfet_01v8     2   0.15 1 down
mkdev PC pfet_01v8     9   0.5  1 down
mkdev PL pfet_01v8     10  0.5  1 up
mkdev SD nfet_01v8_lvt 0.5 0.15 1 up
mkdev RP pfet_01v8_lvt 2   0.35 4 up
writeall force

proc readgeom {key} {
    global DEV
    set f [open $DEV($key,cell).mag]
    set lay ""
    array set strip {}
    set pads {}
    set dlo 1e9; set dhi -1e9; set xlo 1e9; set xhi -1e9
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> lay]} continue
        if {[lindex $line 0] ne "rect"} continue
        lassign [lrange $line 1 4] a b c d
        set a [expr {$a/200.0}]; set b [expr {$b/200.0}]; set c [expr {$c/200.0}]; set d [expr {$d/200.0}]
        if {$lay in {ndiffc pdiffc}} {
            set xc [q [expr {($a+$c)/2.0}]]
            if {[info exists strip($xc)]} {
                lassign $strip($xc) y1 y2
                set strip($xc) [list [expr {min($y1,$b)}] [expr {max($y2,$d)}]]
            } else {
                set strip($xc) [list $b $d]
            }
        }
        if {$lay eq "polycont"} { lappend pads [list [expr {$a-0.06}] [expr {$b-0.03}] [expr {$c+0.06}] [expr {$d+0.03}]] }
        if {$lay in {ndiff pdiff}} {
            set dlo [expr {min($dlo,$b)}]; set dhi [expr {max($dhi,$d)}]
            set xlo [expr {min($xlo,$a)}]; set xhi [expr {max($xhi,$c)}]
        }
    }
    close $f
    set xs [lsort -real [array names strip]]
    set DEV($key,strips) $xs
    set DEV($key,dlo) $dlo
    set DEV($key,dhi) $dhi
    set DEV($key,half) [expr {max(-$xlo,$xhi)}]
    set DEV($key,pads) $pads
    set plo 1e9; set phi -1e9; set pxl 1e9; set pxh -1e9
    foreach p $pads {
        lassign $p a b c d
        set plo [expr {min($plo,$b)}]; set phi [expr {max($phi,$d)}]
        set pxl [expr {min($pxl,$a)}]; set pxh [expr {max($pxh,$c)}]
    }
    set DEV($key,plo) $plo; set DEV($key,phi) $phi
    set DEV($key,pxl) $pxl; set DEV($key,pxh) $pxh
    # extent of the unit below and above its origin
    set DEV($key,bot) [expr {min($dlo,$plo)}]
    set DEV($key,top) [expr {max($dhi,$phi)}]
}
foreach k {T PA PB C SN SP PC PL SD RP} { readgeom $k }

# ---------------------------------------------------------------------------------------------
# Rows. A row is a list of units {name gate-net {strip nets left to right} ?device?}; name "-"
# is a dummy whose terminals all go to the rail. Units are placed at a fixed pitch about x = 0.
# A unit may name a device of its own (same gate side as the row's), else it takes the row's.

array set TRACK {}      ;# TRACK(zone,net) = y ; TRACKX(zone,net) = x points on it
array set TRACKX {}
set ZONES {}

# A zone of tracks: nets listed from the first (nearest ybase) outwards in direction dir (+1/-1).
# A name a/b is net a on the left half and net b on the right half.
proc zone {zname ybase dir nets} {
    global TRACK TRACKX TRK ZONES
    lappend ZONES $zname
    set i 0
    foreach n $nets {
        set y [expr {$ybase + $dir*$i*$TRK}]
        foreach part [split $n /] { set TRACK($zname,$part) $y; set TRACKX($zname,$part) {} }
        incr i
    }
    return [expr {$ybase + $dir*($i-1)*$TRK}]
}
proc track_point {zname net x} {
    global TRACKX
    lappend TRACKX($zname,$net) $x
}

# Place a row: key, list of units, unit pitch, origin y, the zone names below and above and the
# y of the rail bars below and above (strips and gates of dummies go there), the rail x (vertical
# bars) and the offset of gate stubs from a unit's centre.
proc row {key units pitch y0 zbelow zabove ybar_lo ybar_hi xbar stubdx} {
    global DEV TRACK
    set n [llength $units]
    set gate $DEV($key,gate)
    if {$gate eq "up"} { set zg $zabove; set zs $zbelow; set ysr $ybar_lo; set ygr $ybar_hi } \
    else { set zg $zbelow; set zs $zabove; set ysr $ybar_hi; set ygr $ybar_lo }
    set k 0
    foreach u $units {
        lassign $u name gnet snets uk
        if {$uk eq ""} { set uk $key }
        set x0 [expr {($k - ($n-1)/2.0) * $pitch}]
        set inst [expr {$name eq "-" ? "dummy_${key}_$k" : "${name}_${key}_$k"}]
        getcell $DEV($uk,cell) child 0 0 parent [um $x0] [um $y0]
        identify $inst
        # gate pads strapped on metal1
        set pyl [expr {$y0 + $DEV($uk,plo)}]; set pyh [expr {$y0 + $DEV($uk,phi)}]
        set sl [expr {$name eq "-" ? $DEV($uk,pxl) : min($DEV($uk,pxl), $stubdx-0.13)}]
        set sh [expr {$name eq "-" ? $DEV($uk,pxh) : max($DEV($uk,pxh), $stubdx+0.13)}]
        R metal1 [expr {$x0+$sl}] $pyl [expr {$x0+$sh}] $pyh
        if {$name eq "-"} {
            # dummy gate: along its pads' line to the rail bar at the row's end
            set xr [expr {$x0 < 0 ? -$xbar : $xbar}]
            R metal1 [expr {$x0+$DEV($uk,pxl)}] $pyl $xr $pyh
        } else {
            set xs [expr {$x0 + $stubdx}]
            set yt $TRACK($zg,$gnet)
            if {$gate eq "up"} { set ya $pyl } else { set ya $pyh }
            R metal1 [expr {$xs-0.13}] $ya [expr {$xs+0.13}] [expr {$yt + ($gate eq "up" ? 0.16 : -0.16)}]
            via1 $xs $yt
            track_point $zg $gnet $xs
        }
        # sources and drains
        set j 0
        foreach sx $DEV($uk,strips) {
            set net [lindex $snets $j]
            set xs [expr {$x0 + $sx}]
            if {$gate eq "up"} { set ya [expr {$y0 + $DEV($uk,dlo)}] } else { set ya [expr {$y0 + $DEV($uk,dhi)}] }
            if {$name eq "-" || $net eq "RAIL"} {
                R metal1 [expr {$xs-0.115}] $ya [expr {$xs+0.115}] $ysr
            } else {
                set yt $TRACK($zs,$net)
                R metal1 [expr {$xs-0.115}] $ya [expr {$xs+0.115}] [expr {$yt + ($gate eq "up" ? -0.16 : 0.16)}]
                via1 $xs $yt
                track_point $zs $net $xs
            }
            incr j
        }
        incr k
    }
}

# ---------------------------------------------------------------------------------------------
# Units of each row

set dm2 {- RAIL {RAIL RAIL}}
# Units of one finger; the strips of a unit on the right half are the mirror of the left's. In
# the cascode and load rows the P and M units face each other with like terminals (O1P beside
# O1M, U1P beside U1M), so each output strip has the same neighbours as its mirror.
set rowT  [list $dm2 {XM0 VBN1 {RAIL TAIL}} {XM0 VBN1 {RAIL TAIL}} \
                     {XM0 VBN1 {TAIL RAIL}} {XM0 VBN1 {TAIL RAIL}} $dm2]
set rowPa [list $dm2 {XM1 G1P {TAIL D1M}} {XM2 G1M {TAIL D1P}} \
                     {XM2 G1M {D1P TAIL}} {XM1 G1P {D1M TAIL}} $dm2]
set rowPb [list $dm2 {XM2 G1M {TAIL D1P}} {XM1 G1P {TAIL D1M}} \
                     {XM1 G1P {D1M TAIL}} {XM2 G1M {D1P TAIL}} $dm2]
set rowC  [list $dm2 {XM3 VBNC1 {D1M O1P}} {XM4 VBNC1 {O1M D1P}} \
                     {XM4 VBNC1 {D1P O1M}} {XM3 VBNC1 {O1P D1M}} $dm2]
set rowSN [list {XS9 P2B {CMC CMC} SD} {XS7 P2 {CMC RBP}} {XS5 P1 {VBP1 RBP}} {XS3N P2 {O1P RTP}} \
                {XS1N P1 {VCM RTP}} {XRC RST {VBP1 CMC} SD} {XS2N P1 {RTM VCM}} {XS4N P2 {RTM O1M}} \
                {XS6 P1 {RBM VBP1}} {XS8 P2 {RBM CMC}} {XS9 P2B {CMC CMC} SD}]
set rowSP [list {XS3P P2B {O1P RTP}} {XS1P P1B {VCM RTP}} {XS2P P1B {RTM VCM}} {XS4P P2B {RTM O1M}}]
set rowRP [list {XROP RST_N {VCM O1P VCM O1P VCM}} {XROM RST_N {VCM O1M VCM O1M VCM}}]
set rowPC [list $dm2 {XM5 VBPC1 {U1P O1P}} {XM6 VBPC1 {O1M U1M}} \
                     {XM6 VBPC1 {U1M O1M}} {XM5 VBPC1 {O1P U1P}} $dm2]
set rowPL [list $dm2 {XM7 CMC {RAIL U1P}} {XM8 CMC {U1M RAIL}} \
                     {XM8 CMC {RAIL U1M}} {XM7 CMC {U1P RAIL}} $dm2]

proc pitch_of {key} { global DEV DEV_GAP; return [q [expr {2*$DEV($key,half) + $DEV_GAP}]] }
proc halfw {key units} { global DEV; return [expr {([llength $units]-1)/2.0*[pitch_of $key] + $DEV($key,half)}] }
set SWP 1.2   ;# switch pitch
set xmax 0
foreach {k r} [list T $rowT PA $rowPa C $rowC PC $rowPC PL $rowPL] { set xmax [expr {max($xmax,[halfw $k $r])}] }
set XBAR [q [expr {$xmax + 1.0}]]   ;# vertical tap bars

# ---------------------------------------------------------------------------------------------
# Vertical plan. Each zone holds its tracks; 0.75 um from a tap bar to the nearest track,
# 0.55 um from a device's edge to its nearest track.

proc dev_origin_above {key yedge} { global DEV; return [q [expr {$yedge - $DEV($key,bot)}]] }
proc dev_top {key y0} { global DEV; return [expr {$y0 + $DEV($key,top)}] }

set yb0 0.0
zone zT_lo [expr {$yb0+0.75}] 1 {VBN1}
set yT [dev_origin_above T [expr {$TRACK(zT_lo,VBN1) + 0.55}]]
set e [zone zT_hi [expr {[dev_top T $yT]+0.55}] 1 {TAIL}]
set yb1 [q [expr {$e + 0.75}]]
set e [zone zPa_lo [expr {$yb1+0.75}] 1 {TAIL D1P D1M}]
set yPa [dev_origin_above PA [expr {$e + 0.55}]]
set e [zone zG [expr {[dev_top PA $yPa]+0.55}] 1 {G1P G1M}]
set yPb [dev_origin_above PB [expr {$e + 0.55}]]
set e [zone zPb_hi [expr {[dev_top PB $yPb]+0.55}] 1 {D1P D1M TAIL}]
set yb2 [q [expr {$e + 0.75}]]
set e [zone zC_lo [expr {$yb2+0.75}] 1 {D1P O1M O1P D1M}]
set yC [dev_origin_above C [expr {$e + 0.55}]]
set e [zone zC_hi [expr {[dev_top C $yC]+0.55}] 1 {VBNC1}]
set yb3 [q [expr {$e + 0.75}]]
set e [zone zSN_lo [expr {$yb3+0.75}] 1 {O1P/O1M CMC VBP1 VCM RBP/RBM RTP/RTM}]
set ySN [dev_origin_above SN [expr {$e + 0.55}]]
set e [zone zSN_hi [expr {[dev_top SN $ySN]+0.55}] 1 {P1 P2 P2B RST}]
set yb4 [q [expr {$e + 0.75}]]
# n-well region
set yb5 [q [expr {$yb4 + 2.5}]]
set e [zone zSP_lo [expr {$yb5+0.75}] 1 {P2B P1B}]
set ySP [dev_origin_above SP [expr {$e + 0.55}]]
set e [zone zSP_hi [expr {[dev_top SP $ySP]+0.55}] 1 {RTP/RTM VCM O1P/O1M}]
set yb6 [q [expr {$e + 0.75}]]
set e [zone zRP_lo [expr {$yb6+0.75}] 1 {O1P/O1M VCM}]
set yRP [dev_origin_above RP [expr {$e + 0.55}]]
set e [zone zRP_hi [expr {[dev_top RP $yRP]+0.55}] 1 {RST_N}]
set yb6r [q [expr {$e + 0.75}]]
set e [zone zPC_lo [expr {$yb6r+0.75}] 1 {VBPC1}]
set yPC [dev_origin_above PC [expr {$e + 0.55}]]
set e [zone zPC_hi [expr {[dev_top PC $yPC]+0.55}] 1 {U1M O1M O1P U1P}]
set yb7 [q [expr {$e + 0.75}]]
set e [zone zPL_lo [expr {$yb7+0.75}] 1 {U1M U1P}]
set yPL [dev_origin_above PL [expr {$e + 0.55}]]
set e [zone zPL_hi [expr {[dev_top PL $yPL]+0.55}] 1 {CMC}]
set yb8 [q [expr {$e + 0.75}]]

# ---------------------------------------------------------------------------------------------
# Devices

row T  $rowT  [pitch_of T]  $yT  zT_lo  zT_hi  $yb0 $yb1 $XBAR 0
row PA $rowPa [pitch_of PA] $yPa zPa_lo zG     $yb1 0    $XBAR -0.3
row PB $rowPb [pitch_of PA] $yPb zG     zPb_hi 0    $yb2 $XBAR 0.3
row C  $rowC  [pitch_of C]  $yC  zC_lo  zC_hi  $yb2 $yb3 $XBAR 0
row SN $rowSN $SWP          $ySN zSN_lo zSN_hi $yb3 $yb4 $XBAR 0
row SP $rowSP $SWP          $ySP zSP_lo zSP_hi $yb5 $yb6 $XBAR 0
row RP $rowRP [pitch_of RP] $yRP zRP_lo zRP_hi $yb6 $yb6r $XBAR 0
row PC $rowPC [pitch_of PC] $yPC zPC_lo zPC_hi $yb6r $yb7 $XBAR 0
row PL $rowPL [pitch_of PL] $yPL zPL_lo zPL_hi $yb7 $yb8 $XBAR 0

# Tap rings: substrate ladder around the NMOS rows, well ladder around the PMOS rows
foreach yb [list $yb0 $yb1 $yb2 $yb3 $yb4] { tapbar p [expr {-$XBAR}] $yb $XBAR $yb }
foreach xb [list [expr {-$XBAR}] $XBAR] { tapbar p $xb $yb0 $xb $yb4 }
foreach yb [list $yb5 $yb6 $yb6r $yb7 $yb8] { tapbar n [expr {-$XBAR}] $yb $XBAR $yb }
foreach xb [list [expr {-$XBAR}] $XBAR] { tapbar n $xb $yb5 $xb $yb8 }
R nwell [expr {-$XBAR-0.6}] [expr {$yb5-0.6}] [expr {$XBAR+0.6}] [expr {$yb8+0.6}]

# ---------------------------------------------------------------------------------------------
# CMFB capacitors above the rows. Left: XCCP inner, XCRP outer, bottom-plate strip facing the
# axis; right: XCCM, XCRM, the mirror images.

magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp_cc w 7 l 7
set CELL_CC [instance list celldef tmp_cc]
select cell tmp_cc; delete
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp_cr w 5 l 5
set CELL_CR [instance list celldef tmp_cr]
select cell tmp_cr; delete

# In each unit's own coordinates (unflipped): bottom-plate strip centre x, top-plate centre x,
# metal3 half width and half height (5 x 5 and 7 x 7 units of the kit's generator)
set CR_STRIP 3.17;  set CR_BODY -0.73; set CR_M3X 3.43; set CR_M3Y 2.70
set CC_STRIP 4.17;  set CC_BODY -0.73; set CC_M3X 4.43; set CC_M3Y 3.70
set CR_TOPY 2.305;  set CC_TOPY 3.305  ;# top-plate metal4 half height
set CR_STRY 2.64;   set CC_STRY 3.64   ;# bottom-plate strip half height

set C0 [q [expr {$XBAR + 1.5}]]       ;# first riser column, |x|
set xCMC [q [expr {$C0 + 2.5}]]       ;# XCCP strip
set xCC  [q [expr {$xCMC + $CC_STRIP}]]   ;# |x| of XCCP origin (the unit is at -xCC)
set xO1  [q [expr {$xCC - $CC_BODY}]]
set xCR  [q [expr {$xCC + $CC_M3X + 2.5 + $CR_M3X}]]
set xRBP [q [expr {$xCR - $CR_STRIP}]]
set xRTP [q [expr {$xCR - $CR_BODY}]]

set yVIA3 [q [expr {$yb8 + 1.5}]]
set yCAP  [q [expr {$yVIA3 + 3.0 + $CC_M3Y}]]   ;# centre line of the capacitors

getcell $CELL_CR child 0 0 parent [um [expr {-$xCR}]] [um $yCAP]
identify XCRP
getcell $CELL_CC child 0 0 parent [um [expr {-$xCC}]] [um $yCAP]
identify XCCP
getcell $CELL_CR h child 0 0 parent [um $xCR] [um $yCAP]
identify XCRM
getcell $CELL_CC h child 0 0 parent [um $xCC] [um $yCAP]
identify XCCM

# ---------------------------------------------------------------------------------------------
# Risers on metal3 (x > 0 for the second net of a pair, mirrored)

proc riser {net x conns {cap_y {}}} {
    global TRACK RIS_W yVIA3
    set ys {}
    foreach z $conns {
        set y $TRACK($z,$net)
        via2 $x $y
        track_point $z $net $x
        lappend ys $y
    }
    if {$cap_y ne ""} {
        lappend ys $yVIA3
        via3 $x $yVIA3
        R metal4 [expr {$x-0.2}] $yVIA3 [expr {$x+0.2}] $cap_y
    }
    set lo [::tcl::mathfunc::min {*}$ys]; set hi [::tcl::mathfunc::max {*}$ys]
    R metal3 [expr {$x-$RIS_W/2}] [expr {$lo-0.2}] [expr {$x+$RIS_W/2}] [expr {$hi+0.2}]
}

set xA $C0
set xB [q [expr {$C0 + 1.0}]]
foreach side {-1 1} {
    set P [expr {$side < 0}]
    riser TAIL [expr {$side*$xA}] {zT_hi zPa_lo zPb_hi}
    riser VCM  [expr {$side*$xA}] {zSN_lo zSP_hi zRP_lo}
    riser [expr {$P ? "D1M" : "D1P"}] [expr {$side*$xB}] {zPa_lo zPb_hi zC_lo}
    riser [expr {$P ? "U1P" : "U1M"}] [expr {$side*$xB}] {zPC_hi zPL_lo}
    # capacitors: bottom plates enter their strip from below, top plates their body
    riser [expr {$P ? "RBP" : "RBM"}] [expr {$side*$xRBP}] {zSN_lo} [expr {$yCAP - $CR_STRY + 0.3}]
    riser [expr {$P ? "RTP" : "RTM"}] [expr {$side*$xRTP}] {zSN_lo zSP_hi} [expr {$yCAP - $CR_TOPY + 0.5}]
    riser CMC [expr {$side*$xCMC}] {zSN_lo zPL_hi} [expr {$yCAP - $CC_STRY + 0.3}]
    riser [expr {$P ? "O1P" : "O1M"}] [expr {$side*$xO1}] {zC_lo zSN_lo zSP_hi zRP_lo zPC_hi} [expr {$yCAP - $CC_TOPY + 0.5}]
}
# P2B reaches the charge dummy below the n-well
riser P2B $xB {zSN_hi zSP_lo}

# ---------------------------------------------------------------------------------------------
# Tracks: each from its leftmost to its rightmost point. Gate and bias tracks that end in a port
# run out past the left bar (G1M past the right bar, mirroring G1P).

set PORT_END [q [expr {$XBAR + 0.5}]]
foreach n {VBN1 VBNC1 VBPC1 P1 P2 P1B P2B VBP1 RST RST_N} {
    foreach z $ZONES {
        if {[info exists TRACK($z,$n)]} { track_point $z $n [expr {-$PORT_END}] }
    }
}
foreach n {G1P G1M} { track_point zG $n [expr {-$PORT_END}]; track_point zG $n $PORT_END }

foreach key [array names TRACKX] {
    set xs $TRACKX($key)
    if {[llength $xs] == 0} continue
    set y $TRACK($key)
    set lo [::tcl::mathfunc::min {*}$xs]; set hi [::tcl::mathfunc::max {*}$xs]
    R metal2 [expr {$lo-0.3}] [expr {$y-$TRK_W/2}] [expr {$hi+0.3}] [expr {$y+$TRK_W/2}]
}

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order

proc port_on_track {name zone side} {
    global TRACK TRACKX TRK_W
    set y $TRACK($zone,$name)
    set xs $TRACKX($zone,$name)
    if {$side < 0} { set x [::tcl::mathfunc::min {*}$xs] } else { set x [::tcl::mathfunc::max {*}$xs] }
    label_port $name metal2 [expr {$x-0.3}] [expr {$y-$TRK_W/2}] [expr {$x+0.1}] [expr {$y+$TRK_W/2}]
}
proc port_on_riser {name x y} {
    label_port $name metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

port_on_track G1P zG -1
port_on_track G1M zG 1
port_on_riser O1P [expr {-$xO1}] $TRACK(zPC_hi,O1P)
port_on_riser O1M $xO1 $TRACK(zPC_hi,O1M)
port_on_track VCM zSN_lo -1
port_on_track VBN1 zT_lo -1
port_on_track VBNC1 zC_hi -1
port_on_track VBPC1 zPC_lo -1
port_on_track VBP1 zSN_lo -1
port_on_track CMC zPL_hi -1
port_on_track P1 zSN_hi -1
port_on_track P1B zSP_lo -1
port_on_track P2 zSN_hi -1
port_on_track P2B zSP_lo -1
port_on_track RST zSN_hi -1
port_on_track RST_N zRP_hi -1
label_port VDD metal1 [expr {-1.0}] [expr {$yb8-0.165}] 1.0 [expr {$yb8+0.165}]
label_port VSS metal1 [expr {-1.0}] [expr {$yb0-0.165}] 1.0 [expr {$yb0+0.165}]

select top cell
writeall force
gds write ota1.gds
puts "ota1: [box values] (internal units), XBAR $XBAR, top bar $yb8"
quit -noprompt
