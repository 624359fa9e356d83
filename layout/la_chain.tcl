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
set ntail_size {10 4 0.5}
set ncap_size  {16 2 0.75}
set nres_width 0.69
set nres_value 1750

set out_dir build/layout
set top la_chain
set ports {vdd vss inp inn outp outn fbp fbn vbn vbir}

# load and nic resistor lengths, as in the schematics
proc res_length {value k width} {
    expr {($value / $k - 345.8 / ($width + 0.156)) * $width / 325 - 0.247}
}

# each load is two parallel segments of twice its value, each the kit width
# below half the load width but never under the bias replica's 0.69 um
proc segment_width {width} {
    expr {max(($width - 0.03) / 2, min($width, 0.69))}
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

# the tail nets carry a whole stage current, so their straps are wider and
# take two via1 cuts a stripe and four via2 cuts at the m3 column
proc tail_net {net} {
    string match *_tail $net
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

# rows of one column
#   units: placement order, D a dummy tied to vss
#   A, B, T: drain, gate and source nets
#   body: strap nets from bottom to top, gates: gate track nets
proc column_rows {column} {
    global stages pair_size tail_size cross_size ntail_size ncap_size nres_width nres_value
    lassign [lindex $stages $column] stage nic k rw r1 c t
    lassign [out_nets $column] outp outn
    lassign [in_nets $column] inp inn
    set tail ${stage}_tail
    set vtail [expr {$column == [llength $stages] - 1 ? "vbir" : "vbn"}]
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

    set sw [segment_width $rw]
    dict set rows load [dict create width $sw length [res_length [expr {2 * $r1}] $k $sw] \
        units {D R1 R2 R2 R1 D} R1 $outp R2 $outn]

    if {$nic eq {}} {return $rows}
    set sp ${nic}_sp
    set sn ${nic}_sn

    lassign $cross_size w nf l
    dict set rows cross [dict create kind nfet_01v8_lvt l $l w [expr {$w * $k}] nf $nf per 2 \
        units {D A B B A D} A [list $outp $outn $sp] B [list $outn $outp $sn] \
        body [list $outp $sp $sn $outn] gates [list $outn $outp]]

    lassign $ntail_size w nf l
    dict set rows ntail [dict create kind nfet_01v8 l $l w [expr {$w * $k * $t}] nf $nf per 2 \
        units {D A B B A D} A [list $sp vbn vss] B [list $sn vbn vss] \
        body [list $sp $sn] gates {vbn}]

    lassign $ncap_size w nf l
    dict set rows ncap [dict create kind nfet_01v8_lvt l $l w [expr {$w * $k * $c}] nf $nf per 1 \
        units {D A B D} A [list $sp vdd $sp] B [list $sn vdd $sn] \
        body [list $sp $sn] gates {vdd}]

    dict set rows nres [dict create width $nres_width \
        length [res_length $nres_value $k $nres_width] left $sp right $sn]
    return $rows
}

# one finger group of a device: cell, half sizes, fingers, gate extension below and above
proc mos_unit {row top} {
    # fewer, wider fingers where the body would not hold its straps
    set per [dict get $row per]
    set nf_unit [expr {max([dict get $row nf] / $per, 1)}]
    set least [expr {0.47 * [llength [dict get $row body]] + 0.1}]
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
    lassign [device sky130_fd_pr__[dict get $row kind] w $wf l $l nf $nf_unit \
        guard 0 topc $top botc [expr {!$top}] full_metal 1] cell half_x half_y
    return [dict create cell $cell half_x $half_x half_y $half_y nf $nf_unit wf $wf l $l \
        below $below above $above]
}

proc mos_row_width {row} {
    set width 0
    foreach kind [dict get $row units] {
        set unit [mos_unit $row [expr {$kind ne "D"}]]
        set width [expr {$width + 2 * [dict get $unit half_x] + 0.6}]
    }
    return $width
}

proc res_cell {width length} {
    set name [string map {. p} [format %.2f $width]]
    return [device sky130_fd_pr__res_high_po_$name w $width l [grid $length 0.01] guard 0]
}

# row order and common heights; gate tracks of the two outputs are kept apart
set track_pitch 0.9
set rail_width 2.8
set strap_width 2.0
set row_order {nres ncap ntail tail cross pair load}
set columns {}
for {set column 0} {$column < [llength $stages]} {incr column} {
    lappend columns [column_rows $column]
}

array set row_wf {}
array set row_tracks {}
foreach rows $columns {
    dict for {name row} $rows {
        if {![dict exists $row kind]} continue
        set wf [dict get [mos_unit $row 1] wf]
        if {![info exists row_wf($name)] || $wf > $row_wf($name)} {set row_wf($name) $wf}
        set row_tracks($name) [llength [dict get $row gates]]
    }
}

# row origins; the load row's height follows its longest resistor
array set row_y {}
set y 0
foreach name $row_order {
    set row_y($name) $y
    if {$name eq "nres"} {
        set y [expr {$y + 3.85}]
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
set bottom_rail_y [expr {-0.4 - $rail_width}]
set bottom_rail_top [expr {$bottom_rail_y + $rail_width}]

# column extents and m3 columns on the right of each
set right_nets {outp vdd outn tail sp sn vbn vss}
set x 0
set column_x {}
set column_body {}
set m3_columns {}
for {set column 0} {$column < [llength $columns]} {incr column} {
    set rows [lindex $columns $column]
    set width 0
    dict for {name row} $rows {
        if {[dict exists $row kind]} {
            set row_width [mos_row_width $row]
        } elseif {$name eq "load"} {
            set count [llength [dict get $row units]]
            set row_width [expr {$count * [dict get $row width] + ($count - 1) * 1.0}]
        } else {
            set row_width [expr {[grid [dict get $row length] 0.01] - 0.16 + 4.32}]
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
    }
    dict set nets vbn vbn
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

load $top -silent

# substrate taps under every row, across the whole chain; the strips of the rows
# whose sources return to vss are doubled on metal2 to carry that current, and
# the others keep metal2 away from the gate tracks below them
set current_rows {ntail tail}

proc tap {x1 x2 y0} {
    rect psd $x1 $y0 $x2 [expr {$y0 + 0.5}]
    rect psc [expr {$x1 + 0.2}] [expr {$y0 + 0.165}] [expr {$x2 - 0.2}] [expr {$y0 + 0.335}]
    rect locali [expr {$x1 + 0.1}] [expr {$y0 + 0.085}] [expr {$x2 - 0.1}] [expr {$y0 + 0.75}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y0 + 0.5}] [expr {$x2 - 0.2}] [expr {$y0 + 0.67}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y0 + 0.44}] [expr {$x2 - 0.1}] [expr {$y0 + 0.73}]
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

foreach name $row_order {
    tap 0 $chain_right $row_y($name)
    if {$name in $current_rows} {tap_rail 0 $chain_right $row_y($name) 0}
}

# transistor rows
proc draw_mos_row {column name row} {
    global row_y row_wf
    lassign [lindex $::column_x $column] x0
    set y0 $row_y($name)
    set bottom [expr {$y0 + 1.45}]
    set body [dict get $row body]
    set gates [dict get $row gates]
    set x [expr {$x0 + 0.4}]
    foreach kind [dict get $row units] {
        set active [expr {$kind ne "D"}]
        set unit [mos_unit $row $active]
        dict with unit {}
        set ox [expr {$x + $half_x}]
        place $cell $ox [expr {$bottom + $half_y - $below}]
        set top [expr {$bottom + $wf}]
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [expr {$ox - $half_x + 0.145 + $i * (2 * $half_x - 0.29) / $nf}]
        }
        if {$nf > 1} {
            set first [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2}]
            set last [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2}]
            rect poly [expr {$first - $l / 2}] [expr {$top + 0.11}] [expr {$last + $l / 2}] [expr {$top + 0.44}]
        }
        # the generator's lone gate pads are under the metal1 minimum area
        if {$nf > 1 && $l < 0.26} {
            set pad [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2}]
            if {$active} {
                rect metal1 [expr {$pad - 0.145}] [expr {$bottom - 0.47}] [expr {$pad + 0.145}] [expr {$bottom - 0.16}]
            } else {
                set pad [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2}]
                rect metal1 [expr {$pad - 0.145}] [expr {$top + 0.16}] [expr {$pad + 0.145}] [expr {$top + 0.47}]
            }
        }
        if {$active} {
            lassign [dict get $row $kind] drain gate source
            set n [llength $body]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 ? $drain : $source}]
                # sources on vss drop straight to the tap below
                if {$net eq "vss"} {
                    set sx [lindex $stripes $i]
                    rect metal1 [expr {$sx - 0.115}] [expr {$y0 + 0.68}] [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
                    continue
                }
                set sy [expr {$bottom + $wf * ([lsearch $body $net] + 0.5) / $n}]
                set sx [lindex $stripes $i]
                via1 $sx $sy [expr {[tail_net $net] ? 0.29 : 0.13}]
                strap_point $column $name $net $sy $sx
            }
            set finger [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2}]
            set ty [expr {$bottom + $row_wf($name) + 0.75 + [lsearch $gates $gate] * $::track_pitch}]
            rect metal1 [expr {$finger - 0.13}] [expr {$top + 0.16}] [expr {$finger + 0.13}] [expr {$ty + 0.16}]
            via1 $finger $ty
            strap_point $column $name $gate $ty $finger
        } else {
            rect metal1 [expr {[lindex $stripes 0] - 0.115}] [expr {$y0 + 0.68}] \
                [expr {[lindex $stripes end] + 0.115}] [expr {$bottom + 0.1}]
        }
        set x [expr {$ox + $half_x + 0.6}]
    }
}

