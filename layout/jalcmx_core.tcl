# jalcmx core layout

# List every device with its size and nets
# MOS: drain gate source bulk, with units the gate fingers. cmim: top and bottom plate, with units
# the unit capacitors. rppd: its two ends and body. Only the P side of a mirrored pair is listed.
set table {
    MT       pmos  106    1     12  TAIL   VBP    VDD    VDD
    M1       pmos  48     0.3   6   FP     XN     TAIL   TAIL
    M2       pmos  48     0.3   6   FN     XP     TAIL   TAIL
    MTC      pmos  160    1     16  TAILC  VBP    VDD    VDD
    MC1      pmos  96     0.3   12  DC     VCTRL  TAILC  TAILC
    MC2      pmos  48     0.3   6   FP     VBCM   TAILC  TAILC
    MC3      pmos  48     0.3   6   FN     VBCM   TAILC  TAILC
    MCD      nmos  64     3     8   DC     DC     VSS    VSS
    MS1      nmos  116    3     12  FP     VBN    VSS    VSS
    MS2      nmos  116    3     12  FN     VBN    VSS    VSS
    ML1      pmos  53     1     6   LP     VBP    VDD    VDD
    ML2      pmos  53     1     6   LN     VBP    VDD    VDD
    MNC1     nmos  28.5   0.5   4   AP     VBNC   FP     VSS
    MPC1     pmos  47.5   0.5   4   AP     VBPC   LP     VDD
    MN2P     nmos  5      0.2   10  AMPP   AP     VSS    VSS
    MP2P     pmos  16     0.2   10  AMPP   GPP    VDD    VDD
    MPDP     nmos  0.5    0.13  1   AP     PD     VSS    VSS
    MPUP     pmos  0.5    0.13  1   GPP    PDB    VDD    VDD
    MLS1P    nmos  0.5    0.13  1   LAP    P1H    AP     VSS
    MLS2P    nmos  0.5    0.13  1   LAP    P2H    VBNS   VSS
    MLS3P    nmos  0.5    0.13  1   LBP    P2H    AP     VSS
    MLS4P    nmos  0.5    0.13  1   LBP    P1H    VBNS   VSS
    MLS5P    nmos  0.5    0.13  1   HAP    P1H    GPP    VSS
    MLS6P    nmos  0.5    0.13  1   HAP    P2H    VBPS   VSS
    MLS7P    nmos  0.5    0.13  1   HBP    P2H    GPP    VSS
    MLS8P    nmos  0.5    0.13  1   HBP    P1H    VBPS   VSS
    RZ0P     rppd  1      0.62   1   AP     YP     VSS    -
    RZAP     rppd  1      7.5    1   YP     ZP     VSS    -
    CMAP     cmim  17.25  17.25 1   ZP     AMPP   -      -
    RZBP     rppd  1      12.5   1   ZBP    YBP    VSS    -
    CMBP     cmim  17.25  17.25 1   ZBP    AMPP   -      -
    MSBP     nmos  10     0.13  2   YBP    MGB    YP     VSS
    RZCP     rppd  1      6.25   1   ZCP    YCP    VSS    -
    CMCP     cmim  24.4   24.4  1   ZCP    AMPP   -      -
    MSCP     nmos  20     0.13  4   YCP    MGC    YP     VSS
    CLSP     cmim  18.2   18.2  1   GPP    AP     -      -
    CRAP     cmim  9.1    9.1   1   HAP    LAP    -      -
    CRBP     cmim  9.1    9.1   1   HBP    LBP    -      -
    CCP      cmim  11.5   11.5  1   VCTRL  OUTP   -      -
    CRAPC    cmim  5.1    5.1   1   RAPC   RAPO   -      -
    CRBPC    cmim  5.1    5.1   1   RBPC   RBPO   -      -
    MRAP1N   nmos  0.5    0.13  1   RAPO   P1     OUTP   VSS
    MRAP1P   pmos  1      0.13  1   OUTP   P1B    RAPO   VDD
    MRAP2N   nmos  0.5    0.13  1   RAPO   P2     VCM    VSS
    MRAP2P   pmos  1      0.13  1   VCM    P2B    RAPO   VDD
    MRAP3    nmos  0.5    0.13  1   RAPC   P1     VCTRL  VSS
    MRAP4    nmos  0.5    0.13  1   RAPC   P2     VBCM   VSS
    MRBP1N   nmos  0.5    0.13  1   RBPO   P2     OUTP   VSS
    MRBP1P   pmos  1      0.13  1   OUTP   P2B    RBPO   VDD
    MRBP2N   nmos  0.5    0.13  1   RBPO   P1     VCM    VSS
    MRBP2P   pmos  1      0.13  1   VCM    P1B    RBPO   VDD
    MRBP3    nmos  0.5    0.13  1   RBPC   P2     VCTRL  VSS
    MRBP4    nmos  0.5    0.13  1   RBPC   P1     VBCM   VSS
    C1P      cmim  9.075  9.075 1   TP     B1P    -      -
    C2P      cmim  9.075  9.075 1   TP     B2P    -      -
    C3P      cmim  9.075  9.075 2   TP     B3P    -      -
    C4P      cmim  9.075  9.075 4   TP     B4P    -      -
    CHP      cmim  9.075  9.075 2   HP     OUTP   -      -
    CD       cmim  9.075  9.075 22  VSS    VSS    -      -
}

