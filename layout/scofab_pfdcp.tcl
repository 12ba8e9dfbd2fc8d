# Detector and pump with Rp and C2, placed from the kit's device generators.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir [file join $build units]

# Coordinates are in internal units of 5 nm.
snap internal
proc um {value} { return [expr {int(round($value * 200.0))}] }

# RULE SIZES
set stub_half 26          ;# met2 stub and via1, 0.26 um
set track_half 34         ;# met3 track, 0.34 um
set trunk_half 34         ;# met4 trunk, 0.34 um
set track_pitch [um 0.7]
set trunk_pitch [um 0.7]
set gate_offset [um 0.5]  ;# gate stub to the right of the drain stub
set unit_gap [um 0.5]     ;# gate stub to the next unit's left stub

# PAINT HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y {horizontal 0}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    if {$horizontal} {
        rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    } else {
        rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    }
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal3 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

# DEVICE GENERATORS
# Each unit size is drawn once into its own cell, which is read back for its terminals and placed wherever it is used.
set generator(p) sky130_fd_pr__pfet_01v8
set generator(n) sky130_fd_pr__nfet_01v8
set generator(r) sky130_fd_pr__res_high_po_0p69
set generator(c) sky130_fd_pr__cap_mim_m3_1

proc parameters {kind w l} {
    global generator
    set values [sky130::$generator($kind)_defaults]
    if {$kind eq "c"} {
        dict set values w $w
        dict set values l $l
        return $values
    }
    foreach {key value} [list w $w l $l nf 1 m 1 guard 0] { dict set values $key $value }
    if {$kind ne "r"} {
        dict set values topc 0
        dict set values botc 1
    }
    return $values
}