# load segments: bottom heads on the output straps, top heads up to the vdd rail
proc draw_load_row {column row} {
    global row_y vdd_rail_y
    lassign [lindex $::column_x $column] x0
    set y0 $row_y(load)
    set bottom [expr {$y0 + 1.5}]
    set width [dict get $row width]
    set body [expr {[grid [dict get $row length] 0.01] - 0.16}]
    lassign [res_cell $width [dict get $row length]] cell
    set top [expr {$bottom + 4.32 + $body}]
    set x [expr {$x0 + 0.4}]
    foreach kind [dict get $row units] {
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
            if {$kind eq "R1"} {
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
            rect metal1 $left [expr {$top - 1.0}] $right [expr {$vdd_rail_y + 0.85}]
            rect via1 [expr {$left + 0.05}] [expr {$vdd_rail_y + 0.1}] [expr {$right - 0.05}] [expr {$vdd_rail_y + 0.75}]
        }
        set x [expr {$x + $width + 1.0}]
    }
}

# nic resistor, turned to lie along the row
proc draw_nres_row {column row} {
    global row_y
    lassign [lindex $::column_x $column] x0
    set y0 $row_y(nres)
    set body [expr {[grid [dict get $row length] 0.01] - 0.16}]
    lassign [res_cell [dict get $row width] [dict get $row length]] cell
    set cx [expr {$x0 + 0.4 + $body / 2 + 2.16}]
    set cy [expr {$y0 + 2.3}]
    place $cell $cx $cy 90
    set head [expr {$body / 2 + 1.08}]
    set low [expr {$y0 + 1.25}]
    set high [expr {$y0 + 3.35}]
    set left [expr {$cx - $head}]
    set right [expr {$cx + $head}]
    rect metal1 [expr {$left - 0.15}] [expr {$cy - 0.2}] [expr {$left + 0.15}] [expr {$high + 0.13}]
    via1 $left $high
    strap_point $column nres [dict get $row left] $high $left
    rect metal1 [expr {$right - 0.15}] [expr {$low - 0.13}] [expr {$right + 0.15}] [expr {$cy + 0.2}]
    via1 $right $low
    strap_point $column nres [dict get $row right] $low $right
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

# the chain's inputs enter from the left edge
foreach net {inp inn} {
    foreach key [array names straps [list 0 pair $net *]] {
        lappend straps($key) 0.45
        set input_y($net) [lindex $key 3]
    }
}

# m3 columns: a via2 wherever a strap of the column's net passes
array set column_vias {}
set global_nets {vbn}
foreach key [array names straps] {
    lassign $key column name net y
    if {$net in $global_nets} continue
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

# global lines: vbn on the tail gates biased from vbn and on every nic tail
# gate; the swing stage's tail gate keeps its own vbir strap
set tail_gate_y [expr {$row_y(tail) + 1.45 + $row_wf(tail) + 0.75}]
set ntail_gate_y [expr {$row_y(ntail) + 1.45 + $row_wf(ntail) + 0.75}]
set last [expr {[llength $columns] - 1}]
set vbn_right 0
set nic_x {}
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_x $column] x0 x1
    if {[llength [array names straps [list $column tail vbn *]]]} {set vbn_right $x1}
    if {$nic_x eq {} && [dict exists [lindex $columns $column] ntail]} {set nic_x $x0}
}
rect metal2 0.2 [expr {$tail_gate_y - 0.15}] [expr {$vbn_right - 0.2}] [expr {$tail_gate_y + 0.15}]
if {$nic_x ne {}} {
    rect metal2 [expr {$nic_x + 0.2}] [expr {$ntail_gate_y - 0.15}] [expr {$chain_right - 0.2}] [expr {$ntail_gate_y + 0.15}]
}
for {set column 0} {$column <= $last} {incr column} {
    set placed [lindex $m3_columns $column]
    lappend column_vias($column,vdd) $vdd_y
    if {![dict exists [lindex $columns $column] ntail]} continue
    set cx [dict get $placed vbn]
    via2 $cx $ntail_gate_y
    lappend column_vias($column,vbn) $ntail_gate_y
    if {[llength [array names straps [list $column tail vbn *]]]} {
        via2 $cx $tail_gate_y
        lappend column_vias($column,vbn) $tail_gate_y
    }
}