# Place the rows, bottom first
# A row holds the devices centred on the axis, then the P-side devices from the axis outward to
# the left, which are mirrored to the right. A list of devices shares one diffusion. The nulling
# resistors and Miller switches share the row of the largest Miller capacitor, whose height
# leaves each resistor about 10 um to grow without moving any other row.
set floorplan {
    gain
    {{} {CMAP CMBP CLSP CCP}}
    {{} {RZ0P RZAP RZBP MSBP RZCP MSCP CMCP}}
    {{} {CRAP CRBP}}
    {{} {{MLS1P MLS2P MLS4P MLS3P} {MLS5P MLS6P MLS8P MLS7P} {MRAP1N MRAP2N MRBP2N MRBP1N} {MRAP1P MRAP2P MRBP2P MRBP1P} CRAPC {MRAP3 MRAP4} {MRBP4 MRBP3} CRBPC}}
    {{{MS1 MS2}} {MNC1 MN2P MPDP}}
    {{{MC1 MC2 MC3} MCD} {}}
    {{MTC} {}}
    {{{M1 M2}} {}}
    {{MT} {}}
    {{{ML1 ML2}} {MPC1 MP2P MPUP}}
}

# Set the gain array, the guarded pair, the raised capacitors, the channel order, the fenced and
# shielded nets and the mirrored nets
# Any capacitance from a summing node to one group's bottom plate changes the gain of each code
# by a different amount, so the summing nodes run at the middle of the array channels with a
# free track on each side and a shield beyond the outer one, and their trunks beside the array
# behind a VSS guard. They then reach the group plates only inside the unit cells, in
# proportion to each group's units. The amplifier outputs run at the middle of the Miller
# channels, which keeps them from lying along one segment's nulling node. The hold node runs beside its own Ch plate at the output, so
# that no new input sample couples into the held charge. Any capacitance on a refresh
# capacitor's VCTRL-side plate other than to its own other plate multiplies every offset of the
# control path, because the plate carries it from VBCM to VCTRL at each bank swap. The refresh
# capacitors are therefore raised into their switches' channel, bank A's VCTRL-side plates run
# at the middle of each channel, beside their mirror twin, which swings with them, and their
# own other plate, and bank B's run beside their own other plate and the closing shield. The
# shielded nets are the bias lines, because a clock edge coupled into VBP recovers only through
# the gate capacitance of every current source, over about 20 ns, and the CMFB reference, which
# the banks sample in one phase and the control pair uses in the other.
set gain {columns 5 side {C4P C3P C1P C2P} centre CHP dummy CD}
set guarded {M1 M2}
set raised {CRAPC CRBPC}
set sequence {RAPC RAPO AMPP TP B4P B3P B2P B1P OUTP HP ZP ZBP YBP ZCP YCP YP AP LAP HAP HBP LBP GPP RBPO RBPC}
set fenced {TP}
set shielded {VBCM VBP VBPC VBN VBNC VBNS VBPS}
set pairs {
    XN XP  AMPP AMPN  OUTP OUTN  B1P B1N  B2P B2N  B3P B3N  B4P B4N  TP TN  HP HN  AP AN  GPP GPN
    FP FN  LP LN  ZP ZN  ZBP ZBN  ZCP ZCN  YP YN  YBP YBN  YCP YCN  HAP HAN  LAP LAN  HBP HBN  LBP LBN
    RAPC RANC  RAPO RANO  RBPC RBNC  RBPO RBNO
}
set ports {XP XN AMPP AMPN OUTP OUTN B1P B2P B3P B4P B1N B2N B3N B4N TP TN HP HN VCTRL VCM VBCM
    VBP VBPC VBN VBNC VBNS VBPS P1 P1B P2 P2B P1H P2H PD PDB MGB MGC AP AN GPP GPN VDD VSS TAIL ZP ZN ZBP ZBN
    ZCP ZCN HAP LAP HBP LBP HAN LAN HBN LBN RAPC RAPO RANC RANO RBPC RBPO RBNC RBNO YP YN YBP YBN YCP YCN}
