# la_chain: input stage and four nic stages, drawn from the kit's device generators

# stage sizes: name, nic, k, load width, load resistance, nic capacitor and tail scales
set stages {
    {xin  {}   1      2.85 350 1   1}
    {xs1  xn1  0.8    2.85 333 1   1}
    {xs2  xn2  0.64   2.85 333 1   1}
    {xs3  xn3  0.512  2.85 333 1   1}
    {xs4  xn4  0.4096 0.69 414 0.5 0.5}
}

# leaf sizes at k = 1: width, fingers, length
set pair_size  {28 4 0.15}
set tail_size  {48 8 0.5}
set cross_size {10 1 0.15}
set ntail_size {5 2 0.5}
set ncap_size  {16 2 0.75}
set nswitch_size {3.8 1 0.15}
set logic_size {2 1 0.15}
set nres_width 0.35
set nres_fixed 3500
set nres_split 1487

# load switch fingers, halved where a finger cannot hold both straps
set load_switch_fingers 12

set out_dir build/layout
set top la_chain
set ports {vdd vss inp inn outp outn fbp fbn vbn vbt vbir rate_q rate_b}

# load resistor lengths, as in the schematics; the 0.35 um nic resistors
# follow their own model's law
proc res_length {value k width} {
    expr {($value / $k - 345.8 / ($width + 0.156)) * $width / 325 - 0.247}
}

proc narrow_res_length {value k} {
    expr {($value / $k - 964) / 995}
}

# each load is two parallel segments of twice its value, each the kit width
# below half the load width but never under the bias replica's 0.69 um
proc segment_width {width} {
    expr {max(($width - 0.03) / 2, min($width, 0.69))}
}

# load switch width and the switched segment's value, as in the stage schematics
proc switch_width {k r1} {
    expr {max(20000.0 * $k / $r1 - 14, 11250.0 * $k / $r1)}
}

proc switched_value {k r1} {
    expr {2.0 * $r1 / $k - 3500.0 / [switch_width $k $r1]}
}

