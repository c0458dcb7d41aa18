# resonator1: the first resonator drawn (cells A1 and B1 of the SPICE level, their OTA copies,
# switches and the common-centroid array of 22 Cu1 units), with the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/resonator1.tcl
# writes build/layout/resonator1.mag and .gds. Every size and net sits in the tables below, so that
# following a new netlist is an edit of the tables. Coordinates in um; A1 below the array, B1 above.

# ---------------------------------------------------------------- tables
# Unit capacitor Cu1 (cap_mim_m3_1): 2 fF/um^2 (27.24 + 0.15)^2 = 1.5 pF.
set CU 27.24
# Array grid: 6 x 4 active places inside a ring of dummies (8 x 6 in all).
#   PX: unit 29.1 wide + 8.0 channel for four met4 bottom-plate lines (0.8 wide, 1.6 pitch)
#   PY: unit 27.64 tall + 3.0 gap (met3 plates, room for dummy bridges)
set PX 37.1
set PY 30.64
set NCOL 6
set NROW 4

# Active places, bottom row first, left to right. Common centroid: a place and its point
# reflection (ac, ar) -> (5-ac, 3-ar) hold the two units of a 2Cu group, or the P and N units
# of a Cu term, so every group and every P/N pair has its centroid at the array's centre.
set PLACES {
    {A2P AYN A3P A3N AYP A2N}
    {DUM AXP BIP ADP B3P B2P}
    {B2N B3N ADN BIN AXN DUM}
    {A2N AYP A3N A3P AYN A2P}
}
# Unit -> {top plate, bottom plate, cell}. The top plate comes first (sky130 MIM in LVS).
# A1 (delay_a): Cx, Cd, Cy = 2Cu, C3 = 2Cu crossed, C2 = 2Cu; B1 (delay_b): Cin, C3, C2.
array set UNIT {
    AXP {A1_TP  A1_BXP A}   AXN {A1_TN  A1_BXN A}
    ADP {A1_TP  DP     A}   ADN {A1_TN  DN     A}
    AYP {A1_TP  A1_BYP A}   AYN {A1_TN  A1_BYN A}
    A3P {A1_TP  A1_B3P A}   A3N {A1_TN  A1_B3N A}
    A2P {A1_SP  AP     A}   A2N {A1_SN  AN     A}
    BIP {B1_TP  B1_BIP B}   BIN {B1_TN  B1_BIN B}
    B3P {B1_TP  B1_B3P B}   B3N {B1_TN  B1_B3N B}
    B2P {B1_SP  YP     B}   B2N {B1_SN  YN     B}
}
# Bus order under (A) and over (B) the array: bottom plates on met3, top plates on met4.
set BOTBUS(A) {A1_BXP A1_BXN DP DN A1_BYP A1_BYN A1_B3P A1_B3N AP AN}
set TOPBUS(A) {A1_TP A1_TN A1_SP A1_SN}
set BOTBUS(B) {B1_BIP B1_BIN B1_B3P B1_B3N YP YN}
set TOPBUS(B) {B1_TP B1_TN B1_SP B1_SN}

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via3 (m3-m4), 0.8 square, metals around it
proc v3 {x y} {
    rect m3 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect m4 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect via3 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
}
# via4 (m4-m5), 1.6 square (cut 0.8, met5 enclosure 0.31)
proc v4 {x y} {
    rect m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
}
# one generated device, its bounding box's lower-left corner put at (x, y); returns its bbox
proc place {def x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def
    set b [box values]
    set dx [expr {$x - [lindex $b 0]}]
    set dy [expr {$y - [lindex $b 1]}]
    move e ${dx}um
    move n ${dy}um
    return [box values]
}
# the cell definition that the kit's generator writes for one set of parameters
proc gendef {dev args} {
    set before [cellname list children resonator1]
    box -3000um -3000um -3000um -3000um
    eval magic::gencell sky130::$dev [list tmp] $args
    set def ""
    foreach c [cellname list children resonator1] { if {[lsearch -exact $before $c] < 0} { set def $c } }
    # the instance it placed goes; the definition stays for place
    select cell tmp
    delete
    return $def
}

# ---------------------------------------------------------------- start
drc off
snap internal
units microns
crashbackups stop
cellname rename (UNNAMED) resonator1
load resonator1