set probes {FP FN LP LN TAILC}

# Set the wiring pitch and clearances (um)
set pitch 0.8
set wire 0.5
set gap 2.0
set clearance 1.2
set top jalcmx_core

# Read the table
foreach {name kind w l units a b c d} $table {
    dict set devices $name [dict create kind $kind w $w l $l units $units nets [list $a $b $c $d]]
}
proc field {name key} { dict get $::devices $name $key }
foreach {left right} $pairs { dict set mirror $left $right; dict set mirror $right $left; dict set hand $left -1; dict set hand $right 1 }
proc mirrored {net} { expr {[dict exists $::mirror $net] ? [dict get $::mirror $net] : $net} }
# Order the nets of a channel as mirror images about its middle
# The shared nets come first, then VSS or a shield track (|) that parts them from the pairs. The
# pairs follow, right-hand nets in reverse and left-hand nets in order, so that each net of a
# pair has the mirror image of its partner's neighbours, and a shield track closes the pairs
# where a separator opens them. Pairs follow the channel order, each fenced pair has a free
# track (.) on each side of both nets and a shield beyond, and each shielded shared net runs
# between two shield tracks. A shield or a free track counts as a track.
proc precedes {first second} {
    set rank [lmap net [list $first $second] {
        set key [expr {[dict exists $::hand $net] && [dict get $::hand $net] > 0 ? [mirrored $net] : $net}]
        set at [lsearch $::sequence $key]
        expr {$at < 0 ? [llength $::sequence] : $at}
    }]
    expr {[lindex $rank 0] != [lindex $rank 1] ? [lindex $rank 0] - [lindex $rank 1] : [string compare $first $second]}
}
proc arrange {nets} {
    set shared {}
    set fenced {}
    set keys {}
    foreach net $nets {
        if {$net eq "VSS"} { continue }
        if {[dict exists $::hand $net]} {
            lappend keys [expr {[dict get $::hand $net] < 0 ? $net : [mirrored $net]}]
        } elseif {$net in $::shielded} {
            lappend fenced | $net
        } else {
            lappend shared $net
        }
    }
    set keys [concat {*}[lmap key [lsort -unique -command precedes $keys] {expr {$key in $::fenced ? [list . $key . . |] : $key}}]]
    set order [concat $shared $fenced]
    if {"VSS" in $nets} { lappend order VSS } elseif {$fenced ne {} || ($shared ne {} && $keys ne {})} { lappend order | }
    set opened [expr {$order ne {}}]
    foreach key [lreverse $keys] { if {$key in {. |} || [mirrored $key] in $nets} { lappend order [mirrored $key] } }
    foreach key $keys { if {$key in {. |} || $key in $nets} { lappend order $key } }
    if {$keys ne {} && $opened} { lappend order | }
    return $order
}
proc snap {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

# Draw on the current cell
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
# The via generators read the box in internal units.
proc via {kind x y {half 0.1}} {
    set saved [units]
    units internal
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    if {$kind eq "via1"} { sg13g2::via1_draw horz } else { sg13g2::${kind}_draw }
    units {*}$saved
}
proc spot {label} { findlabel $label; lrange [box values] 0 1 }
proc bounds {} { select top cell; box values }
proc finish {cell terms} {
    set area [bounds]
    erase labels
    dict create cell $cell bounds $area terms $terms
}

# Order array units about the centre
# Odd unit counts come in pairs, which swap places across the centre.
proc centroid {names} {
    set slots {}
    set odd {}
    foreach name $names {
        set units [expr {[field $name units] / 2}]
        if {[llength $names] == 1} { return [lrepeat $units $name] }
        set half [expr {$units / 2}]
        if {$units % 2} {
            lappend odd $name
            if {[llength $odd] % 2} { incr half }
        }
        for {set k 0} {$k < $half} {incr k} { lappend slots [list [expr {($k + 0.5) / $half}] $name] }
    }
    if {[llength $odd] % 2} { error "array [join $names] has an unpaired odd unit count" }
    set left [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
    set right {}
    foreach name [lreverse $left] {
        set at [lsearch $odd $name]
        lappend right [expr {$at < 0 ? $name : [lindex $odd [expr {$at ^ 1}]]}]
    }
    concat $left $right
}

# Draw one diffusion of MOS fingers
# The generator's own vias are left out, and its guard ring moved out, so that every finger gets
# a via row clear of the ring and of the next finger.
proc mos {cell kind width length columns gates bulk ring} {
    set count [llength $gates]
    load $cell
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list w $width l $length \
        nf $count guard 1 topc 0 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0 set_x_to_guard 0.8 set_y_to_guard 1.2]]
    if {$count == 1} {
        lassign [spot G] first low
        set step [expr {abs([lindex [spot D] 0] - [lindex [spot S] 0])}]
    } else {
        lassign [spot G0] first low
        set step [expr {[lindex [spot G1] 0] - $first}]
    }
    set ring_y [lindex [spot B] 1]
    lassign [bounds] x1 y1 x2 y2
    set ring_x [expr {$x1 + $ring_y - $y1}]
    via via1 $ring_x $ring_y
    set terms [list [list $ring_x $ring_y $bulk down m2]]

    # Lift every source and drain to a via row under the top of the ring
    set upper [expr {$y2 - ($ring_y - $y1) - 0.6}]
    set index 0
    foreach net $columns {
        set x [expr {$first - $step / 2.0 + $index * $step}]
        rect m1 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $upper
        via via1 $x $upper
        lappend terms [list $x $upper $net up m2]
        incr index
    }

    # Drop every gate to a via row over the bottom of the ring
    set lower [expr {$ring_y + 0.6}]
    set index 0
    foreach net $gates {
        set x [expr {$first + $index * $step}]
        rect m1 [expr {$x - 0.1}] $lower [expr {$x + 0.1}] $low
        via via1 $x $lower
        lappend terms [list $x $lower $net down m2]
        incr index
    }

    # Ring the input pair with a substrate tie
    if {$ring} {
        set margin 1.0
        tech unlock *
        box values [snap [expr {$x1 - $margin}]]um [snap [expr {$y1 - $margin}]]um [snap [expr {$x2 + $margin}]]um [snap [expr {$y2 + $margin}]]um
        sg13g2::guard_ring_draw psc psd
        tech revert
        via via1 [expr {$x1 - $margin}] [expr {$y1 - $margin}]
        lappend terms [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] VSS down m2]
    }
    finish $cell $terms
}