proc grid {value {step 0.005}} {
    expr {round($value / $step) * $step}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

units microns
drc off

# device cells, one per size
array set cells {}
set serial 0

proc device {gencell args} {
    global cells serial
    set key [list $gencell {*}$args]
    if {![info exists cells($key)]} {
        load scratch -silent
        box values 0 0 0 0
        set name d[incr serial]
        magic::gencell sky130::$gencell $name {*}$args
        select cell $name
        set bbox [box values]
        set cells($key) [list [instance list celldef $name] \
            [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}] \
            [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]
        load $::top -silent
    }
    return $cells($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
}

# wiring records: straps(column,row,net,y) holds the x points of one m2 line
array set straps {}

proc strap_point {column row net y x} {
    lappend ::straps([list $column $row $net $y]) $x
}

# centres on the grid first, so that every cut keeps its full size
proc via1 {x y {half 0.13}} {
    set x [grid $x]
    set y [grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

# the tail nets and the load switches' drains carry a whole stage or segment
# current, so their straps are wider and take two via1 cuts a stripe; the
# tails also take four via2 cuts at the m3 column
proc tail_net {net} {
    string match *_tail $net
}

proc current_net {net {row {}}} {
    expr {[tail_net $net] || [string match *_head? $net] || ($row eq "lsw" && $net eq "vdd")}
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# net names of each column, flat as in the extracted netlist
proc out_nets {column} {
    if {$column == 0} {return {fbp fbn}}
    if {$column == [llength $::stages] - 1} {return {outp outn}}
    return [list outp$column outn$column]
}

proc in_nets {column} {
    if {$column == 0} {return {inp inn}}
    return [out_nets [expr {$column - 1}]]
}

# load unit centres from the column's left edge, as draw_load_row places them
proc load_unit_x {row index} {
    set width [dict get $row width]
    expr {0.4 + $index * ($width + 1.0) + $width / 2}
}

# rows of one column
#   units: placement order, D a dummy tied to vss
#   A, B, ...: drain, gate and source nets of each unit letter
#   body: strap nets from bottom to top, gates: gate track nets
#   kinds and at (optional): device kind and left edge of each unit letter
proc column_rows {column} {
    global stages pair_size tail_size cross_size ntail_size ncap_size nswitch_size logic_size
    global nres_width nres_fixed nres_split load_switch_fingers
    lassign [lindex $stages $column] stage nic k rw r1 c t
    lassign [out_nets $column] outp outn
    lassign [in_nets $column] inp inn
    set tail ${stage}_tail
    set vtail [expr {$column == [llength $stages] - 1 ? "vbir" : "vbt"}]
    set pair_kind [expr {$nic eq {} ? "nfet_01v8_lvt" : "nfet_01v8"}]
    set rows [dict create]

    lassign $pair_size w nf l
    dict set rows pair [dict create kind $pair_kind l $l w [expr {$w * $k}] nf $nf per 2 \
        units {D A B B A D} A [list $outn $inp $tail] B [list $outp $inn $tail] \
        body [list $tail $outn $outp] gates [list $inp $inn]]

    lassign $tail_size w nf l
    dict set rows tail [dict create kind nfet_01v8 l $l w [expr {$w * $k}] nf $nf per 4 \
        units {D T T T T D} T [list $tail $vtail vss] \
        body [list $tail] gates [list $vtail]]

    # fixed segments outside and left of the switched ones, so that each side
    # stays common-centroid at 2.5 Gb/s
    set sw [segment_width $rw]
    set headp ${stage}_headp
    set headn ${stage}_headn
    dict set rows load [dict create width $sw \
        length [res_length [expr {2 * $r1}] $k $sw] \
        switched_length [res_length [switched_value $k $r1] 1 $sw] \
        units {D PF NF NS PS D} PF $outp NF $outn NS $outn PS $outp NS_head $headn PS_head $headp]

    # load switches above the vdd rail, one each side of the two switched risers
    set load [dict get $rows load]
    set unit [mos_unit [dict create kind pfet_01v8 l 0.15 w [switch_width $k $r1] \
        nf $load_switch_fingers per 1 bare 1 pitch 0.75 body {h v} gates {rate_b}] 1]
    set switch_span [expr {2 * [dict get $unit half_x]}]
    set riser_n [load_unit_x $load 3]
    set riser_p [load_unit_x $load 4]
    dict set rows lsw [dict create kind pfet_01v8 l 0.15 w [switch_width $k $r1] \
        nf $load_switch_fingers per 1 bare 1 pitch 0.75 units {N P} \
        N [list $headn rate_b vdd] P [list $headp rate_b vdd] \
        at [dict create N [expr {$riser_n - $sw / 2 - 0.55 - $switch_span}] P [expr {$riser_p + $sw / 2 + 0.55}]] \
        body {*_head? vdd} gates {rate_b} risers [list $headn $riser_n $headp $riser_p]]

    if {$nic eq {}} {return $rows}
    set sp ${nic}_sp
    set sn ${nic}_sn
    set half_gate ${nic}_half_gate
    set low_range ${nic}_low_range

    lassign $cross_size w nf l
    dict set rows cross [dict create kind nfet_01v8_lvt l $l w [expr {$w * $k}] nf $nf per 2 \
        units {D A B B A D} A [list $outp $outn $sp] B [list $outn $outp $sn] \
        body [list $outp $sp $sn $outn] gates [list $outn $outp]]

    # always-on halves A and B, switched halves E and C, common-centroid at 2.5 Gb/s
    lassign $ntail_size w nf l
    dict set rows ntail [dict create kind nfet_01v8 l $l w [expr {$w * $k * $t}] nf $nf per 1 \
        units {D A B E C D} A [list $sp vbn vss] B [list $sn vbn vss] \
        E [list $sn $half_gate vss] C [list $sp $half_gate vss] \
        body [list $sp $sn] gates [list vbn $half_gate]]

    lassign $ncap_size w nf l
    dict set rows ncap [dict create kind nfet_01v8_lvt l $l w [expr {$w * $k * $c}] nf $nf per 1 \
        units {D A B D} A [list $sp vdd $sp] B [list $sn vdd $sn] \
        body [list $sp $sn] gates {vdd}]

    # the inverter's pfet first, in its own well over a gap in the tap
    lassign $logic_size w nf l
    dict set rows nsw [dict create kind nfet_01v8 l $l w $w nf $nf per 1 \
        units {P N G V} kinds [dict create P pfet_01v8] \
        P [list $low_range rate_q vdd] N [list $low_range rate_q vss] \
        G [list $half_gate $low_range vss] V [list vbn rate_q $half_gate] \
        at [dict create P 0.7 N 2.65 G 3.98 V 5.31] \
        body [list $low_range $half_gate vbn vdd] gates [list rate_q $low_range]]

    lassign $nswitch_size w nf l
    dict set rows nres [dict create width $nres_width \
        fixed [narrow_res_length $nres_fixed $k] split [narrow_res_length $nres_split $k] \
        switch [dict create kind nfet_01v8_lvt l $l w [expr {$w * $k}] nf $nf per 1 body {}] \
        sp $sp sn $sn mida ${nic}_mida midb ${nic}_midb]
    return $rows
}

# one finger group of a device: cell, half sizes, fingers, gate extension below and above
proc mos_unit {row top {kind {}}} {
    if {$kind eq {}} {set kind [dict get $row kind]}
    # fewer, wider fingers where the body would not hold its straps
    set per [dict get $row per]
    set nf_unit [expr {max([dict get $row nf] / $per, 1)}]
    set pitch [expr {[dict exists $row pitch] ? [dict get $row pitch] : 0.47}]
    set least [expr {$pitch * [llength [dict get $row body]] + 0.1}]
    while {$nf_unit > 1 && [dict get $row w] / ($per * $nf_unit) < $least} {
        set nf_unit [expr {$nf_unit / 2}]
    }
    set l [dict get $row l]
    set wf [grid [expr {[dict get $row w] / ($per * $nf_unit)}] 0.01]
    if {$nf_unit > 1 && $l < 0.26} {
        set below 0.44
        set above 0.44
    } elseif {$top} {
        set below 0.13
        set above 0.44
    } else {
        set below 0.44
        set above 0.13
    }
    # a pfet's cell carries its well, 0.18 um beyond the diffusion, and its
    # gate pads stand 0.06 um further out
    set inset 0.145
    set pad 0.16
    if {[string match pfet* $kind]} {
        set inset 0.325
        set pad 0.22
        set below [expr {$below > 0.4 ? $below + 0.06 : 0.18}]
    }
    # bare devices keep only local interconnect on their stripes, with metal1
    # where a strap takes them, to spare the lateral coupling of full stripes
    set cover [expr {[dict exists $row bare] ? 0 : 100}]
    lassign [device sky130_fd_pr__$kind w $wf l $l nf $nf_unit \
        guard 0 topc $top botc [expr {!$top}] full_metal 1 viasrc $cover viadrn $cover] cell half_x half_y
    return [dict create cell $cell half_x $half_x half_y $half_y nf $nf_unit wf $wf l $l \
        below $below above $above device $kind inset $inset pad $pad]
}

proc unit_kind {row letter} {
    if {[dict exists $row kinds $letter]} {return [dict get $row kinds $letter]}
    return [dict get $row kind]
}

# left edges of a row's units from its column's left edge
proc unit_lefts {row} {
    set lefts {}
    set x 0.4
    foreach letter [dict get $row units] {
        set unit [mos_unit $row [expr {$letter ne "D"}] [unit_kind $row $letter]]
        if {[dict exists $row at $letter]} {set x [dict get $row at $letter]}
        lappend lefts $x
        set x [expr {$x + 2 * [dict get $unit half_x] + 0.6}]
    }
    return $lefts
}

proc mos_row_width {row} {
    set right 0
    foreach letter [dict get $row units] left [unit_lefts $row] {
        set unit [mos_unit $row [expr {$letter ne "D"}] [unit_kind $row $letter]]
        set right [expr {max($right, $left + 2 * [dict get $unit half_x])}]
    }
    return [expr {$right - 0.4}]
}

proc res_cell {width length} {
    set name [string map {. p} [format %.2f $width]]
    return [device sky130_fd_pr__res_high_po_$name w $width l [grid $length 0.01] guard 0]
}

# length of a turned resistor along its row, heads included
proc res_span {length} {
    expr {[grid $length 0.01] - 0.16 + 4.32}
}

# the nic resistor row: the fixed segment on the lower line, the switched one
# above it split about its switch, which lies in line with the heads
proc nres_layout {row} {
    set unit [mos_unit [dict get $row switch] 1]
    set split [res_span [dict get $row split]]
    set switch_left [expr {0.4 + $split + 0.8}]
    set second [expr {$switch_left + 2 * [dict get $unit half_x] + 0.8}]
    return [dict create unit $unit switch_left $switch_left second $second \
        right [expr {$second + $split}]]
}

# row order and common heights; gate tracks of the two outputs are kept apart
set track_pitch 0.9
set rail_width 2.8
set strap_width 2.0
set vss_strap_width 2.6
set row_order {nres nsw ncap ntail tail cross pair load}
set columns {}
for {set column 0} {$column < [llength $stages]} {incr column} {
    lappend columns [column_rows $column]
}

array set row_wf {}
array set row_tracks {}
set switch_top 0
foreach rows $columns {
    dict for {name row} $rows {
        if {$name eq "nres"} {
            set wf [dict get [dict get [nres_layout $row] unit] wf]
            set switch_top [expr {max($switch_top, $wf)}]
        }
        if {![dict exists $row kind]} continue
        set wf [dict get [mos_unit $row 1] wf]
        if {![info exists row_wf($name)] || $wf > $row_wf($name)} {set row_wf($name) $wf}
        set row_tracks($name) [llength [dict get $row gates]]
    }
}

# nic resistor row heights from its origin: sn strap, fixed line, sp strap,
# switched line with its switch standing on it, rate_q track
set nres_sn_y 1.25
set nres_fixed_y 2.3
set nres_sp_y 3.35
set nres_split_y 4.9
set nres_switch_bottom [expr {$nres_split_y - 0.4}]
set nres_track_y [expr {$nres_switch_bottom + $switch_top + 0.75}]

# row origins; the load row's height follows its longest resistor
array set row_y {}
set y 0
foreach name $row_order {
    set row_y($name) $y
    if {$name eq "nres"} {
        set y [expr {$y + $nres_track_y + 0.45}]
    } elseif {$name eq "load"} {
        set longest 0
        foreach rows $columns {
            set row [dict get $rows load]
            set length [grid [dict get $row length] 0.01]
            if {$length > $longest} {set longest $length}
        }
        set vdd_rail_y [expr {$y + 1.5 + 4.16 + $longest + 0.5}]
        set vdd_y [expr {$vdd_rail_y + 1.4}]
        set y [expr {$vdd_rail_y + $rail_width}]
    } else {
        set y [expr {$y + 1.45 + $row_wf($name) + 0.75 + ($row_tracks($name) - 1) * $track_pitch + 0.45}]
    }
}
set vdd_rail_top $y

# load switch row over the rail: its n-tap lies under the rail's top edge
set row_y(lsw) [expr {$vdd_rail_top - 0.9}]
set chain_top [expr {$row_y(lsw) + 1.45 + $row_wf(lsw) + 0.75 + 0.45}]
set bottom_rail_y [expr {-0.4 - $rail_width}]
set bottom_rail_top [expr {$bottom_rail_y + $rail_width}]

# column extents and m3 columns on the right of each
set right_nets {outp vdd outn tail sp sn vbn vss half_gate low_range}
set x 0
set column_x {}
set column_body {}
set m3_columns {}
for {set column 0} {$column < [llength $columns]} {incr column} {
    set rows [lindex $columns $column]
    set width 0
    dict for {name row} $rows {
        if {$name eq "lsw"} continue
        if {[dict exists $row kind]} {
            set row_width [mos_row_width $row]
        } elseif {$name eq "load"} {
            set count [llength [dict get $row units]]
            set row_width [expr {$count * [dict get $row width] + ($count - 1) * 1.0}]
        } else {
            set row_width [expr {max([res_span [dict get $row fixed]], [dict get [nres_layout $row] right] - 0.4)}]
        }
        if {$row_width > $width} {set width $row_width}
    }
    set x0 $x
    set xr [expr {$x0 + 0.4 + $width + 0.6}]
    lassign [lindex $stages $column] stage nic
    set nets [dict create outp [lindex [out_nets $column] 0] outn [lindex [out_nets $column] 1] \
        tail ${stage}_tail]
    if {$nic ne {}} {
        dict set nets sp ${nic}_sp
        dict set nets sn ${nic}_sn
        dict set nets vbn vbn
        dict set nets half_gate ${nic}_half_gate
        dict set nets low_range ${nic}_low_range
    }
    dict set nets vdd vdd
    dict set nets vss vss
    set placed [dict create]
    set j 0
    foreach role $right_nets {
        if {![dict exists $nets $role]} continue
        dict set placed [dict get $nets $role] [expr {$xr + 0.3 + $j * 0.8}]
        incr j
    }
    set x [expr {$xr + 0.3 + $j * 0.8 + 0.3}]
    lappend column_x [list $x0 $x]
    lappend column_body [list [expr {$x0 + 0.4}] [expr {$x0 + 0.4 + $width}]]
    lappend m3_columns $placed
}
set chain_right $x
set last [expr {[llength $columns] - 1}]

load $top -silent

# substrate taps under every row, across the whole chain; the strips of the rows
# whose sources return to vss are doubled on metal2 to carry that current, and
# the others keep metal2 away from the gate tracks below them
set current_rows {ntail tail}

proc tap {x1 x2 y0 {type p}} {
    rect ${type}sd $x1 $y0 $x2 [expr {$y0 + 0.5}]
    rect ${type}sc [expr {$x1 + 0.2}] [expr {$y0 + 0.165}] [expr {$x2 - 0.2}] [expr {$y0 + 0.335}]
    rect locali [expr {$x1 + 0.1}] [expr {$y0 + 0.085}] [expr {$x2 - 0.1}] [expr {$y0 + 0.75}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y0 + 0.5}] [expr {$x2 - 0.2}] [expr {$y0 + 0.67}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y0 + 0.44}] [expr {$x2 - 0.1}] [expr {$y0 + 0.73}]
}

# a tap strip with gaps, each gap {x1 x2}
proc tap_pieces {x1 x2 y0 gaps {type p}} {
    set pieces {}
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap g1 g2
        if {$g1 - $x1 > 0.6} {lappend pieces [list $x1 $g1]}
        set x1 $g2
    }
    if {$x2 - $x1 > 0.6} {lappend pieces [list $x1 $x2]}
    foreach piece $pieces {tap {*}$piece $y0 $type}
    return $pieces
}

# long via bands are drawn as blocks, because Magic's resistance extraction
# takes each contact area as one node and then sees the metals joined only there
proc via_band {layer x1 y1 x2 y2 {block 2.0}} {
    for {set x $x1} {$x < $x2 - 0.3} {set x [expr {$x + 2 * $block}]} {
        rect $layer $x $y1 [expr {min($x + $block, $x2)}] $y2
    }
}

proc tap_rail {x1 x2 y0 low} {
    via_band via1 [expr {$x1 + 0.2}] [expr {$y0 + 0.455}] [expr {$x2 - 0.2}] [expr {$y0 + 0.715}] 1.0
    rect metal2 $x1 [expr {$y0 + $low}] $x2 [expr {$y0 + 0.9}]
}

# the inverter pfets' wells lie over gaps in the switch row's tap, each with
# an n-tap of its own under the pfet
set well_gaps {}
for {set column 1} {$column <= $last} {incr column} {
    set row [dict get [lindex $columns $column] nsw]
    lassign [lindex $column_x $column] x0
    set left [expr {$x0 + [dict get $row at P]}]
    set unit [mos_unit $row 1 pfet_01v8]
    set right [expr {$left + 2 * [dict get $unit half_x]}]
    lappend well_gaps [list [expr {$left - 0.5}] [expr {$right + 0.5}]]
    set y0 $row_y(nsw)
    tap [expr {$left + 0.1}] [expr {$right - 0.1}] $y0 n
    rect nwell [expr {$left - 0.2}] [expr {$y0 - 0.2}] [expr {$right + 0.2}] \
        [expr {$y0 + 1.45 + $row_wf(nsw) + 0.6}]
}

foreach name $row_order {
    if {$name eq "nsw"} {
        tap_pieces 0 $chain_right $row_y($name) $well_gaps
        continue
    }
    tap 0 $chain_right $row_y($name)
    if {$name in $current_rows} {tap_rail 0 $chain_right $row_y($name) 0}
}

# the load switches' n-tap, joined to the rail over it, with gaps where the
# switched segments' risers pass up to their switches
set riser_gaps {}
for {set column 0} {$column <= $last} {incr column} {
    set rows [lindex $columns $column]
    lassign [lindex $column_x $column] x0
    set half [expr {[dict get $rows load width] / 2}]
    foreach {net riser} [dict get $rows lsw risers] {
        lappend riser_gaps [list [expr {$x0 + $riser - $half - 0.25}] [expr {$x0 + $riser + $half + 0.25}]]
    }
}
foreach piece [tap_pieces 0.2 [expr {$chain_right - 0.2}] $row_y(lsw) $riser_gaps n] {
    lassign $piece x1 x2
    via_band via1 [expr {$x1 + 0.2}] [expr {$row_y(lsw) + 0.455}] [expr {$x2 - 0.2}] [expr {$row_y(lsw) + 0.715}] 1.0
}
rect nwell 0 [expr {$row_y(lsw) - 0.2}] $chain_right [expr {$chain_top - 0.3}]

# a net's strap among the body's, each of which may be a pattern
proc body_index {body net} {
    for {set i 0} {$i < [llength $body]} {incr i} {
        if {[string match [lindex $body $i] $net]} {return $i}
    }
    return -1
}

# transistor rows
proc draw_mos_row {column name row} {
    global row_y row_wf
    lassign [lindex $::column_x $column] x0
    set y0 $row_y($name)
    set bottom [expr {$y0 + 1.45}]
    set body [dict get $row body]
    set gates [dict get $row gates]
    foreach kind [dict get $row units] left [unit_lefts $row] {
        set active [expr {$kind ne "D"}]
        set unit [mos_unit $row $active [unit_kind $row $kind]]
        dict with unit {}
        set ox [expr {$x0 + $left + $half_x}]
        place $cell $ox [expr {$bottom + $half_y - $below}]
        set top [expr {$bottom + $wf}]
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [expr {$ox - $half_x + $inset + $i * (2 * ($half_x - $inset)) / $nf}]
        }
        if {$nf > 1} {
            set first [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2}]
            set last [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2}]
            rect poly [expr {$first - $l / 2}] [expr {$top + 0.11}] [expr {$last + $l / 2}] [expr {$top + 0.44}]
        }
        # the generator's lone gate pads are under the metal1 minimum area
        set pads [expr {$nf > 1 && $l < 0.26}]
        if {$pads} {
            for {set i [expr {$active ? 0 : 1}]} {$i < $nf} {incr i} {
                set px [expr {([lindex $stripes $i] + [lindex $stripes $i+1]) / 2}]
                if {$i % 2 == 0} {
                    rect metal1 [expr {$px - 0.145}] [expr {$bottom - $pad - 0.31}] [expr {$px + 0.145}] [expr {$bottom - $pad}]
                } elseif {$i < $nf - 1 || !$active} {
                    rect metal1 [expr {$px - 0.145}] [expr {$top + $pad}] [expr {$px + 0.145}] [expr {$top + $pad + 0.31}]
                }
            }
        }
        if {$active} {
            lassign [dict get $row $kind] drain gate source
            set n [llength $body]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 ? $drain : $source}]
                # sources on a supply drop straight to the tap below, past
                # no gate pads, and take a strap as well where the body has one
                set index [body_index $body $net]
                if {$net in {vss vdd} && !$pads} {
                    set sx [lindex $stripes $i]
                    rect metal1 [expr {$sx - 0.115}] [expr {$y0 + 0.68}] [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
                    if {$index < 0} continue
                }
                set sy [expr {$bottom + $wf * ($index + 0.5) / $n}]
                set sx [lindex $stripes $i]
                set half [expr {[current_net $net $name] ? 0.29 : 0.13}]
                if {[dict exists $row bare]} {
                    rect metal1 [expr {$sx - 0.145}] [expr {$sy - $half - 0.03}] [expr {$sx + 0.145}] [expr {$sy + $half + 0.03}]
                    rect mcon [expr {$sx - 0.085}] [expr {$sy - $half}] [expr {$sx + 0.085}] [expr {$sy + $half}]
                }
                via1 $sx $sy $half
                strap_point $column $name $net $sy $sx
            }
            set finger [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2}]
            set ty [expr {$bottom + $row_wf($name) + 0.75 + [lsearch $gates $gate] * $::track_pitch}]
            rect metal1 [expr {$finger - 0.13}] [expr {$top + $pad}] [expr {$finger + 0.13}] [expr {$ty + 0.16}]
            via1 $finger $ty
            strap_point $column $name $gate $ty $finger
        } else {
            rect metal1 [expr {[lindex $stripes 0] - 0.115}] [expr {$y0 + 0.68}] \
                [expr {[lindex $stripes end] + 0.115}] [expr {$bottom + 0.1}]
        }
    }
}