# vss column: a via stack on each tap of the column's rows
for {set column 0} {$column <= $last} {incr column} {
    set cx [dict get [lindex $m3_columns $column] vss]
    dict for {name row} [lindex $columns $column] {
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
set strap_rows {nres ncap ntail tail cross}
set vss_strap_top [expr {$row_y(cross) + 0.95}]
set vdd_strap_bottom [expr {$row_y(load) + 1.5 + 2.4}]
for {set column 0} {$column <= $last} {incr column} {
    lassign [lindex $column_body $column] left right
    set vss_x [expr {($left + $right) / 2 - 0.5 - $strap_width}]
    set vdd_x [expr {($left + $right) / 2 + 0.5}]
    rect metal4 $vss_x $bottom_rail_y [expr {$vss_x + $strap_width}] $vss_strap_top
    rect metal4 $vdd_x $vdd_strap_bottom [expr {$vdd_x + $strap_width}] $vdd_rail_top
    foreach name $strap_rows {
        set y0 $row_y($name)
        set low [expr {$name in $current_rows ? 0 : 0.3}]
        if {$low} {tap_rail $vss_x [expr {$vss_x + $strap_width}] $y0 $low}
        rect metal3 $vss_x [expr {$y0 + $low - 0.05}] [expr {$vss_x + $strap_width}] [expr {$y0 + 0.95}]
        rect via2 [expr {$vss_x + 0.1}] [expr {$y0 + $low + 0.05}] [expr {$vss_x + $strap_width - 0.1}] [expr {$y0 + 0.85}]
        rect via3 [expr {$vss_x + 0.1}] [expr {$y0 + $low}] [expr {$vss_x + $strap_width - 0.1}] [expr {$y0 + 0.9}]
    }
}

# straps, then the m3 columns over them
foreach key [array names straps] {
    lassign $key column name net y
    if {$net in $global_nets} continue
    set xs [lsort -real $straps($key)]
    set half [expr {[tail_net $net] ? 0.3 : 0.15}]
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
    rail vss_strap_$column [expr {$middle - 0.5 - $strap_width}] $bottom_rail_top \
        [expr {$vss_strap_top - $bottom_rail_top}] [list metal4 $strap_width]
    rail vdd_strap_$column [expr {$middle + 0.5}] $vdd_strap_bottom \
        [expr {$vdd_rail_y - $vdd_strap_bottom}] [list metal4 $strap_width]
    set row [dict get [lindex $columns $column] load]
    set head [expr {$row_y(load) + 1.5 + 4.16 + [grid [dict get $row length] 0.01]}]
    rail riser_$column $middle $head [expr {$vdd_rail_y + 0.1 - $head}] \
        [list metal1 [expr {[dict get $row width] - 0.2}]]
}

# labels on metal in the top cell; the ten ports in the order of the schematic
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
pin vbn metal2 0.4 $tail_gate_y
foreach key [array names straps [list * tail vbir *]] {
    pin vbir metal2 [lindex [lsort -real $straps($key)] 0] [lindex $key 3]
}

set index 0
foreach port $ports {
    port $port makeall [incr index]
}

file mkdir $out_dir
select top cell
gds write $out_dir/$top.gds
quit -noprompt