# Draw a MIM capacitor with its top plate brought out beside the bottom plate
# The top plate leaves on TopMetal1 and lands on a Metal5 island, so both plates reach Metal4.
# Plates leave downward, or upward for a capacitor that shares its channel with its switches.
proc cap {cell width length top bottom direction} {
    load $cell
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length]]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set plate [expr {$length / 2.0 + 0.6}]
    set tab [snap [expr {$width / 4.0}]]
    set island [expr {$sign * ($plate + 1.2)}]
    set edge [expr {$sign * ($length / 2.0 - 0.7)}]
    rect m6 [expr {$tab - 0.82}] [expr {min($island - 0.82, $edge)}] [expr {$tab + 0.82}] [expr {max($island + 0.82, $edge)}]
    rect m5 [expr {$tab - 0.5}] [expr {$island - 0.5}] [expr {$tab + 1.3}] [expr {$island + 0.5}]
    via via5 $tab $island 0.31
    via via4 [expr {$tab + 0.9}] $island
    set rim [expr {$sign * ($plate - 0.3)}]
    via via4 [expr {-$tab}] $rim
    finish $cell [list [list [expr {$tab + 0.9}] $island $top $direction m4] [list [expr {-$tab}] $rim $bottom $direction m4]]
}

# Draw a poly resistor with its guard ring as the body tie
proc resistor {cell width length ends body} {
    load $cell
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $width l $length bar 0]]
    set high [lindex [spot R1] 1]
    set low [lindex [spot R2] 1]
    set ring_y [lindex [spot B] 1]
    lassign [bounds] x1 y1 x2 y2
    set ring_x [expr {$x1 + $ring_y - $y1}]
    via via1 0 $high
    via via1 0 $low
    via via1 $ring_x $ring_y
    finish $cell [list [list 0 $low [lindex $ends 0] down m2] [list 0 $high [lindex $ends 1] up m2] [list $ring_x $ring_y $body down m2]]
}