# the load switches' drain and source straps, a quarter and three quarters up
# their fingers
proc switch_strap_y {column {net head}} {
    set wf [dict get [mos_unit [dict get [lindex $::columns $column] lsw] 1] wf]
    expr {$::row_y(lsw) + 1.45 + $wf * ($net eq "vdd" ? 0.75 : 0.25)}
}

# load segments: bottom heads on the output straps, top heads up to the vdd
# rail or, for the switched ones, through a gap in the n-tap to their switch
proc draw_load_row {column row} {
    global row_y vdd_rail_y row_wf
    lassign [lindex $::column_x $column] x0
    set y0 $row_y(load)
    set bottom [expr {$y0 + 1.5}]
    set width [dict get $row width]
    set x [expr {$x0 + 0.4}]
    set index 0
    foreach kind [dict get $row units] {
        set length [dict get $row [expr {$kind in {NS PS} ? "switched_length" : "length"}]]
        set body [expr {[grid $length 0.01] - 0.16}]
        lassign [res_cell $width $length] cell
        set top [expr {$bottom + 4.32 + $body}]
        set cx [expr {$x + $width / 2}]
        place $cell $cx [expr {$bottom + 2.16 + $body / 2}]
        if {$kind eq "D"} {
            # both heads of a dummy go to the tap
            rect metal1 [expr {$cx - 0.15}] [expr {$y0 + 0.68}] [expr {$cx + 0.15}] [expr {$top - 0.1}]
        } else {
            set net [dict get $row $kind]
            set left [expr {$cx - $width / 2 + 0.1}]
            set right [expr {$cx + $width / 2 - 0.1}]
            # the outer segments' strap runs below the heads, so that it
            # crosses none of the inner segments' heads
            if {$index in {1 4}} {
                set sy [expr {$y0 + 1.2}]
                rect metal1 $left [expr {$sy - 0.16}] $right [expr {$bottom + 0.3}]
            } else {
                set sy [expr {$bottom + 0.6}]
            }
            set count [expr {max(1, int(($width - 0.46) / 0.8) + 1)}]
            for {set i 0} {$i < $count} {incr i} {
                set vx [expr {$cx + ($i - ($count - 1) / 2.0) * 0.8}]
                via1 $vx $sy
                strap_point $column load $net $sy $vx
            }
            if {$kind in {NS PS}} {
                set head [dict get $row ${kind}_head]
                set hy [switch_strap_y $column]
                rect metal1 $left [expr {$top - 1.0}] $right [expr {$hy + 0.35}]
                rect via1 [expr {$left + 0.05}] [expr {$hy - 0.29}] [expr {$right - 0.05}] [expr {$hy + 0.29}]
                strap_point $column lsw $head $hy $cx
            } else {
                rect metal1 $left [expr {$top - 1.0}] $right [expr {$vdd_rail_y + 0.85}]
                rect via1 [expr {$left + 0.05}] [expr {$vdd_rail_y + 0.1}] [expr {$right - 0.05}] [expr {$vdd_rail_y + 0.75}]
            }
        }
        set x [expr {$x + $width + 1.0}]
        incr index
    }
}