proc read_rects {path} {
    set layers [dict create]
    set layer ""
    set scale 2
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $layers
}

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc bounds {rects} {
    set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc covering {rects target} {
    set found {}
    foreach r $rects { if {[touches $r $target]} { lappend found $r } }
    return [bounds $found]
}

proc unit_name {kind w l} { return [string map {. p} "unit_${kind}_${w}_${l}"] }

# Terminal boxes of a unit, relative to where the generator is called
proc unit {kind w l} {
    global unit_shape build generator
    set key "$kind $w $l"
    if {[info exists unit_shape($key)]} { return $unit_shape($key) }
    set name [unit_name $kind $w $l]
    load $name
    box values 0 0 0 0
    sky130::$generator($kind)_draw [parameters $kind $w $l]
    set here [pwd]
    cd [file join $build units]
    save $name
    cd $here
    set layers [read_rects [file join $build units $name.mag]]
    set body {}
    foreach layer [dict keys $layers] {
        if {$layer ni {checkpaint nwell properties}} { lappend body {*}[dict get $layers $layer] }
    }
    set shape [dict create outline [bounds $body]]
    switch $kind {
        p - n {
            set contacts [lsort -integer -index 0 [dict get $layers [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]]]
            set metal [dict get $layers metal1]
            dict set shape left [covering $metal [lindex $contacts 0]]
            dict set shape right [covering $metal [lindex $contacts end]]
            dict set shape gate [covering $metal [lindex [dict get $layers polycont] 0]]
        }
        r {
            set contacts [lsort -integer -index 1 [dict get $layers xpolycontact]]
            set metal [dict get $layers metal1]
            dict set shape bottom [covering $metal [lindex $contacts 0]]
            dict set shape top [covering $metal [lindex $contacts end]]
        }
        c {
            set metal [dict get $layers metal4]
            dict set shape plate [covering $metal [lindex [dict get $layers mimcapcontact] 0]]
            dict set shape strip [covering $metal [lindex [dict get $layers via3] 0]]
            dict set shape bottom_plate [bounds [dict get $layers metal3]]
        }
    }
    set unit_shape($key) $shape
    return $shape
}

proc draw {kind w l x y} {
    getcell [unit_name $kind $w $l] child 0 0 parent $x $y
}

proc shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# ROWS
# A row entry is {kind w l left gate right ?jog?}: the nets on the unit's left and right diffusion and on its
# gate. The gate is taken out to the right of the right diffusion, or with jog l to the left of the left one,
# so that a unit and its mirror image have their wiring mirrored too.
# Every terminal drops a met2 stub from a via1 to its net's met3 track in the channel under the row.
# Each row is its own cell with the gate pads on y = 0, placed in the top cell once the channels are sized.
set stubs {}     ;# {row net x ytop}
set row_info {}  ;# {row kind x1 x2 rail top}

proc place_row {row kind entries left_edge} {
    global stubs row_info gate_offset unit_gap unit_x
    load row_$row
    set baseline 0
    set rail_net [expr {$kind eq "p" ? "vdd" : "vss"}]
    set risers {}
    set cursor $left_edge
    set previous_right -1e12
    set top -1e12
    set first_x {}
    foreach entry $entries {
        lassign $entry type w l left gate right jog
        set shape [unit $type $w $l]
        lassign [dict get $shape gate] gx1 gy1 gx2 gy2
        lassign [dict get $shape outline] ox1 oy1 ox2 oy2
        lassign [centre [dict get $shape left]] lx
        lassign [centre [dict get $shape right]] rx
        set cy [expr {$baseline - $gy1}]
        if {$jog eq "l"} {
            set cx [expr {max($cursor + $gate_offset - $lx, $previous_right + [um 0.3] + 32 + $gate_offset - $lx,
                              $previous_right + [um 0.3] - $ox1)}]
        } else {
            set cx [expr {max($cursor - $lx, $previous_right + [um 0.3] - $ox1)}]
        }
        draw $type $w $l $cx $cy
        if {$first_x eq ""} { set first_x [expr {$cx + $ox1}] }
        lappend unit_x($row) [expr {$cx + ($ox1 + $ox2) / 2.0}]

        # Source and drain stubs from the bottom of each strip. A strip on the row's own supply goes straight
        # up to the rail instead.
        foreach side {left right} net [list $left $right] {
            lassign [shift [dict get $shape $side] $cx $cy] sx1 sy1 sx2 sy2
            if {$net eq $rail_net} {
                lappend risers [list $sx1 $sy2 $sx2]
                continue
            }
            set x [expr {($sx1 + $sx2) / 2}]
            via1 $x [expr {$sy1 + 32}]
            lappend stubs [list $row $net $x [expr {$sy1 + 64}]]
        }

        # Gate jog past the right diffusion, or past the left one
        lassign [shift [dict get $shape gate] $cx $cy] px1 py1 px2 py2
        set y [expr {($py1 + $py2) / 2}]
        if {$jog eq "l"} {
            set x [expr {$cx + $lx - $gate_offset}]
            rect metal1 [expr {$x - 32}] $py1 $px2 $py2
        } else {
            set x [expr {$cx + $rx + $gate_offset}]
            rect metal1 $px1 $py1 [expr {$x + 32}] $py2
        }
        via1 $x $y 1
        lappend stubs [list $row $gate $x [expr {$y + 26}]]

        if {$jog eq "l"} {
            set previous_right [expr {$cx + $ox2}]
            set cursor [expr {$cx + $rx + $unit_gap}]
        } else {
            set previous_right [expr {max($cx + $ox2, $x + 32)}]
            set cursor [expr {$x + $unit_gap}]
        }
        set top [expr {max($top, $cy + $oy2)}]
    }

    # Tap strip and rail above the units
    set x1 [expr {$first_x - [um 0.4]}]
    set x2 [expr {$previous_right + [um 0.4]}]
    set tap [expr {$top + [um 0.45]}]
    if {$kind eq "p"} {
        rect nsubdiff $x1 $tap $x2 [expr {$tap + [um 0.5]}]
        rect nsubdiffcont [expr {$x1 + [um 0.2]}] [expr {$tap + [um 0.165]}] [expr {$x2 - [um 0.2]}] [expr {$tap + [um 0.335]}]
        rect nwell [expr {$x1 - [um 0.4]}] [expr {$baseline - [um 0.3]}] [expr {$x2 + [um 0.4]}] [expr {$tap + [um 0.9]}]
    } else {
        rect psubdiff $x1 $tap $x2 [expr {$tap + [um 0.5]}]
        rect psubdiffcont [expr {$x1 + [um 0.2]}] [expr {$tap + [um 0.165]}] [expr {$x2 - [um 0.2]}] [expr {$tap + [um 0.335]}]
    }
    foreach riser $risers {
        lassign $riser rx1 ry rx2
        rect metal1 $rx1 [expr {$ry - 12}] $rx2 [expr {$tap + [um 0.25]}]
    }
    rect locali [expr {$x1 + [um 0.1]}] [expr {$tap + [um 0.165]}] [expr {$x2 - [um 0.1]}] [expr {$tap + [um 0.335]}]
    rect viali [expr {$x1 + [um 0.2]}] [expr {$tap + [um 0.165]}] [expr {$x2 - [um 0.2]}] [expr {$tap + [um 0.335]}]
    lappend row_info [list $row $kind $x1 $x2 [expr {$tap + [um 0.25]}] [expr {$tap + [um 1.0]}]]
}

# Resistors stand upright at the right end, near the filter trunks. The top terminal jogs right on met2
# before it drops past the bottom one.
proc place_resistors {row entries left_edge} {
    global stubs row_info
    load row_$row
    set baseline 0
    set x $left_edge
    foreach entry $entries {
        lassign $entry w l bottom top
        set shape [unit r $w $l]
        lassign [dict get $shape bottom] bx1 by1 bx2 by2
        lassign [dict get $shape outline] ox1 oy1 ox2 oy2
        set cx [expr {$x - $ox1}]
        set cy [expr {$baseline - $by1}]
        draw r $w $l $cx $cy
        lassign [centre [shift [dict get $shape bottom] $cx $cy]] px py
        via1 $px $py
        lappend stubs [list $row $bottom $px [expr {$py + 32}]]
        lassign [centre [shift [dict get $shape top] $cx $cy]] qx qy
        via1 $qx $qy
        set jog [expr {$qx + [um 0.6]}]
        rect metal2 [expr {$qx - 26}] [expr {$qy - 32}] [expr {$jog + 26}] [expr {$qy + 32}]
        lappend stubs [list $row $top $jog [expr {$qy + 32}]]
        set x [expr {$cx + $ox2 + [um 2.5]}]
    }
    lappend row_info [list $row r $left_edge $x {} [expr {$cy + $oy2 + [um 1.0]}]]
}

# PORTS
set ports {ref fb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd vss}

# DETECTOR AND PUMP LOGIC
# Each row holds the UP drivers and the ref half of the detector, the reset gate, and then the fb half and the DN
# drivers as their mirror image: the same units in reverse order, each with its diffusions swapped, its gate taken
# out on the other side and every net of one side renamed to its twin on the other. The grant stacks' 12 um devices
# are drawn as two 6 um units, so that the row stays as tall as its 8 um drivers.
proc twin {net} { return [string map {ref fb fb ref up dn dn up} $net] }

proc mirrored {half} {
    set units {}
    foreach entry [lreverse $half] {
        lassign $entry kind w l left gate right
        lappend units [list $kind $w $l [twin $right] [twin $gate] [twin $left] l]
    }
    return $units
}

set ref_half_p {
    {p 8 0.15 vdd upxc upb} {p 4 0.15 vdd upxb upxc} {p 8 0.15 vdd upxd up} {p 4 0.15 upxb vss upxd}
    {p 4 0.15 vdd upx upxb} {p 3 0.15 vdd refgrantb upx}
    {p 1 0.15 vdd ref refinb} {p 3 0.15 vdd refinb refin}
    {p 1.5 0.15 vdd refin refarm} {p 1 0.15 vdd refarm refseen} {p 6 0.15 vdd refarm refgrantb}
    {p 4 0.15 vdd fbgrantb refgrantb}
}
set reset_p {{p 4 0.15 vdd refseen rstmid} {p 4 0.15 rstmid fbseen rst l}}
set ref_half_n {
    {n 4 0.15 vss upxc upb} {n 2 0.15 vss upxb upxc} {n 4 0.15 vss upxd up} {n 2 0.15 upxb vdd upxd}
    {n 2 0.15 vss upx upxb} {n 4 0.15 vss refgrantb upx}
    {n 4 0.15 vss ref refinb} {n 1.5 0.15 vss refinb refin}
    {n 3 0.15 vss rst refarm} {n 2 0.15 vss refarm refsmid} {n 2 0.15 refsmid refin refseen}
    {n 6 0.15 vss refarm refgmid2} {n 6 0.15 vss refarm refgmid2}
    {n 6 0.15 refgmid2 refin refgmid} {n 6 0.15 refgmid2 refin refgmid} {n 6 0.15 refgmid fbgrantb refgrantb}
    {n 2 0.15 refgrantb rst vdd}
}
set reset_n {{n 0.5 0.15 vss refseen rst} {n 0.5 0.15 rst fbseen vss l}}
set pfd_p [concat $ref_half_p $reset_p [mirrored $ref_half_p]]
set pfd_n [concat $ref_half_n $reset_n [mirrored $ref_half_n]]
set cp_p {
    {p 1 0.15 vdd off offb} {p 1 0.15 vdd offb offi}
    {p 1 0.15 vbcp offi cgpf} {p 0.5 0.15 vdd offb cgpf} {p 1 0.15 vbcn offi cgnf}
}
set cp_n {
    {n 0.5 0.15 vss off offb} {n 0.5 0.15 vss offb offi}
    {n 0.5 0.15 vbcp offb cgpf} {n 0.5 0.15 vbcn offb cgnf} {n 0.5 0.15 vss offi cgnf}
}
foreach k {0 1 2 3 4} {
    lappend cp_p [list p 1 0.15 vdd trim$k trim${k}b] [list p 2 0.15 vdd trim${k}b enmid$k] \
        [list p 2 0.15 enmid$k offi en$k] [list p 1 0.15 vdd en$k en${k}b] \
        [list p 1 0.15 vbcp en${k}b cgp$k] [list p 0.5 0.15 vdd en$k cgp$k] [list p 1 0.15 vbcn en${k}b cgn$k]
    lappend cp_n [list n 0.5 0.15 vss trim$k trim${k}b] [list n 0.5 0.15 vss trim${k}b en$k] \
        [list n 0.5 0.15 vss offi en$k] [list n 0.5 0.15 vss en$k en${k}b] \
        [list n 0.5 0.15 vbcp en$k cgp$k] [list n 0.5 0.15 vbcn en$k cgn$k] [list n 0.5 0.15 vss en${k}b cgn$k]
}

# CURRENT SOURCE ARRAYS
# Both sides of the centre unit (group 0) are mirror images, so every group has its centroid in the middle.
# The two reference units sit next to the centre, and a dummy closes each end.
set half {r 4 f 3 4 f 2 4 f 3 1 4 f 3 4 f 2 4 f 3 4 f f 4}
set order [concat [lreverse $half] 0 $half]

proc array_row {order kind w l template dummy} {
    set entries [list [list $kind $w $l $dummy $dummy $dummy]]
    foreach group $order {
        lappend entries [list $kind $w $l {*}[string map [list @ $group] [dict get $template $group]]]
    }
    lappend entries [list $kind $w $l $dummy $dummy $dummy]
    return $entries
}

set source_nets [dict create r {vdd vbt prefd}]
set cascode_nets [dict create r {prefd vbcp nref}]
set sink_nets [dict create r {vss nref nrefd}]
set ncascode_nets [dict create r {nrefd vbcn nref}]
foreach group {f 0 1 2 3 4} {
    dict set source_nets $group [list vdd vbt psrc$group]
    dict set cascode_nets $group [list psrc$group cgp$group pout]
    dict set sink_nets $group [list vss nref nsnk$group]
    dict set ncascode_nets $group [list nsnk$group cgn$group nout]
}

# STEERING SWITCHES
# Main and dummy switch fingers are in ABBA order between tied-off dummies. They stand in the logic rows
# next to the detector's drivers, because long up, upb, dn and dnb wires widen the detector's dead zone.
set steer_p [list {p 4 0.15 vdd vdd vdd}]
foreach name {d m m d d m m d} {
    lappend steer_p [expr {$name eq "m" ? {p 4 0.15 pout upb vprop} : {p 4 0.15 pout up vdum}}]
}
lappend steer_p {p 4 0.15 vdd vdd vdd}
set steer_n [list {n 3 0.15 vss vss vss}]
foreach name {d m m d} {
    lappend steer_n [expr {$name eq "m" ? {n 3 0.15 nout dn vprop} : {n 3 0.15 nout dnb vdum}}]
}
lappend steer_n {n 3 0.15 vss vss vss}

# PLACEMENT
set left_edge 0
set y 0
set row_order {logic_p logic_n source cascode ncascode sink filter}
set row_entries(logic_p) [concat $steer_p $pfd_p $cp_p]
set row_entries(logic_n) [concat $pfd_n $steer_n $cp_n]
set row_entries(source) [array_row $order p 1.31 1 $source_nets vdd]
set row_entries(cascode) [array_row $order p 1.31 0.5 $cascode_nets vdd]
set row_entries(ncascode) [array_row $order n 0.655 0.5 $ncascode_nets vss]
set row_entries(sink) [array_row $order n 0.655 1 $sink_nets vss]
set flipped {logic_n ncascode sink}
set row_kind(logic_p) p
set row_kind(logic_n) n
set row_kind(source) p
set row_kind(cascode) p
set row_kind(ncascode) n
set row_kind(sink) n

# Every unit cell is made first, because making one changes the edit cell.
set resistors {{0.69 7.4 vcm vprop} {0.69 7.4 vcm vdum}}
foreach row [lrange $row_order 0 end-1] {
    foreach entry $row_entries($row) { unit {*}[lrange $entry 0 2] }
}
unit r 0.69 7.4
unit c 44 45
unit c 22 22

foreach row $row_order {
    if {$row eq "filter"} {
        set row_end [tcl::mathfunc::max {*}[lmap info $row_info { lindex $info 3 }]]
        place_resistors $row $resistors [expr {int($row_end - [um 8.0])}]
    } else {
        place_row $row $row_kind($row) $row_entries($row) $left_edge
    }
}
load scofab_pfdcp

# MIRROR AXIS
# Each logic row's detector is mirrored about the middle of its first and last unit. The row whose axis lies
# further left is moved right until the two axes meet, so that a net of both rows and its twin get mirrored trunks.
set first_unit(logic_p) [llength $steer_p]
set first_unit(logic_n) 0
set units(logic_p) [llength $pfd_p]
set units(logic_n) [llength $pfd_n]
foreach row {logic_p logic_n} {
    set a [lindex $unit_x($row) $first_unit($row)]
    set b [lindex $unit_x($row) [expr {$first_unit($row) + $units($row) - 1}]]
    set axis($row) [expr {($a + $b) / 2.0}]
}
foreach row $row_order { set row_dx($row) 0 }
set dx [expr {int(round($axis(logic_p) - $axis(logic_n)))}]
if {$dx > 0} { set row_dx(logic_n) $dx } else { set row_dx(logic_p) [expr {-$dx}] }
set doubled_axis [expr {int(round(2 * ($axis(logic_p) + $row_dx(logic_p))))}]
set stubs [lmap stub $stubs {
    lassign $stub row net x top
    list $row $net [expr {$x + $row_dx($row)}] $top
}]
set row_info [lmap info $row_info {
    lassign $info row kind x1 x2 rail top
    list $row $kind [expr {$x1 + $row_dx($row)}] [expr {$x2 + $row_dx($row)}] $rail $top
}]

# NET SPANS
# A net met in more than one row, a port and a net of the capacitors gets a vertical met4 trunk. Supply and
# filter trunks stand right of the rows, and every other trunk stands over the rows.
set right_edge -1e12
foreach info $row_info { set right_edge [expr {max($right_edge, [lindex $info 3])}] }
foreach stub $stubs {
    lassign $stub row net x
    dict lappend net_rows $net $row
    dict lappend net_xs $net $x
    dict lappend row_xs $row,$net $x
}
set edge_nets {vdd vss vprop vcm vdum}
set trunk_nets {}
foreach net [dict keys $net_rows] {
    if {[llength [lsort -unique [dict get $net_rows $net]]] > 1 || $net in $ports || $net in $edge_nets} {
        lappend trunk_nets $net
    }
}
set x [expr {int($right_edge + [um 2.0])}]
foreach net $edge_nets {
    if {$net eq "vcm"} { set x [expr {$x + [um 2.5]}] }
    if {$net eq "vdum"} { set x [expr {$x + [um 3.5]}] }
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
}

# TRUNK PLACES
# A trunk takes the free place on a 0.7 um grid nearest the middle of its net's stubs. Places are shared by
# trunks whose rows do not overlap.
# The pump's two source outputs take the middle of their steering switches, so that their long stretch runs in
# the current source channels and not under the detector. The reset nets, which both halves share, take the
# mirror axis where it is free. The fb and DN side's nets come last, and each takes the mirror image of its
# twin's place where that is free.
proc place_free {x first last} {
    global taken right_edge trunk_pitch
    if {$x >= $right_edge} { return 0 }
    foreach item $taken {
        lassign $item tx tfirst tlast
        if {abs($tx - $x) < $trunk_pitch && $tfirst <= $last && $first <= $tlast} { return 0 }
    }
    return 1
}

proc mirror_side {net} { return [expr {[twin $net] ne $net && ([string match fb* $net] || [string match dn* $net])}] }

set taken {}
set trunk_order [concat [lmap net $trunk_nets { expr {[mirror_side $net] ? [continue] : $net} }] \
                        [lmap net $trunk_nets { expr {[mirror_side $net] ? $net : [continue]} }]]
foreach net $trunk_order {
    if {$net in $edge_nets} continue
    set xs [lsort -integer [dict get $net_xs $net]]
    if {$net in {pout nout}} {
        set xs [lsort -integer [concat {*}[lmap row {logic_p logic_n} {
            expr {[dict exists $row_xs $row,$net] ? [dict get $row_xs $row,$net] : [continue]}
        }]]]
    }
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set rows [lmap row [dict get $net_rows $net] { lsearch $row_order $row }]
    set first [tcl::mathfunc::min {*}$rows]
    set last [tcl::mathfunc::max {*}$rows]
    set found ""
    if {$net in {rst rstmid} && [place_free [expr {$doubled_axis / 2}] $first $last]} {
        set found [expr {$doubled_axis / 2}]
    }
    if {[mirror_side $net] && [info exists trunk_x([twin $net])]} {
        set x [expr {$doubled_axis - $trunk_x([twin $net])}]
        if {[place_free $x $first $last]} { set found $x }
    }
    for {set step 0} {$found eq ""} {incr step} {
        foreach direction {1 -1} {
            set x [expr {(($middle / $trunk_pitch) + $direction * $step) * $trunk_pitch}]
            if {[place_free $x $first $last]} { set found $x; break }
        }
    }
    set trunk_x($net) $found
    lappend taken [list $found $first $last]
}

# Stretch of each net's track in a channel, out to its trunk
foreach key [dict keys $row_xs] {
    lassign [split $key ,] row net
    set xs [dict get $row_xs $key]
    if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set span($key) [list [expr {$x1 - 38}] [expr {max($x2, $x1 + [um 1.0]) + 38}]]
}

# CHANNELS
# Tracks are filled from the left: a net takes the first track where it is 0.4 um clear of every stretch
# already there, so nets with stretches apart share a track. The detector's latch and reset nets are filled
# first, on the tracks nearest the row, to keep their stubs short. The two grant nodes, whose stretches cross
# the axis, come first of all: the ref side's nearest the pfet row and the fb side's nearest the nfet row, so
# that each has one near track and one a pitch further. Any other net and its twin on the other side take the
# same track, the first where both fit, so that their wiring is mirrored.
set near_nets {refin fbin refinb fbinb refarm fbarm refseen fbseen refsmid fbsmid refgrantb fbgrantb
    refgmid fbgmid refgmid2 fbgmid2 rst rstmid}

proc apart {a b} {
    lassign $a a1 a2
    lassign $b b1 b2
    return [expr {$a1 >= $b2 + [um 0.4] || $b1 >= $a2 + [um 0.4]}]
}

proc free_track {occupied stretches} {
    for {set track 0} {$track < [llength $occupied]} {incr track} {
        set fits 1
        foreach stretch $stretches {
            foreach other [lindex $occupied $track] { if {![apart $stretch $other]} { set fits 0 } }
        }
        if {$fits} { return $track }
    }
    return $track
}

foreach row $row_order {
    set order {}
    foreach key [array names span $row,*] { lappend order [list $key {*}$span($key)] }
    set order [lsort -integer -index 1 $order]
    set grants [lmap item $order {
        expr {[lindex [split [lindex $item 0] ,] 1] in {refgrantb fbgrantb} ? $item : [continue]}
    }]
    if {$row eq "logic_n"} { set grants [lreverse $grants] }
    set first [lmap item $order { expr {[lindex [split [lindex $item 0] ,] 1] in $near_nets ? $item : [continue]} }]
    set rest [lmap item $order { expr {[lindex [split [lindex $item 0] ,] 1] in $near_nets ? [continue] : $item} }]
    set occupied {}
    foreach item [concat $grants $first $rest] {
        set key [lindex $item 0]
        if {[info exists track_index($key)]} continue
        set group [list $key]
        set partner $row,[twin [lindex [split $key ,] 1]]
        if {$partner ne $key && [info exists span($partner)] && ![info exists track_index($partner)]
                && [apart $span($key) $span($partner)]} {
            lappend group $partner
        }
        set track [free_track $occupied [lmap member $group { set span($member) }]]
        if {$track == [llength $occupied]} { lappend occupied {} }
        foreach member $group {
            lset occupied $track [concat [lindex $occupied $track] [list $span($member)]]
            set track_index($member) $track
        }
    }
    set tracks($row) [llength $occupied]
}

# Rows from the top down. A flipped row (upside down) has its channel above it, so the nfet rows face the
# pfet rows they share nets with across two channels and a short trunk.
set y 0
foreach info $row_info {
    lassign $info row kind x1 x2 rail top
    if {$row in $flipped} {
        set baseline [expr {$y - [um 1.0] - ($tracks($row) - 1) * $track_pitch - [um 0.8]}]
        set row_y($row) $baseline
        getcell row_$row v child 0 0 parent $row_dx($row) $baseline
        foreach key [array names track_index $row,*] {
            set track_y($key) [expr {$baseline + [um 0.8] + $track_index($key) * $track_pitch}]
        }
        set y [expr {$baseline - $top - [um 1.0]}]
    } else {
        set baseline [expr {$y - $top}]
        set row_y($row) $baseline
        getcell row_$row child 0 0 parent $row_dx($row) $baseline
        foreach key [array names track_index $row,*] {
            set track_y($key) [expr {$baseline - [um 0.8] - $track_index($key) * $track_pitch}]
        }
        set y [expr {$baseline - [um 0.8] - ($tracks($row) - 1) * $track_pitch - [um 1.0]}]
    }
}
set array_bottom $y
foreach net $trunk_nets {
    set trunk_ys($net) {}
    foreach key [array names track_y *,$net] { lappend trunk_ys($net) $track_y($key) }
}

# TRACKS AND STUBS
foreach key [array names track_y] {
    lassign [split $key ,] row net
    set ty $track_y($key)
    foreach stub $stubs {
        lassign $stub r n x top
        if {$r ne $row || $n ne $net} continue
        if {$row in $flipped} {
            rect metal2 [expr {$x - $stub_half}] [expr {$ty + 37}] [expr {$x + $stub_half}] [expr {$row_y($row) - $top}]
        } else {
            rect metal2 [expr {$x - $stub_half}] [expr {$ty - 37}] [expr {$x + $stub_half}] [expr {$row_y($row) + $top}]
        }
        via2 $x $ty
    }
    lassign $span($key) x1 x2
    rect metal3 $x1 [expr {$ty - $track_half}] $x2 [expr {$ty + $track_half}]
    if {[info exists trunk_x($net)]} { via3 $trunk_x($net) $ty }
}

# RAILS
foreach info $row_info {
    lassign $info row kind x1 x2 rail
    if {$kind eq "r"} continue
    set net [expr {$kind eq "p" ? "vdd" : "vss"}]
    set x $trunk_x($net)
    set rail [expr {$row in $flipped ? $row_y($row) - $rail : $row_y($row) + $rail}]
    rect metal1 $x1 [expr {$rail - 30}] [expr {$x + 40}] [expr {$rail + 30}]
    via1 $x $rail
    via2 $x $rail
    via3 $x $rail
    rect metal3 [expr {$x - [um 0.3]}] [expr {$rail - [um 0.3]}] [expr {$x + [um 0.3]}] [expr {$rail + [um 0.3]}]
    lappend trunk_ys($net) $rail
}
# CAPACITORS
# C2 and the dummy branch capacitor share one met3 bottom plate (vcm) and sit under the rows' right part,
# clear of the logic. Their top plates take the vprop and vdum trunks, and C2's plate contact the vcm trunk.
set c2 [unit c 44 45]
set cdum [unit c 22 22]
lassign [centre [dict get $c2 strip]] sx
lassign [dict get $c2 bottom_plate] bx1 by1 bx2 by2
set c2_x [expr {$trunk_x(vcm) - $sx}]
set c2_y [expr {$array_bottom - [um 3.0] - $by2}]
draw c 44 45 $c2_x $c2_y
lassign [shift [dict get $c2 bottom_plate] $c2_x $c2_y] c2x1 c2y1 c2x2 c2y2
lassign [dict get $cdum bottom_plate] dx1 dy1 dx2 dy2
set cdum_x [expr {$c2x2 - $dx1}]
set cdum_y [expr {$c2y2 - $dy2}]
draw c 22 22 $cdum_x $cdum_y
lassign [shift [dict get $c2 plate] $c2_x $c2_y] px1 py1 px2 py2
lassign [shift [dict get $c2 strip] $c2_x $c2_y] qx1 qy1 qx2 qy2
lassign [shift [dict get $cdum plate] $cdum_x $cdum_y] rx1 ry1 rx2 ry2
if {$trunk_x(vprop) + $trunk_half > $px2 - [um 0.5] || $trunk_x(vdum) - $trunk_half < $rx1 + [um 0.5]} {
    error "the vprop or vdum trunk misses its capacitor plate"
}
lappend trunk_ys(vprop) [expr {$py2 - [um 1.0]}]
lappend trunk_ys(vcm) [expr {$qy2 - [um 1.0]}]
lappend trunk_ys(vdum) [expr {$ry2 - [um 1.0]}]

# TRUNKS AND PORT LABELS
foreach net $trunk_nets {
    set x $trunk_x($net)
    set y1 [tcl::mathfunc::min {*}$trunk_ys($net)]
    set y2 [expr {max([tcl::mathfunc::max {*}$trunk_ys($net)], $y1 + [um 1.0])}]
    rect metal4 [expr {$x - $trunk_half}] [expr {$y1 - $trunk_half}] [expr {$x + $trunk_half}] [expr {$y2 + $trunk_half}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box values [expr {$x - $trunk_half}] [expr {$y2 - $trunk_half}] [expr {$x + $trunk_half}] [expr {$y2 + $trunk_half}]
        label $net c metal4
        port make [expr {$index + 1}]
    }
}

# OUTPUT
select top cell
cd $build
save scofab_pfdcp
gds write scofab_pfdcp.gds
puts "scofab_pfdcp: [llength $stubs] terminals, [llength $trunk_nets] trunks, box [box values]"
quit -noprompt