# Build the cell of one floorplan item
# An item is one device, a list of devices that share a diffusion, or a centred array.
proc segment {item centred} {
    set key [join $item _]
    if {[dict exists $::segments $key]} { return [dict get $::segments $key] }
    set cell ${::top}_$key
    set first [lindex $item 0]
    set kind [field $first kind]
    lassign [field $first nets] drain gate source bulk
    set width [expr {double([field $first w]) / [field $first units]}]
    if {$kind eq "cmim"} {
        set result [cap $cell [field $first w] [field $first l] $drain $gate [expr {$first in $::raised ? "up" : "down"}]]
    } elseif {$kind eq "rppd"} {
        set result [resistor $cell [field $first w] [field $first l] [list $drain $gate] $source]
    } elseif {$centred} {
        foreach name $item {
            lassign [field $name nets] - - other
            if {[field $name units] % 2 || $other ne $source || [field $name l] != [field $first l]
                || double([field $name w]) / [field $name units] != $width} {
                error "$name needs an even finger count and the finger, length and source of $first"
            }
        }
        set columns [list $source $source]
        set gates [list $source]
        foreach name [centroid $item] {
            lassign [field $name nets] drain gate
            lappend columns $drain $source
            lappend gates $gate $gate
        }
        lappend columns $source
        lappend gates $source
        set ring [expr {[lsearch $::guarded $first] >= 0}]
        set result [mos $cell $kind $width [field $first l] $columns $gates $bulk $ring]
    } elseif {[llength $item] == 1} {
        set columns [list $source]
        set gates {}
        for {set k 0} {$k < [field $first units]} {incr k} {
            lappend columns [expr {$k % 2 ? $source : $drain}]
            lappend gates $gate
        }
        set result [mos $cell $kind $width [field $first l] $columns $gates $bulk 0]
    } else {
        # Chain single fingers through the net that each shares with the next
        set columns {}
        set gates {}
        foreach name $item next [lrange $item 1 end] {
            lassign [field $name nets] drain gate source
            if {$columns eq {}} {
                lassign [field $next nets] other - far
                lappend columns [expr {$drain in [list $other $far] ? $source : $drain}]
            }
            set last [lindex $columns end]
            if {$last ni [list $drain $source]} { error "$name shares no net with the device before it" }
            lappend columns [expr {$last eq $drain ? $source : $drain}]
            lappend gates $gate
        }
        set result [mos $cell $kind $width [field $first l] $columns $gates $bulk 0]
    }
    dict set ::segments $key $result
    return $result
}