# a turned resistor with its heads' centres; returns the left and right head x
proc turned_res {cell length x y} {
    set body [expr {[grid $length 0.01] - 0.16}]
    set cx [expr {$x + $body / 2 + 2.16}]
    place $cell $cx $y 90
    set head [expr {$body / 2 + 1.08}]
    return [list [expr {$cx - $head}] [expr {$cx + $head}]]
}

# nic resistor row: the fixed segment from sp to sn on the lower line; above
# it sp, one half, the switch, the other half and sn, so that sp and sn see the
# same switch parasitic
proc draw_nres_row {column row} {
    global row_y nres_sn_y nres_fixed_y nres_sp_y nres_split_y nres_switch_bottom nres_track_y
    lassign [lindex $::column_x $column] x0
    set y0 $row_y(nres)
    set width [dict get $row width]
    set sp [dict get $row sp]
    set sn [dict get $row sn]
    set sn_y [expr {$y0 + $nres_sn_y}]
    set sp_y [expr {$y0 + $nres_sp_y}]

    lassign [res_cell $width [dict get $row fixed]] cell
    set cy [expr {$y0 + $nres_fixed_y}]
    lassign [turned_res $cell [dict get $row fixed] [expr {$x0 + 0.4}] $cy] left right
    rect metal1 [expr {$left - 0.15}] [expr {$cy - 0.2}] [expr {$left + 0.15}] [expr {$sp_y + 0.13}]
    via1 $left $sp_y
    strap_point $column nres $sp $sp_y $left
    rect metal1 [expr {$right - 0.15}] [expr {$sn_y - 0.13}] [expr {$right + 0.15}] [expr {$cy + 0.2}]
    via1 $right $sn_y
    strap_point $column nres $sn $sn_y $right

    set layout [nres_layout $row]
    set split [dict get $row split]
    lassign [res_cell $width $split] cell
    set cy [expr {$y0 + $nres_split_y}]
    lassign [turned_res $cell $split [expr {$x0 + 0.4}] $cy] left mida
    rect metal1 [expr {$left - 0.15}] [expr {$sp_y - 0.13}] [expr {$left + 0.15}] [expr {$cy + 0.2}]
    lassign [turned_res $cell $split [expr {$x0 + [dict get $layout second]}] $cy] midb right
    rect metal1 [expr {$right - 0.15}] [expr {$sn_y - 0.13}] [expr {$right + 0.15}] [expr {$cy + 0.2}]
    via1 $right $sn_y
    strap_point $column nres $sn $sn_y $right

    # the switch, its stripes joined to the heads on the line's centre
    set unit [dict get $layout unit]
    dict with unit {}
    set ox [expr {$x0 + [dict get $layout switch_left] + $half_x}]
    set bottom [expr {$y0 + $nres_switch_bottom}]
    place $cell $ox [expr {$bottom + $half_y - $below}]
    set first [expr {$ox - $half_x + $inset}]
    set second [expr {$ox + $half_x - $inset}]
    rect metal1 $mida [expr {$cy - 0.15}] [expr {$first + 0.115}] [expr {$cy + 0.15}]
    rect metal1 [expr {$second - 0.115}] [expr {$cy - 0.15}] $midb [expr {$cy + 0.15}]
    set ty [expr {$y0 + $nres_track_y}]
    rect metal1 [expr {$ox - 0.13}] [expr {$bottom + $wf + 0.16}] [expr {$ox + 0.13}] [expr {$ty + 0.16}]
    via1 $ox $ty
}