# ---------------------------------------------------------------- capacitor array
set CAP [gendef sky130_fd_pr__cap_mim_m3_1 w $CU l $CU nx 1 ny 1]
# unit geometry from its lower-left corner: met3 plate 29.1 x 27.64, top-plate met4 inside
set UW 29.1
set UH 27.64
set VSSNETS {}
for {set c 0} {$c < $NCOL + 2} {incr c} {
    for {set r 0} {$r < $NROW + 2} {incr r} {
        set x [expr {$c * $PX}]
        set y [expr {$r * $PY}]
        place $CAP $x $y
        set ac [expr {$c - 1}]
        set ar [expr {$r - 1}]
        set name DUM
        if {$ac >= 0 && $ac < $NCOL && $ar >= 0 && $ar < $NROW} {
            set name [lindex $PLACES $ar $ac]
        }
        if {$name eq "DUM"} {
            # dummy: top plate joined to bottom plate, plates joined to the ring (VSS)
            rect m4 [expr {$x+26.5}] [expr {$y+0.4}] [expr {$x+28.9}] [expr {$y+27.2}]
            continue
        }
        lassign $UNIT($name) top bot cell
        set k $ar
        set yc [expr {$y + $UH/2}]
        # bottom plate: met3 jumper into the channel, via3 onto its met4 line
        set lx [expr {$x + $UW + 1.0 + $k*1.6 + 0.4}]
        rect m3 [expr {$x+$UW-1.0}] [expr {$yc-0.5}] [expr {$lx+0.5}] [expr {$yc+0.5}]
        v3 $lx $yc
        # top plate: via4 onto its met5 track over the column
        set tx [expr {$x + 2.4 + $k*6.0}]
        v4 $tx $yc
        lappend LINES [list $cell $bot $lx $yc m4]
        lappend LINES [list $cell $top $tx $yc m5]
    }
}
# dummy ring: met3 bridges between neighbouring dummies
set XR [expr {($NCOL+1)*$PX}]
set YT [expr {($NROW+1)*$PY}]
for {set c 0} {$c <= $NCOL} {incr c} {
    foreach y [list 0 $YT] {
        rect m3 [expr {$c*$PX + $UW - 1}] [expr {$y+2}] [expr {($c+1)*$PX + 1}] [expr {$y+$UH-2}]
    }
}
for {set r 0} {$r <= $NROW} {incr r} {
    foreach x [list 0 $XR] {
        rect m3 [expr {$x+2}] [expr {$r*$PY + $UH - 1}] [expr {$x+$UW-2}] [expr {($r+1)*$PY + 1}]
    }
}

# ---------------------------------------------------------------- buses over and under the array
# A1's lines run down to buses under the array, B1's up to buses over it: bottom plates first
# (met3, 2.0 pitch), then top plates (met4, 3.0 pitch) past the ends of the met4 lines.
set ARRW [expr {$XR + $UW}]
set ARRH [expr {$YT + $UH}]
foreach side {A B} {
    set i 0
    foreach n $BOTBUS($side) {
        if {$side eq "A"} { set by [expr {-4.0 - 2.0*$i}] } else { set by [expr {$ARRH + 4.0 + 2.0*$i}] }
        set BUSY($n) $by
        set BUSL($n) m3
        incr i
    }
    set base [expr {4.0 + 2.0*[llength $BOTBUS($side)] + 2.0}]
    set i 0
    foreach n $TOPBUS($side) {
        if {$side eq "A"} { set by [expr {-$base - 3.0*$i}] } else { set by [expr {$ARRH + $base + 3.0*$i}] }
        set BUSY($n) $by
        set BUSL($n) m4
        incr i
    }
}
# each bus spans its lines
foreach l $LINES {
    lassign $l cell net x y layer
    lappend XS($net) $x
}
foreach l $LINES {
    lassign $l cell net x y layer
    set by $BUSY($net)
    if {$layer eq "m4"} {
        # bottom plate: met4 line to its met3 bus
        if {$by < $y} { rect m4 [expr {$x-0.4}] [expr {$by-0.5}] [expr {$x+0.4}] $y } \
        else          { rect m4 [expr {$x-0.4}] $y [expr {$x+0.4}] [expr {$by+0.5}] }
        v3 $x $by
    } else {
        # top plate: met5 track to its met4 bus
        if {$by < $y} { rect m5 [expr {$x-0.8}] [expr {$by-0.8}] [expr {$x+0.8}] $y } \
        else          { rect m5 [expr {$x-0.8}] $y [expr {$x+0.8}] [expr {$by+0.8}] }
        v4 $x $by
    }
}
foreach net [array names XS] {
    set xs [lsort -real $XS($net)]
    set x1 [expr {[lindex $xs 0] - 1.0}]
    set x2 [expr {[lindex $xs end] + 1.0}]
    set by $BUSY($net)
    if {$BUSL($net) eq "m3"} {
        rect m3 $x1 [expr {$by-0.5}] $x2 [expr {$by+0.5}]
    } else {
        rect m4 $x1 [expr {$by-0.8}] $x2 [expr {$by+0.8}]
    }
}

# ---------------------------------------------------------------- write
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write resonator1.gds
puts "resonator1: [box values]"
quit -noprompt