# Spread the gain capacitors over a common-centroid array ringed by dummies
# The side groups fill the columns left and right of the middle one in the order listed, so
# that the groups of one unit sit nearest the centre. The hold capacitors fill the middle column.
proc gain_rows {} {
    set columns [dict get $::gain columns]
    set units 0
    foreach name [concat [dict get $::gain side] [dict get $::gain centre]] { incr units [expr {2 * [field $name units]}] }
    set rows [expr {$units / $columns}]
    if {$rows * $columns != $units || $rows % 2 || $columns % 2 == 0} { error "the gain array needs an odd column count that divides $units units into an even row count" }
    set dummy [dict get $::gain dummy]
    if {[field $dummy units] != 2 * ($columns + $rows) + 4} { error "$dummy must count [expr {2 * ($columns + $rows) + 4}] units" }
    for {set j -1} {$j <= $rows} {incr j} { for {set i -1} {$i <= $columns} {incr i} { set grid($i,$j) [list $dummy 0] } }

    # Fill the side slots with pairs of units, each pair point-symmetric about the centre
    # The mirror-image slot in the same row takes the N side. A pair of two groups of one unit
    # swaps them across the centre.
    set slots {}
    for {set i 0} {$i < $columns / 2} {incr i} { for {set j 0} {$j < $rows / 2} {incr j} { lappend slots [list $i $j] } }
    set names {}
    foreach name [dict get $::gain side] { lappend names {*}[lrepeat [field $name units] $name] }
    if {[llength $names] != 2 * [llength $slots]} { error "the side capacitors fill [llength $names] of [expr {2 * [llength $slots]}] cells" }
    foreach slot $slots {first second} $names {
        lassign $slot i j
        set far [expr {$columns - 1 - $i}]
        set high [expr {$rows - 1 - $j}]
        set grid($i,$j) [list $first 0]; set grid($far,$high) [list $second 0]
        set grid($far,$j) [list $first 1]; set grid($i,$high) [list $second 1]
    }

    # Fill the centre column with the sides alternating
    # Each side then holds one unit beside the dummy row and one inside, which keeps the hold
    # nodes' wiring alike on both sides.
    set centre [dict get $::gain centre]
    if {2 * [field $centre units] != $rows} { error "$centre must count [expr {$rows / 2}] units" }
    set middle [expr {$columns / 2}]
    for {set j 0} {$j < $rows / 2} {incr j} {
        set grid($middle,$j) [list $centre [expr {$j % 2}]]
        set grid($middle,[expr {$rows - 1 - $j}]) [list $centre [expr {($rows - 1 - $j) % 2}]]
    }

    # Give every array row the same channel, so that the rows keep one pitch
    set result {}
    set widest 0
    for {set j -1} {$j <= $rows} {incr j} {
        set row {}
        set nets {}
        for {set i -1} {$i <= $columns} {incr i} {
            lappend row $grid($i,$j)
            lassign $grid($i,$j) name swap
            foreach net [lrange [field $name nets] 0 1] { lappend nets [expr {$swap ? [mirrored $net] : $net}] }
        }
        set widest [expr {max($widest, [llength [arrange [lsort -unique $nets]]])}]
        lappend result $row
    }
    lmap row $result {list $row {} $widest}
}

# Expand the floorplan into rows of instances
set segments {}
set rows {}
foreach row $floorplan {
    if {$row eq "gain"} {
        lappend rows {*}[gain_rows]
    } else {
        lassign $row centre sides
        lappend rows [list [lmap item $centre {list $item 0}] $sides 0]
    }
}

# Place one instance and collect its terminals
proc place {segment x y flip swap} {
    global top
    load $top
    box values 0 0 0 0
    set orientation [expr {$flip ? "h" : "0"}]
    getcell [dict get $segment cell] $orientation child 0 0 parent [snap $x]um [snap $y]um
    set result {}
    foreach term [dict get $segment terms] {
        lassign $term dx dy net direction layer
        if {$flip || $swap} { set net [mirrored $net] }
        lappend result [list [expr {[snap $x] + ($flip ? -$dx : $dx)}] [expr {[snap $y] + $dy}] $net $direction $layer]
    }
    return $result
}