for {set column 0} {$column < [llength $columns]} {incr column} {
    dict for {name row} [lindex $columns $column] {
        switch $name {
            load {draw_load_row $column $row}
            nres {draw_nres_row $column $row}
            default {draw_mos_row $column $name $row}
        }
    }
}

# each load switch's source strap drops to the vdd rail beside it, on the side
# away from the risers
for {set column 0} {$column <= $last} {incr column} {
    set row [dict get [lindex $columns $column] lsw]
    lassign [lindex $column_x $column] x0
    lassign [unit_lefts $row] left_n left_p
    set span [expr {2 * [dict get [mos_unit $row 1] half_x]}]
    set y [switch_strap_y $column vdd]
    foreach x [list [expr {$x0 + $left_n - 0.6}] [expr {$x0 + $left_p + $span + 0.6}]] {
        strap_point $column lsw vdd $y $x
        rect metal2 [expr {$x - 0.6}] [expr {$vdd_rail_top - 0.6}] [expr {$x + 0.35}] [expr {$y + 0.3}]
    }
}

# the chain's inputs enter from the left edge
foreach net {inp inn} {
    foreach key [array names straps [list 0 pair $net *]] {
        lappend straps($key) 0.45
        set input_y($net) [lindex $key 3]
    }
}

# global lines: vbt on the tail gates of the input and gain stages, vbn on
# every nic tail, rate_q on the nic switches and rate_b on the load switches;
# the swing stage's tail gate keeps its own vbir strap
set tail_gate_y [expr {$row_y(tail) + 1.45 + $row_wf(tail) + 0.75}]
set ntail_gate_y [expr {$row_y(ntail) + 1.45 + $row_wf(ntail) + 0.75}]
set nsw_gate_y [expr {$row_y(nsw) + 1.45 + $row_wf(nsw) + 0.75}]
set nres_gate_y [expr {$row_y(nres) + $nres_track_y}]
set lsw_gate_y [expr {$row_y(lsw) + 1.45 + $row_wf(lsw) + 0.75}]
set global_lines [list vbt $tail_gate_y vbn $ntail_gate_y rate_q $nsw_gate_y rate_q $nres_gate_y rate_b $lsw_gate_y]