# Stack the rows with a wiring channel under and over each
set y 0.0
set extent 0.0
set inner 0.0
set ceiling 0.0
set channels {}
set shields {}
foreach row $rows {
    lassign $row centre sides reserve
    set placed {}
    set width [expr {-$gap}]
    foreach instance $centre {
        set segment [segment [lindex $instance 0] 1]
        lappend placed [list $segment [lindex $instance 1]]
        lassign [dict get $segment bounds] x1 - x2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    set outer {}
    foreach item $sides { lappend outer [segment $item 0] }

    # Find the row height and the nets of both channels
    set height 0.0
    set nets(down) {}
    set nets(up) {}
    foreach segment [concat [lmap pair $placed {lindex $pair 0}] $outer] {
        lassign [dict get $segment bounds] - y1 - y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    foreach pair $placed {
        foreach term [dict get [lindex $pair 0] terms] {
            set net [lindex $term 2]
            lappend nets([lindex $term 3]) [expr {[lindex $pair 1] ? [mirrored $net] : $net}]
        }
    }
    foreach segment $outer {
        foreach term [dict get $segment terms] { lappend nets([lindex $term 3]) [lindex $term 2] [mirrored [lindex $term 2]] }
    }
    foreach direction {down up} { set nets($direction) [arrange [lsort -unique $nets($direction)]] }

    # Place the centred instances, then the mirrored side ones
    set below [expr {$y + $clearance}]
    set middle [expr {$below + max([llength $nets(down)], $reserve) * $pitch + $clearance + $height / 2.0}]
    set found {}
    set x [expr {-$width / 2.0}]
    foreach pair $placed {
        lassign $pair segment swap
        lassign [dict get $segment bounds] x1 y1 x2 y2
        lappend found {*}[place $segment [expr {$x - $x1}] [expr {$middle - ($y1 + $y2) / 2.0}] 0 $swap]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set x [expr {$centre eq {} ? $gap / 2.0 : $width / 2.0 + $gap}]
    foreach segment $outer {
        lassign [dict get $segment bounds] x1 y1 x2 y2
        set origin [snap [expr {-$x - $x2}]]
        set level [expr {$middle - ($y1 + $y2) / 2.0}]
        lappend found {*}[place $segment $origin $level 0 0]
        lappend found {*}[place $segment [expr {-$origin}] $level 1 0]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set extent [expr {max($extent, $x, $width / 2.0)}]
    if {$reserve > 0} { set inner [expr {max($inner, $x, $width / 2.0)}] }

    # Give each net of a channel its own track
    set above [expr {$middle + $height / 2.0 + $clearance}]
    foreach direction {down up} start [list $below $above] {
        set index 0
        foreach net $nets($direction) {
            set level [expr {$start + ($index + 0.5) * $pitch}]
            if {$net eq "|"} { lappend shields $level } elseif {$net ne "."} { set track([llength $channels],$net) $level }
            incr index
        }
        set chosen {}
        foreach term $found { if {[lindex $term 3] eq $direction} { lappend chosen $term } }
        lappend channels [list [lmap net $nets($direction) {if {$net in {. |}} continue; set net}] $chosen]
    }
    set y [expr {$above + [llength $nets(up)] * $pitch + $clearance}]
    if {$reserve > 0} { set ceiling $y }
}

# Run each terminal to its track
load $top
set index 0
foreach channel $channels {
    lassign $channel names found
    foreach net $names { set reach($index,$net) {} }
    foreach term $found {
        lassign $term x ty net - layer
        set level $track($index,$net)
        if {$layer eq "m2"} {
            rect m2 [expr {$x - 0.1}] [expr {min($level, $ty)}] [expr {$x + 0.1}] [expr {max($level, $ty)}]
            via via2 $x $level
        } else {
            rect m4 [expr {$x - 0.15}] [expr {min($level, $ty)}] [expr {$x + 0.15}] [expr {max($level, $ty)}]
            via via3 $x $level
        }
        lappend reach($index,$net) $x
    }
    foreach net $names { lappend uses($net) $index }
    incr index
}

# Give every net of more than one channel a trunk on its side, or on both for a shared net
# The columns follow the channel order, so that trunks have the neighbours that their tracks have.
# The summing nodes take their trunks beside the gain array, which keeps their tracks short.
array set edge [list array [expr {$inner + $gap}] outer [expr {$extent + $gap}]]
array set slot {array 0 outer 0}
set guards {}
foreach net [lsort -command precedes [array names uses]] {
    if {[llength $uses($net)] < 2} { continue }
    set key [expr {[dict exists $hand $net] && [dict get $hand $net] > 0 ? [mirrored $net] : $net}]
    if {![info exists column($key)]} {
        set bus [expr {$key in $fenced ? "array" : "outer"}]
        if {$key in $fenced && [tcl::mathfunc::max {*}[lmap index $uses($net) {set track($index,$net)}]] > $ceiling} { error "$net leaves the gain array" }
        set column($key) [expr {$edge($bus) + $slot($bus) * $pitch + $wire / 2.0}]
        if {$key in $fenced} {
            incr slot($bus) 3
            lappend guards $key [expr {$column($key) + 3 * $pitch}]
        }
        incr slot($bus)
    }
    set offset $column($key)
    set trunks($net) [expr {[dict exists $hand $net] ? [dict get $hand $net] * $offset : [list [expr {-$offset}] $offset]}]
}
if {$edge(array) + $slot(array) * $pitch > $edge(outer) - $pitch} { error "the array's trunks reach the outer trunks" }

# Draw the tracks and trunks
set half [expr {$wire / 2.0}]
foreach name [array names reach] {
    lassign [split $name ,] index net
    set level $track($index,$net)
    set xs $reach($index,$net)
    if {[info exists trunks($net)]} { lappend xs {*}$trunks($net) }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$level - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$level + $half}]
    lappend levels($net) $level
    set anchor($net) [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] $level m3]
}

# Run every shield track between the VSS trunks
set left [tcl::mathfunc::min {*}$trunks(VSS)]
set right [tcl::mathfunc::max {*}$trunks(VSS)]
foreach level $shields {
    rect m3 [expr {$left - $half}] [expr {$level - $half}] [expr {$right + $half}] [expr {$level + $half}]
    lappend levels(VSS) $level
}

# Draw each trunk over its levels
foreach net [array names trunks] {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net)]
    foreach x $trunks($net) {
        rect m4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
        foreach level $levels($net) { via via3 $x $level }
    }
    set anchor($net) [list [lindex $trunks($net) 0] [expr {($low + $high) / 2.0}] m4]
}

# Guard a trunk with VSS where the channel order shields its tracks
# The guard reaches the shield tracks next to the trunk's own tracks and ties to them.
foreach {key offset} $guards {
    foreach net [list $key [mirrored $key]] sign {-1 1} {
        set low [expr {[tcl::mathfunc::min {*}$levels($net)] - 3 * $pitch}]
        set high [expr {[tcl::mathfunc::max {*}$levels($net)] + 3 * $pitch}]
        set ties [lmap level $shields {if {$level < $low || $level > $high} continue; set level}]
        if {$ties eq {}} { error "the guard of $net meets no shield track" }
        set x [expr {$sign * $offset}]
        rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ties] - $half}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ties] + $half}]
        foreach level $ties { via via3 $x $level }
    }
}

# Label the ports in order, then the probed nets
foreach net [concat $ports $probes] {
    if {![info exists anchor($net)]} { error "$net is drawn nowhere" }
    lassign $anchor($net) x level layer
    box values [snap $x]um [snap $level]um [snap $x]um [snap $level]um
    label $net c $layer
    if {$net in $ports} {
        select area label
        port make
    }
}

# Write the layout
select top cell
puts "jalcmx_core: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/jalcmx_core.gds
quit -noprompt