proc global_line {net y} {
    foreach {line_net line_y} $::global_lines {
        if {$net eq $line_net && abs($y - $line_y) < 0.01} {return 1}
    }
    return 0
}

set vbt_right 0
set nic_x {}
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_x $column] x0 x1
    if {[llength [array names straps [list $column tail vbt *]]]} {set vbt_right $x1}
    if {$nic_x eq {} && [dict exists [lindex $columns $column] ntail]} {set nic_x $x0}
}
rect metal2 0.2 [expr {$tail_gate_y - 0.15}] [expr {$vbt_right - 0.2}] [expr {$tail_gate_y + 0.15}]
rect metal2 [expr {$nic_x + 0.2}] [expr {$ntail_gate_y - 0.15}] [expr {$chain_right - 0.2}] [expr {$ntail_gate_y + 0.15}]
foreach y [list $nsw_gate_y $nres_gate_y $lsw_gate_y] {
    rect metal2 0.2 [expr {$y - 0.15}] [expr {$chain_right - 0.2}] [expr {$y + 0.15}]
}

# the two rate_q lines meet in the input stage's column, which has no nic
set rate_q_x 1.0
via2 $rate_q_x $nres_gate_y
via2 $rate_q_x $nsw_gate_y
rect metal3 [expr {$rate_q_x - 0.2}] [expr {$nres_gate_y - 0.35}] [expr {$rate_q_x + 0.2}] [expr {$nsw_gate_y + 0.35}]

# m3 columns: a via2 wherever a strap of the column's net passes
array set column_vias {}
foreach key [array names straps] {
    lassign $key column name net y
    if {[global_line $net $y]} continue
    set owner $column
    if {![dict exists [lindex $m3_columns $owner] $net]} {
        set owner [expr {$column - 1}]
        if {$owner < 0 || ![dict exists [lindex $m3_columns $owner] $net]} continue
    }
    set cx [dict get [lindex $m3_columns $owner] $net]
    via2 $cx $y
    lappend straps($key) $cx
    lappend column_vias($owner,$net) $y
    if {[tail_net $net]} {
        rect metal2 [expr {$cx - 0.25}] [expr {$y - 0.95}] [expr {$cx + 0.25}] [expr {$y + 0.95}]
        rect via2 [expr {$cx - 0.15}] [expr {$y - 0.9}] [expr {$cx + 0.15}] [expr {$y + 0.9}]
        lappend column_vias($owner,$net) [expr {$y - 0.6}] [expr {$y + 0.6}]
    }
}

for {set column 0} {$column <= $last} {incr column} {
    set placed [lindex $m3_columns $column]
    lappend column_vias($column,vdd) $vdd_y
    if {![dict exists [lindex $columns $column] ntail]} continue
    set cx [dict get $placed vbn]
    via2 $cx $ntail_gate_y
    lappend column_vias($column,vbn) $ntail_gate_y
}

# vss column: a via stack on each p-tap of the column's rows
for {set column 0} {$column <= $last} {incr column} {
    set cx [dict get [lindex $m3_columns $column] vss]
    dict for {name row} [lindex $columns $column] {
        if {$name eq "lsw"} continue
        set ty [expr {$row_y($name) + 0.585}]
        rect metal2 [expr {$cx - 0.65}] [expr {$ty - 0.2}] [expr {$cx + 0.2}] [expr {$ty + 0.2}]
        via1 [expr {$cx - 0.43}] $ty
        via2 $cx $ty
        lappend column_vias($column,vss) $ty
    }
    lappend column_vias($column,vss) [expr {$bottom_rail_y + $rail_width / 2}]
}

# supply rails along the top and bottom edges, the top one with metal2 for the
# load heads' vias
foreach layer {metal3 metal4} {
    rect $layer 0 $bottom_rail_y $chain_right $bottom_rail_top
}
via_band via3 0.2 [expr {$bottom_rail_y + 0.2}] [expr {$chain_right - 0.2}] [expr {$bottom_rail_top - 0.2}]
foreach layer {metal2 metal3 metal4} {
    rect $layer 0 $vdd_rail_y $chain_right $vdd_rail_top
}
via_band via2 0.2 [expr {$vdd_rail_y + 1.0}] [expr {$chain_right - 0.2}] [expr {$vdd_rail_y + 1.8}]
via_band via3 0.2 [expr {$vdd_rail_y + 1.9}] [expr {$chain_right - 0.2}] [expr {$vdd_rail_top - 0.2}]

# metal4 straps over every column, vss left of the middle and vdd right of it;
# vss stops on the tap above the tail row and vdd over the load heads, because
# straps across the output rows added about 0.6 fF to every output
set strap_rows {nres nsw ncap ntail tail cross}
set vss_strap_top [expr {$row_y(cross) + 0.95}]
set vdd_strap_bottom [expr {$row_y(load) + 1.5 + 2.4}]
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_body $column] left right
    set vss_x [expr {($left + $right) / 2 - 0.5 - $vss_strap_width}]
    set vdd_x [expr {($left + $right) / 2 + 0.5}]
    rect metal4 $vss_x $bottom_rail_y [expr {$vss_x + $vss_strap_width}] $vss_strap_top
    rect metal4 $vdd_x $vdd_strap_bottom [expr {$vdd_x + $strap_width}] $vdd_rail_top
    foreach name $strap_rows {
        set y0 $row_y($name)
        set low [expr {$name in $current_rows ? 0 : 0.3}]
        if {$low} {tap_rail $vss_x [expr {$vss_x + $vss_strap_width}] $y0 $low}
        rect metal3 $vss_x [expr {$y0 + $low - 0.05}] [expr {$vss_x + $vss_strap_width}] [expr {$y0 + 0.95}]
        rect via2 [expr {$vss_x + 0.1}] [expr {$y0 + $low + 0.05}] [expr {$vss_x + $vss_strap_width - 0.1}] [expr {$y0 + 0.85}]
        rect via3 [expr {$vss_x + 0.1}] [expr {$y0 + $low}] [expr {$vss_x + $vss_strap_width - 0.1}] [expr {$y0 + 0.9}]
    }
}

# straps, then the m3 columns over them
foreach key [array names straps] {
    lassign $key column name net y
    if {[global_line $net $y]} continue
    set xs [lsort -real $straps($key)]
    set half [expr {[current_net $net $name] ? 0.3 : 0.15}]
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]
}
foreach key [array names column_vias] {
    lassign [split $key ,] column net
    set ys [lsort -real $column_vias($key)]
    set cx [dict get [lindex $m3_columns $column] $net]
    rect metal3 [expr {$cx - 0.2}] [expr {[lindex $ys 0] - 0.35}] [expr {$cx + 0.2}] [expr {[lindex $ys end] + 0.35}]
}

# rail table, with the sheet resistances of the kit's technology LEF
array set sheet_ohms {metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047}

proc rail {name x y length layers} {
    set siemens 0
    set widths {}
    foreach {layer width} $layers {
        set siemens [expr {$siemens + $width / ($::sheet_ohms($layer) * $length)}]
        lappend widths [format "%s %.2f" $layer $width]
    }
    puts [format "rail %-13s x %7.2f y %6.2f length %6.2f ohms %7.4f width %s" \
        $name $x $y $length [expr {1 / $siemens}] [join $widths " + "]]
}

rail vdd_rail 0 $vdd_rail_y $chain_right [list metal2 $rail_width metal3 $rail_width metal4 $rail_width]
rail vss_rail 0 $bottom_rail_y $chain_right [list metal3 $rail_width metal4 $rail_width]
foreach name $current_rows {
    rail tap_$name 0 $row_y($name) $chain_right {metal1 0.29 metal2 0.9}
}
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_body $column] left right
    set middle [expr {($left + $right) / 2}]
    rail vss_strap_$column [expr {$middle - 0.5 - $vss_strap_width}] $bottom_rail_top \
        [expr {$vss_strap_top - $bottom_rail_top}] [list metal4 $vss_strap_width]
    rail vdd_strap_$column [expr {$middle + 0.5}] $vdd_strap_bottom \
        [expr {$vdd_rail_y - $vdd_strap_bottom}] [list metal4 $strap_width]
    set row [dict get [lindex $columns $column] load]
    set head [expr {$row_y(load) + 1.5 + 4.16 + [grid [dict get $row length] 0.01]}]
    rail riser_$column $middle $head [expr {$vdd_rail_y + 0.1 - $head}] \
        [list metal1 [expr {[dict get $row width] - 0.2}]]
    set head [expr {$row_y(load) + 1.5 + 4.16 + [grid [dict get $row switched_length] 0.01]}]
    set hy [switch_strap_y $column]
    rail switched_riser_$column $middle $head [expr {$hy - $head}] \
        [list metal1 [expr {[dict get $row width] - 0.2}]]
}

# labels on metal in the top cell; the ports in the order of the schematic
proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
}

for {set column 0} {$column <= $last} {incr column} {
    dict for {net cx} [lindex $m3_columns $column] {
        if {$net in {vdd vss vbn}} continue
        if {![info exists column_vias($column,$net)]} continue
        pin $net metal3 $cx [lindex [lsort -real $column_vias($column,$net)] 0]
    }
}
foreach x [list 0 [expr {$chain_right - 2 * $rail_width}]] {
    box values [grid $x] [grid $vdd_rail_y] [grid [expr {$x + 2 * $rail_width}]] [grid $vdd_rail_top]
    label vdd c metal4
    box values [grid $x] [grid $bottom_rail_y] [grid [expr {$x + 2 * $rail_width}]] [grid $bottom_rail_top]
    label vss c metal4
}
pin inp metal2 0.35 $input_y(inp)
pin inn metal2 0.35 $input_y(inn)
pin vbn metal2 [expr {$nic_x + 0.4}] $ntail_gate_y
pin vbt metal2 0.4 $tail_gate_y
foreach key [array names straps [list * tail vbir *]] {
    pin vbir metal2 [lindex [lsort -real $straps($key)] 0] [lindex $key 3]
}
pin rate_q metal2 0.4 $nres_gate_y
pin rate_b metal2 0.4 $lsw_gate_y

# the switched segments' heads, where the off switch's capacitance sits
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_x $column] x0
    foreach {net riser} [dict get [lindex $columns $column] lsw risers] {
        pin $net metal2 [expr {$x0 + $riser}] [switch_strap_y $column]
    }
}

set index 0
foreach port $ports {
    port $port makeall [incr index]
}

file mkdir $out_dir
select top cell
gds write $out_dir/$top.gds
quit -noprompt
