# device sizes: model, finger width, length, fingers
set inverter_n  {nfet_01v8_lvt 1.55 0.35 2}
set inverter_p  {pfet_01v8_lvt 3.6  0.35 2}
set feed_n      {nfet_01v8 1.55 0.15 1}
set feed_p      {pfet_01v8 3.1  0.15 2}
set coupling_n  {nfet_01v8 1.2  0.15 3}
set tuning_p    {pfet_01v8 3.15 0.15 8}
set gate_n      {nfet_01v8 2.0  0.15 2}
set gate_p      {pfet_01v8 4.0  0.15 2}
set hold_n      {nfet_01v8 0.42 0.15 1}
set hold_p      {pfet_01v8 0.42 0.15 1}
set enable_n    {nfet_01v8 0.84 0.15 1}
set enable_p    {pfet_01v8 1.68 0.15 1}

# bank: switch widths and fingers per bit, and the leakers
set switch_w    {0.75 1.5 3.0 6.0}
set switch_nf   {1 1 2 4}
set leakers     {{pfet_01v8_lvt 0.42 1 1} {pfet_01v8_lvt 0.84 1 1} {pfet_01v8_lvt 1.68 1 1}
                 {pfet_01v8_lvt 1.68 1 2}}
set unit_cap    2.6
set load_cap    15.0

# Magic counts metal4 over metal3 under a MIM top plate as capacitance in parallel with the
# capacitor, so every top-plate contact is the narrowest strip that the generator draws. The
# bank units put theirs on the plate's west edge, where less of the plate lies beside it.
set top_cover   1
set unit_cover  +1
set unit_strip  -0.865

# common-centroid core, the row nearest the strip first; the digit is the bit of each unit
set bank_core {
    {3 3 3}
    {2 3 2}
    {1 0 1}
    {2 3 2}
    {3 3 3}
}

# floorplan
set column_gap   0.6
set track_pitch  0.8
set track_width  0.14
set tracks       {own ring3 ring1 ring2}
set unit_pitch_x 5.65
set unit_pitch_y 4.2

# step from each node's load capacitor to its bank's entry
set bank_jog     {-2.65 -2.65 2.65}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir/parts
addpath $out_dir/parts
units internal

# coordinates
# Parts and local wiring are drawn in a frame {x0 y0 sx sy}. The upper half of the strip is
# the lower half mirrored about the axis, y = 0.
set frame {0 0 1 1}

proc i {value} { expr {int(round($value * 200.0))} }
proc gx {x} { lassign $::frame x0 y0 sx sy; expr {$x0 + $sx * $x} }
proc gy {y} { lassign $::frame x0 y0 sx sy; expr {$y0 + $sy * $y} }

proc rect {layer x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    set c [gy $y1]
    set d [gy $y2]
    box values [i [expr {min($a, $b)}]] [i [expr {min($c, $d)}]] \
               [i [expr {max($a, $b)}]] [i [expr {max($c, $d)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# via1 with its landing extended vertically, which the one-direction enclosure rules accept
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# vertical m2 from a pad to a track or rail, landed with via1
proc drop {x y1 y2} {
    set end [expr {$y2 + ($y2 > $y1 ? 0.16 : -0.16)}]
    vline metal2 $x $y1 $end 0.26
    via1 $x $y2
}

# generated parts
# Parts are drawn once in a scratch cell. Their strip and gate contacts are read back from
# the saved .mag, because the generator's finger pitch changes with the finger count.
array set part {}

proc part {kind args} {
    set key "$kind $args"
    if {[info exists ::part($key)]} { return $::part($key) }
    load ninring_parts
    box values 0 0 0 0
    set name p[array size ::part]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    load $def
    save $::out_dir/parts/$def
    set ::part($key) [list $def [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] \
                          {*}[contacts $::out_dir/parts/$def.mag]]
    set ::origin($def) [list $x1 $y1]
    load ninring_ring
    return $::part($key)
}

proc contacts {file} {
    set layer ""
    array set shapes {viali {} polycont {} diffc {}}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            if {[regexp {diffc$} $layer]} { set layer diffc }
            continue
        }
        if {[info exists shapes($layer)] && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($layer) [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
        }
    }
    close $channel
    if {$shapes(diffc) eq ""} { return {} }

    # strips from the diffusion contacts, with the height of the metal contacts on them
    set xs {}
    foreach {x1 y1 x2 y2} $shapes(diffc) {
        set x [expr {round(($x1 + $x2) * 100.0) / 200.0}]
        if {$x ni $xs} { lappend xs $x }
    }
    set xs [lsort -real $xs]
    set levels {}
    set pad_x1 1e9
    set pad_low 1e9
    set pad_high 0
    foreach {x1 y1 x2 y2} $shapes(viali) {
        set x [expr {($x1 + $x2) / 2.0}]
        set strip [lsearch -exact $xs [expr {round($x * 200.0) / 200.0}]]
        if {$strip >= 0 && $x2 - $x1 < 0.25} {
            dict lappend levels [expr {$strip % 2}] [expr {($y1 + $y2) / 2.0}] $y2
            continue
        }
        foreach {px1 py1 px2 py2} $shapes(polycont) {
            if {$x > $px1 && $x < $px2 && $y1 < $py2 && $y2 > $py1} {
                set pad_x1 [expr {min($pad_x1, $x1 - 0.06)}]
                set pad_low [expr {min($pad_low, min(abs($y1), abs($y2)) - 0.03)}]
                set pad_high [expr {max($pad_high, max(abs($y1), abs($y2)) + 0.03)}]
            }
        }
    }
    set odd [lindex [dict get $levels 1] 0]
    set even [lindex [dict get $levels 0] 0]
    set top [expr {[lindex [dict get $levels 0] 1] + 0.06}]
    return [list $xs $top $pad_x1 $pad_low $pad_high $odd $even]
}

# getcell puts the generator's fixed box, not the drawn extent, at the box corner
proc place {def name x y} {
    load ninring_ring
    lassign [dimensions $def] width height
    lassign $::origin($def) dx dy
    set x1 [expr {[i [expr {[gx $x] - $width / 2.0}]] - $dx}]
    set y1 [expr {[i [expr {[gy $y] - $height / 2.0}]] - $dy}]
    box values $x1 $y1 $x1 $y1
    getcell $def
    identify $name
    lassign $::frame x0 y0 sx sy
    if {$sx < 0 || $sy < 0} {
        select cell $name
        if {$sx < 0} { sideways }
        if {$sy < 0} { upsidedown }
        select clear
    }
}

proc dimensions {def} {
    foreach {key value} [array get ::part] {
        if {[lindex $value 0] eq $def} { return [lrange $value 1 2] }
    }
}

# Ring devices carry metal on each finger only where its strap lands, at the end facing away
# from the rail for the odd fingers and at the rail end for the even ones, which keeps the
# coupling between neighbouring fingers low. Other devices are fully covered.
proc mos_part {size {facing 0}} {
    lassign $size model w l nf
    set cover {}
    if {$facing != 0} {
        set ends [expr {$facing > 0 ? {-20 +20} : {+20 -20}}]
        set cover [list viasrc [lindex $ends 0] viadrn [lindex $ends 1]]
    }
    part $model w $w l $l nf $nf guard 1 viagt 100 viagb 100 {*}$cover
}

# transistor with strapped fingers, standing on a rail
# The near strap (odd strips) faces away from the rail. The gate rows are joined beyond the
# last strip. Returns the pads in the frame it was drawn in: near strap centre, far strips,
# and the gate pads on the near and far side.
# With cover "ends" the straps land where the generator put the finger metal, on fingers of
# 1 um or more, where the two ends lie far enough apart. With cover
# "gate" both straps face away from the rail, the far one 0.5 um further in, so that both of an
# input gate's nets leave towards the channel.
proc mos {name size x rail_y facing {cover full}} {
    lassign $size model w
    if {$w < 0.8 || ($cover eq "ends" && $w < 1.0)} { set cover full }
    lassign [mos_part $size [expr {$cover eq "ends" ? $facing : 0}]] def width height xs top pad_x1 pad_low pad_high odd even
    set y [expr {$rail_y + $facing * $height / 2.0}]
    place $def $name $x $y

    if {$cover eq "ends"} {
        set near_y [expr {round(($y + $odd) * 200.0) / 200.0}]
        set far_y [expr {round(($y + $even) * 200.0) / 200.0}]
    } elseif {$cover eq "gate"} {
        set near_y [expr {$y + $facing * ($top - 0.2)}]
        set far_y [expr {$near_y - $facing * 0.5}]
    } elseif {$w < 0.8} {
        set near_y $y
        set far_y $y
    } else {
        set near_y [expr {$y + $facing * ($top - 0.2)}]
        set far_y [expr {$y - $facing * ($top - 0.2)}]
    }
    set near {}
    set far {}
    foreach sx $xs index [lsearch -all $xs *] {
        set px [expr {$x + $sx}]
        if {$index % 2} {
            lappend near $px
            via1 $px $near_y
        } else {
            lappend far $px
            via1 $px $far_y
        }
    }
    foreach strap [list $near $far] strap_y [list $near_y $far_y] {
        if {[llength $strap] > 1} {
            hline metal2 [expr {[lindex $strap 0] - 0.13}] [expr {[lindex $strap end] + 0.13}] $strap_y 0.32
        }
    }

    set edge [lindex $xs end]
    foreach s {1 -1} {
        rect metal1 [expr {$x + $pad_x1}] [expr {$y + $s * $pad_low}] [expr {$x + $edge + 0.685}] [expr {$y + $s * $pad_high}]
    }
    rect metal1 [expr {$x + $edge + 0.285}] [expr {$y - $pad_high}] [expr {$x + $edge + 0.685}] [expr {$y + $pad_high}]
    set gate_x [expr {$x + $edge + 0.485}]
    set gate_dy [expr {($pad_low + $pad_high) / 2.0}]
    foreach s {1 -1} { via1 $gate_x [expr {$y + $s * $gate_dy}] }

    set centre [lindex $near [expr {([llength $near] - 1) / 2}]]
    return [dict create near [list $centre $near_y] far [list $far $far_y] \
        gate_near [list $gate_x [expr {$y + $facing * $gate_dy}]] \
        gate_far [list $gate_x [expr {$y - $facing * $gate_dy}]] \
        bar [list [expr {$x + $pad_x1}] [expr {($pad_high - $pad_low) / 2.0}]] \
        rim [list $x [expr {$rail_y + $facing * ($height - 0.265)}]]]
}

# pads of a half cell, from its own frame to the global one
proc flip {pads side} {
    dict map {key value} $pads {
        lassign $value x y
        if {$key eq "bar"} { list $x $y } else { list $x [expr {$side * $y}] }
    }
}

proc column_width {sizes} {
    set widths {}
    foreach size $sizes { lappend widths [lindex [mos_part $size] 1] }
    tcl::mathfunc::max {*}$widths
}

proc row_height {sizes} {
    set heights {}
    foreach size $sizes { lappend heights [lindex [mos_part $size] 2] }
    tcl::mathfunc::max {*}$heights
}

# mim capacitor placed by the centre of its plate
# The generated cell carries its bottom-plate contact on one side, so the plate centre sits
# 0.73 um off the cell centre.
proc mim {name size x y {cover ""}} {
    if {$cover eq ""} { set cover $::top_cover }
    lassign [part cap_mim_m3_1 w $size l $size ccov $cover] def
    place $def $name [expr {$x + 0.73}] $y
}

# tracks
# A ring node keeps to its driver's half, and each half has a track for its own input. en and
# en_b use the middle cell's slot, whose node never reaches the first cell.
proc side_of {net} {
    if {[regexp {^p[123]$} $net]} { return 1 }
    if {[regexp {^n[123]$} $net]} { return -1 }
    return 0
}

proc track_y {net side} {
    if {[regexp {^[pn]([123])$} $net -> cell]} {
        set slot ring$cell
    } elseif {$net in {en en_b}} {
        set slot ring2
    } elseif {[regexp {^in[123]([pn])$} $net -> half] && ($half eq "p") == ($side < 0)} {
        set slot own
    } else {
        error "$net has no track in half $side"
    }
    expr {$side * ($::channel_y + [lsearch $::tracks $slot] * $::track_pitch)}
}

proc touch {net side x} { dict lappend ::reach "$net $side" $x }

proc to_track {net side x y} {
    drop $x $y [track_y $net $side]
    touch $net $side $x
}

# A track in the other half is reached on metal4 over the axis. The lane stands beside the
# pad, because the mirrored crossing of the other half lands at the same x.
proc cross {net from x y lane} {
    set xv [expr {$x + $lane}]
    set yt [track_y $net $from]
    stack $xv $yt
    vline metal4 $xv $yt $y 0.4
    via3 $xv $y
    hline metal3 [expr {min($x, $xv) - 0.25}] [expr {max($x, $xv) + 0.25}] $y 0.5
    via2 $x $y
    touch $net $from $xv
}

# from an m2 tie at (x, y) to the other half's input track on metal4, through a lane at x_lane
proc leap {net side x y x_lane} {
    via2 $x $y
    via3 $x $y
    hline metal3 [expr {min($x, $x_lane) - 0.25}] [expr {max($x, $x_lane) + 0.25}] $y 0.5
    via3 $x_lane $y
    set yt [track_y $net [expr {-$side}]]
    vline metal4 $x_lane $y $yt 0.4
    stack $x_lane $yt
    touch $net [expr {-$side}] $x_lane
}

# tie of a column's two near straps, or gate pads, onto a track of this half
proc tie {net side x y1 y2} {
    vline metal2 $x $y1 $y2 0.26
    if {$net ne ""} {
        via1 $x [track_y $net $side]
        touch $net $side $x
    }
}

# both straps of one name in a column, tied on metal2 and to the net's track; returns their x
proc tie_column {column strap net side} {
    lassign [dict get $column n $strap] x y1
    lassign [dict get $column p $strap] - y2
    tie $net $side $x $y1 $y2
    return $x
}

proc rails {pads rail} {
    lassign [dict get $pads far] xs y
    foreach x $xs { drop $x $y $rail }
}

# one half cell
# Columns from the left: branch (coupling nfet under the tuning pfet), feed inverter,
# inverter, hold devices, input gate. Nets: out, other (the other half's output), in (this
# half's input), feed, load; gate_from and gate_to are the ring node and input net of the
# input gate, and gate_n, gate_p, hold_n, hold_p the gate nets of the last two columns.
proc half {cell side left nets} {
    global frame p_rail
    dict with nets {}
    set rail_n 0
    set rail_p [expr {$side * $p_rail}]
    set columns [list branch $::coupling_n $::tuning_p ends \
                      feed $::feed_n $::feed_p ends \
                      inverter $::inverter_n $::inverter_p ends \
                      hold $::hold_n $::hold_p ends \
                      gate $::gate_n $::gate_p gate]
    set x $left
    foreach {kind n p cover} $columns {
        set width [column_width [list $n $p]]
        set centre [expr {$x + $width / 2.0}]
        set frame [list 0 0 1 $side]
        dict set pads $kind n [flip [mos x${kind}_n_${cell}_$side $n $centre 0 1 $cover] $side]
        dict set pads $kind p [flip [mos x${kind}_p_${cell}_$side $p $centre $p_rail -1 $cover] $side]
        set frame {0 0 1 1}
        dict set pads $kind x $centre
        set x [expr {$x + $width + $::column_gap}]
    }
    dict with pads {}

    # branch: coupling gate from the other half, tuning gate from vctrl over the pfet row
    lassign [dict get $branch n gate_far] xg yg
    cross $other [expr {-$side}] $xg $yg [expr {$side > 0 ? 0.35 : 1.15}]
    rails [dict get $branch n] $rail_n
    lassign [dict get $branch p gate_far] xg yg
    via2 $xg $yg
    vline metal3 $xg $yg [expr {$side * $::vctrl_y}] 0.5
    touch vctrl $side $xg

    # load: coupling drain to the tuning pfet's outer far strip on metal3, on to the plate on metal4
    lassign [dict get $branch n near] xn yn
    lassign [dict get $branch p far] xs yf
    set xl [lindex $xs 0]
    hline metal2 [expr {$xl - 0.19}] [expr {$xn + 0.13}] $yn 0.32
    via2 $xl $yn
    via2 $xl $yf
    vline metal3 $xl $yn $yf 0.5
    via3 $xl $yf
    dict set ::load_tie $cell $side [list $xl $yf]

    # feed: both near straps, then along the pfet row to the tuning pfet's source strap
    set xf [tie_column $feed near "" $side]
    lassign [dict get $feed p near] - yp
    lassign [dict get $branch p near] xt yt
    hline metal2 $xt [expr {$xf + 0.13}] $yt 0.32
    vline metal2 $xf $yt $yp 0.26
    rails [dict get $feed n] $rail_n
    rails [dict get $feed p] $rail_p
    tie_column $feed gate_near $in $side

    # inverter
    tie_column $inverter near $out $side
    rails [dict get $inverter n] $rail_n
    rails [dict get $inverter p] $rail_p
    tie_column $inverter gate_near $in $side

    # hold devices on this half's input
    tie_column $hold near $in $side
    rails [dict get $hold n] $rail_n
    rails [dict get $hold p] $rail_p
    foreach g [list $hold_n $hold_p] device {n p} rail [list $rail_n $rail_p] {
        if {$g in {vss vdd}} {
            lassign [dict get $hold $device gate_far] xg yg
            drop $xg $yg $rail
        } else {
            lassign [dict get $hold $device gate_near] xg yg
            to_track $g $side $xg $yg
        }
    }

    # input gate: ring node on the middle strips, its input net on the outer ones
    tie_column $gate near $gate_from $side
    lassign [dict get $gate n far] xs yn
    lassign [dict get $gate p far] - yp
    set xo [lindex $xs end]
    if {$gate_to eq $in} {
        tie $in $side $xo $yn $yp
    } else {
        tie "" $side $xo $yn $yp
        dict set ::input_tie $cell $side $xo
    }

    # input gate controls; the pfet's gate bar is carried past its outer strip for a second pad
    lassign [dict get $gate p bar] bar_x bar_half
    lassign [dict get $gate p gate_near] - yg
    set xb [expr {$bar_x - 0.35}]
    rect metal1 [expr {$xb - 0.13}] [expr {$yg - $bar_half}] [expr {$bar_x + 0.05}] [expr {$yg + $bar_half}]
    via1 $xb $yg
    if {$gate_n eq "vdd"} {
        # always on: the nfet's gate goes across the channel to the pfet's guard ring and the
        # pfet's gate to the nfet's
        lassign [dict get $gate n gate_near] xg yn
        lassign [dict get $gate p rim] - yr
        tie "" $side $xg $yn $yr
        via1 $xg $yr
        lassign [dict get $gate n rim] - yr
        tie "" $side $xb $yg $yr
        via1 $xb $yr
    } else {
        foreach g [list $gate_n $gate_p] device {n p} {
            set home [expr {$g eq "en" ? -1 : 1}]
            lassign [dict get $gate $device gate_near] xg yn
            if {$home == $side} {
                to_track $g $side $xg $yn
            } elseif {$device eq "n"} {
                lassign [dict get $gate n gate_far] xg yf
                cross $g $home $xg $yf 0.635
            } else {
                cross $g $home $xb $yg 0
            }
        }
    }
    dict set ::gate_x $cell $side [list [dict get $gate x] $xo]
    return $pads
}

# bank array in its own frame, the entry at x = 0 and the first row at y = 0
# Units are placed by plate centre. The outer ring are dummies with both plates on vss. The
# core's top plates are joined by one metal4 line per column along their contact strips and
# one line between the first dummy row and the core.
proc bank {tag first_column} {
    global unit_cap unit_pitch_x unit_pitch_y bank_core switch_w s_rail unit_cover unit_strip
    set columns [expr {[llength [lindex $bank_core 0]] + 2}]
    set rows [expr {[llength $bank_core] + 2}]
    set ux {}
    set uy {}
    for {set c 0} {$c < $columns} {incr c} { lappend ux [expr {$first_column + $c * $unit_pitch_x}] }
    for {set r 0} {$r < $rows} {incr r} { lappend uy [expr {$r * $unit_pitch_y}] }
    set half_plate [expr {$unit_cap / 2.0}]
    set strip [expr {$half_plate - 0.2}]
    set right [expr {$half_plate + 1.66}]
    set left [expr {$half_plate + 0.2}]

    # units; dummy top strips tied to their own bottom-plate contact
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [lindex $ux $c]
            set y [lindex $uy $r]
            mim xcu_${tag}_${r}_$c $unit_cap $x $y $unit_cover
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                rect metal4 [expr {$x + $unit_strip - 0.165}] [expr {$y - 0.2}] [expr {$x + $right - 0.05}] [expr {$y + 0.2}]
                if {($r == 0 || $r == $rows - 1) && $c < $columns - 1} {
                    hline metal3 [expr {$x + $right - 0.05}] [expr {[lindex $ux [expr {$c + 1}]] - $left + 0.05}] $y 1.0
                }
                if {($c == 0 || $c == $columns - 1) && $r < $rows - 1} {
                    vline metal3 $x [expr {$y + $left - 0.05}] [expr {[lindex $uy [expr {$r + 1}]] - $left + 0.05}] 1.0
                }
            }
        }
    }

    # top plates
    set join_y [expr {[lindex $uy 0] + $unit_pitch_y / 2.0}]
    set core_x [lmap x [lrange $ux 1 end-1] {expr {$x + $unit_strip}}]
    foreach x $core_x {
        vline metal4 $x [expr {$join_y - 0.165}] [expr {[lindex $uy end-1] + $strip}] 0.33
    }
    hline metal4 [expr {min(0.0, [lindex $core_x 0]) - 0.165}] [expr {max(0.0, [lindex $core_x end]) + 0.165}] $join_y 0.33
    vline metal4 0 [expr {-$half_plate - 1.4}] [expr {$join_y + 0.165}] 0.4

    # leakers and switches above the array
    # Each bit's spine runs up the left side of its leaker to its switch. The leakers hang from
    # their own vdd rail with their drains towards the array, and the switches from the vss rail
    # beyond it.
    set lk_height [row_height $::leakers]
    set sw_sizes {}
    foreach nf $::switch_nf bit {0 1 2 3} {
        set finger [expr {round([lindex $switch_w $bit] / $nf * 200.0) / 200.0}]
        lappend sw_sizes [list nfet_01v8 $finger 0.15 $nf]
    }
    set sw_height [row_height $sw_sizes]
    set v_rail [expr {[lindex $uy end] + $left + 1.3 + $lk_height}]
    set s_rail [expr {max($s_rail, $v_rail + 1.1 + $sw_height)}]
    set foot [expr {$v_rail - 0.7}]
    set spine {}
    set lk_right [expr {[lindex $ux 0]}]
    set sw_right [expr {[lindex $ux 0] - $left}]
    foreach bit {0 1 2 3} lk $::leakers sw $sw_sizes {
        lassign [mos_part $lk] - lk_w
        lassign [mos_part $sw] - sw_w - xs
        set near {}
        foreach v $xs i [lsearch -all $xs *] { if {$i % 2} { lappend near $v } }
        set offset [lindex $near [expr {([llength $near] - 1) / 2}]]
        set sx [expr {max($lk_right + 0.5, $sw_right + 0.3 + $offset + $sw_w / 2.0)}]
        set lk_pads [mos xk${bit}_$tag $lk [expr {$sx + 0.5 + $lk_w / 2.0}] $v_rail -1 ends]
        set sw_pads [mos xs${bit}_$tag $sw [expr {$sx - $offset}] $s_rail -1]
        rails $sw_pads $s_rail
        lassign [dict get $sw_pads gate_far] gate_x gate_y
        drop $gate_x $gate_y [bit_y $bit]
        lassign [dict get $sw_pads near] - sy
        vline metal2 $sx $foot $sy 0.26
        via1 $sx $foot
        lassign [dict get $lk_pads gate_far] gate_x gate_y
        drop $gate_x $gate_y $v_rail
        lassign [dict get $lk_pads far] xs_far yf
        hline metal2 [expr {$sx - 0.13}] [expr {[lindex $xs_far end] + 0.13}] $yf 0.32
        via1 $sx $yf
        dict set spine $bit [list $sx $foot]
        dict set drains $bit [dict get $lk_pads near]
        set lk_right [expr {$sx + 0.5 + $lk_w}]
        set sw_right [expr {$sx - $offset + $sw_w / 2.0}]
    }
    set ::v_rail $v_rail
    rect nwell [expr {[lindex $ux 0] + 0.5}] [expr {$v_rail - $lk_height}] $lk_right $v_rail

    # node to the leaker drains, through the top dummy row
    set bar_y [expr {[lindex $uy end] + $left + 0.6}]
    set xs_drain {}
    dict for {bit drain} $drains {
        lassign $drain xd yd
        via2 $xd $yd
        via3 $xd $yd
        vline metal4 $xd $yd $bar_y 0.4
        lappend xs_drain $xd
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs_drain] + [tcl::mathfunc::max {*}$xs_drain]) / 2.0}]
    set best 1e9
    for {set c 0} {$c < $columns - 1} {incr c} {
        set gx [expr {[lindex $ux $c] + $right + ($unit_pitch_x - $right - $left) / 2.0}]
        if {abs($gx - $centre) < abs($best - $centre)} { set best $gx }
    }
    set x_gap $best
    hline metal4 [expr {min($x_gap, [tcl::mathfunc::min {*}$xs_drain]) - 0.2}] \
        [expr {max($x_gap, [tcl::mathfunc::max {*}$xs_drain]) + 0.2}] $bar_y 0.4
    set cap_y [expr {[lindex $uy end-1] + $unit_pitch_y / 2.0}]
    vline metal4 $x_gap $cap_y $bar_y 0.4
    set bus_x [lindex $core_x 0]
    foreach x $core_x { if {abs($x - $x_gap) < abs($bus_x - $x_gap)} { set bus_x $x } }
    vline metal4 $bus_x [lindex $uy end-1] [expr {$cap_y + 0.2}] 0.33
    hline metal4 [expr {min($bus_x, $x_gap) - 0.2}] [expr {max($bus_x, $x_gap) + 0.2}] $cap_y 0.4

    # bottom plates: via2 beside each unit, one m2 bus per row slot, one m1 spine per bit
    set lowest {}
    for {set r 1} {$r < $rows - 1} {incr r} {
        set nets [lindex $bank_core [expr {$r - 1}]]
        set middle [lindex $nets [expr {[llength $nets] / 2}]]
        set buses {}
        foreach bit $nets c [lsearch -all $nets *] {
            set x [expr {[lindex $ux [expr {$c + 1}]] + 2.0}]
            set y [expr {[lindex $uy $r] + ($bit == $middle ? -0.8 : 0.8)}]
            via2 $x $y
            dict lappend buses "$bit $y" $x
        }
        dict for {key xs} $buses {
            lassign $key bit y
            lassign [dict get $spine $bit] sx
            lappend xs $sx
            hline metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] $y 0.32
            via1 $sx $y
            if {![dict exists $lowest $bit] || [dict get $lowest $bit] > $y} { dict set lowest $bit $y }
        }
    }
    dict for {bit position} $spine {
        lassign $position sx foot
        vline metal1 $sx [expr {[dict get $lowest $bit] - 0.15}] [expr {$foot + 0.15}] 0.3
    }

    # dummy ring to the switch rail
    set x [lindex $ux 0]
    vline metal3 $x [expr {[lindex $uy end] + $left - 0.15}] $s_rail 0.5
    via2 $x $s_rail
    via1 $x $s_rail

    set low [expr {[lindex $ux 0] - $left}]
    set high [expr {[lindex $ux end] + $right}]
    lmap v [list $low $high] {gx $v}
}



proc bit_y {bit} { expr {$::s_rail + 1.1 + $bit * $::track_pitch} }

proc pin {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc span {key} {
    set xs [dict get $::reach $key]
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# A failed step must stop the build, since Magic would otherwise go on and write a partial GDS.
if {[catch {
    load ninring_parts
    load ninring_ring
    set reach {}

    # rows and channel
    set n_height [row_height [list $inverter_n $feed_n $coupling_n $gate_n $hold_n $enable_n]]
    set p_height [row_height [list $inverter_p $feed_p $tuning_p $gate_p $hold_p $enable_p]]
    set channel_gap 0.35
    set channel_y [expr {$n_height + $channel_gap}]
    set p_rail [expr {$channel_y + $track_pitch * ([llength $tracks] - 1) + $channel_gap + $p_height}]

    # vctrl runs on metal3 along the rail side of each pfet row, clear of the load ties' vias
    set vctrl_y [expr {$p_rail - 0.55}]

    # enable inverter at the left end of the upper half; en reaches its gate over the axis
    set enable_width [column_width [list $enable_n $enable_p]]
    set x [expr {$column_gap + $enable_width / 2.0}]
    set pads_n [mos xenable_n $enable_n $x 0 1 ends]
    set pads_p [mos xenable_p $enable_p $x $p_rail -1 ends]
    lassign [dict get $pads_n near] xe yn
    lassign [dict get $pads_p near] - yp
    tie en_b 1 $xe $yn $yp
    rails $pads_n 0
    rails $pads_p $p_rail
    lassign [dict get $pads_n gate_near] xg yn
    lassign [dict get $pads_p gate_near] - yp
    tie "" 1 $xg $yn $yp
    lassign [dict get $pads_n gate_far] xg yg
    cross en -1 $xg $yg 0.35
    set strip_left 0.0
    set first_cell [expr {2 * $column_gap + $enable_width}]

    # three cells, last stage crossed into the first
    set cell_width 0
    foreach {n p} [list $coupling_n $tuning_p $feed_n $feed_p $inverter_n $inverter_p $hold_n $hold_p $gate_n $gate_p] {
        set cell_width [expr {$cell_width + [column_width [list $n $p]] + $column_gap}]
    }
    foreach cell {1 2 3} previous {3 1 2} {
        set left [expr {$first_cell + ($cell - 1) * $cell_width}]
        foreach side {1 -1} out [list p$cell n$cell] other [list n$cell p$cell] \
                in [list in${cell}n in${cell}p] from [list p$previous n$previous] \
                to [list [expr {$cell == 1 ? "in1n" : "in${cell}p"}] [expr {$cell == 1 ? "in1p" : "in${cell}n"}]] {
            set first [expr {$cell == 1}]
            set nets [dict create out $out other $other in $in gate_from $from gate_to $to \
                gate_n [expr {$first ? "en" : "vdd"}] gate_p [expr {$first ? "en_b" : "vss"}] \
                hold_n [expr {$first && $side > 0 ? "en_b" : "vss"}] \
                hold_p [expr {$first && $side < 0 ? "en" : "vdd"}]]
            dict set cell_pads $cell $side [half $cell $side $left $nets]
        }
    }
    set strip_right [expr {$first_cell + 3 * $cell_width}]

    # each later cell's inputs cross the axis from the gate that drives them
    # The two crossings of a cell start midway between the second and third tracks and step
    # 1.8 and 2.6 um left, so that they pass each other over the axis.
    set leap_y [expr {$channel_y + 1.5 * $track_pitch}]
    foreach cell {2 3} {
        set x [dict get $input_tie $cell 1]
        leap in${cell}p 1 $x $leap_y [expr {$x - 1.8}]
        leap in${cell}n -1 $x [expr {-$leap_y}] [expr {$x - 2.6}]
    }

    # load capacitors, one above each cell's upper half and one below its lower half
    # The node rises on metal4 from its track into the top-plate strip, beside the coupling lane.
    set load_bottom [expr {$p_rail + 1.0}]
    set load_centre [expr {$load_bottom + $load_cap / 2.0 + 0.2}]
    set load_strip [expr {$load_cap / 2.0 - 0.2}]
    set plates {}
    foreach cell {1 2 3} {
        lassign [dict get $cell_pads $cell 1 branch n gate_far] xg
        set plate_x [expr {$xg + 1.15}]
        lappend plates $plate_x
        foreach side {1 -1} node [list p$cell n$cell] {
            lassign [dict get $load_tie $cell $side] xl yf
            set tab [expr {$side * ($load_bottom - 0.6)}]
            vline metal4 $xl $yf $tab 0.4
            via3 $xl $tab
            vline metal3 $xl $tab [expr {$side * ($load_bottom + 0.3)}] 0.5

            set frame [list 0 0 1 $side]
            mim xcl_${cell}_$side $load_cap $plate_x $load_centre
            set frame {0 0 1 1}

            set yt [track_y $node $side]
            stack $plate_x $yt
            vline metal4 $plate_x $yt [expr {$side * ($load_centre - $load_strip + 0.2)}] 0.4
            touch $node $side $plate_x
        }
    }

    # banks beyond the load capacitors, the outer two facing the middle one
    # Each node leaves its load capacitor's strip at the far end and steps sideways to the
    # bank's entry, the gap after the given column of the first dummy row. Plates of
    # different nets keep 1.34 um from each other's capm.
    set s_rail 0
    set unit_right [expr {$unit_cap / 2.0 + 1.66}]
    set unit_left [expr {$unit_cap / 2.0 + 0.2}]
    set load_top [expr {$load_centre + $load_cap / 2.0 + 0.2}]
    set bank_row [expr {$load_top + 1.54 + $unit_cap / 2.0 + 0.2}]
    set jog_y [expr {$load_top + 0.77}]
    set bank_left 1e9
    set bank_right -1e9
    foreach cell {1 2 3} plate_x $plates jog $bank_jog mirror {1 -1 -1} gap {3 2 3} {
        set entry [expr {$plate_x + $jog}]
        set first [expr {-($gap * $unit_pitch_x + $unit_right + ($unit_pitch_x - $unit_right - $unit_left) / 2.0)}]
        foreach side {1 -1} {
            set frame [list $entry [expr {$side * $bank_row}] $mirror $side]
            lassign [bank ${cell}_$side $first] low high
            set frame {0 0 1 1}
            set bank_left [expr {min($bank_left, $low, $high)}]
            set bank_right [expr {max($bank_right, $low, $high)}]
            vline metal4 $plate_x [expr {$side * ($load_centre + $load_strip - 0.2)}] [expr {$side * ($jog_y + 0.2)}] 0.4
            hline metal4 [expr {min($plate_x, $entry) - 0.2}] [expr {max($plate_x, $entry) + 0.2}] [expr {$side * $jog_y}] 0.4
        }
    }

    # ring node tracks, stretched to one length so every node carries the same wire
    set nodes {p1 n1 p2 n2 p3 n3}
    set length 0
    foreach net $nodes {
        set span($net) [span "$net [side_of $net]"]
        set length [expr {max($length, [lindex $span($net) 1] - [lindex $span($net) 0])}]
    }
    set node_right [tcl::mathfunc::max {*}[lmap net $nodes {lindex $span($net) 1}]]
    foreach net $nodes {
        lassign $span($net) a b
        set b [expr {min($node_right, $a + $length)}]
        set a [expr {$b - $length}]
        set span($net) [list $a $b]
        hline metal1 $a $b [track_y $net [side_of $net]] $track_width
    }
    foreach net {en_b en} side {1 -1} node {p2 n2} {
        if {[lindex [span "$net $side"] 1] + 0.3 > [lindex $span($node) 0]} { error "$net runs into $node" }
    }

    # input, enable and vctrl lines
    set track_left [tcl::mathfunc::min {*}[lmap net $nodes {lindex $span($net) 0}]]
    set vctrl_x [expr {min($track_left, 0.0) - 1.0}]
    set port_x [expr {$vctrl_x - 1.0}]
    dict for {key xs} $reach {
        lassign $key net side
        if {$net in $nodes} { continue }
        lassign [span $key] a b
        if {$net eq "vctrl"} {
            hline metal3 [expr {$vctrl_x - 0.15}] [expr {$b + 0.05}] [expr {$side * $vctrl_y}] 0.3
            continue
        }
        if {$net eq "en"} { set a [expr {$port_x - 0.2}] }
        hline metal1 $a $b [track_y $net $side] $track_width
    }
    vline metal3 $vctrl_x [expr {-$vctrl_y - 0.15}] [expr {$vctrl_y + 0.15}] 0.3

    # rails and wells
    set edge_left [expr {min($bank_left, $port_x) - 1.5}]
    set edge_right [expr {$bank_right + 1.5}]
    set vdd_x [expr {max($strip_right, [lindex $plates end]) + 1.5}]
    rect metal1 $edge_left -0.38 $edge_right 0.38
    foreach side {1 -1} {
        set frame [list 0 0 1 $side]
        rect metal1 [expr {$port_x - 0.2}] [expr {$p_rail - 0.38}] [expr {$vdd_x + 0.5}] [expr {$p_rail + 0.5}]
        rect nwell $strip_left [expr {$p_rail - $p_height}] $strip_right $p_rail
        set frame [list 0 [expr {$side * $bank_row}] 1 $side]
        rect metal1 $edge_left [expr {$s_rail - 0.38}] $edge_right [expr {$s_rail + 0.5}]
        foreach bit {0 1 2 3} {
            hline metal1 [expr {$edge_left - 1.2 - $bit * $track_pitch}] $edge_right [bit_y $bit] 0.3
        }
        set frame {0 0 1 1}
    }
    vline metal2 $vdd_x [expr {-$p_rail}] $p_rail 0.26
    via1 $vdd_x $p_rail
    via1 $vdd_x [expr {-$p_rail}]

    # leaker rails, joined to the strip's vdd rails at the right edge
    set strap_x [expr {$edge_right - 1.2}]
    set leak_y [expr {$bank_row + $v_rail}]
    foreach side {1 -1} {
        rect metal1 $edge_left [expr {$side * ($leak_y - 0.38)}] $edge_right [expr {$side * ($leak_y + 0.5)}]
        rect metal1 $vdd_x [expr {$side * ($p_rail - 0.38)}] [expr {$strap_x + 0.3}] [expr {$side * ($p_rail + 0.5)}]
        via1 $strap_x [expr {$side * $leak_y}]
        via1 $strap_x [expr {$side * $p_rail}]
    }
    vline metal2 $strap_x [expr {-$leak_y}] $leak_y 0.26
    set rail_y [expr {$bank_row + $s_rail}]
    foreach x [list [expr {$edge_left + 0.4}] [expr {$edge_right - 0.4}]] {
        vline metal2 $x [expr {-$rail_y}] $rail_y 0.26
        foreach y [list [expr {-$rail_y}] 0 $rail_y] { via1 $x $y }
    }
    foreach bit {0 1 2 3} {
        set x [expr {$edge_left - 1.2 - $bit * $track_pitch}]
        set y [expr {$bank_row + [bit_y $bit]}]
        vline metal2 $x [expr {-$y}] $y 0.26
        via1 $x $y
        via1 $x [expr {-$y}]
    }

    # ports on metal
    foreach net $nodes { pin $net metal1 [expr {[lindex $span($net) 0] + 0.2}] [track_y $net [side_of $net]] }
    pin vctrl metal3 $vctrl_x $vctrl_y
    pin en metal1 $port_x [track_y en -1]
    foreach bit {0 1 2 3} { pin b$bit metal1 [expr {$edge_left - 0.6}] [expr {$bank_row + [bit_y $bit]}] }
    pin vdd metal1 [expr {$port_x + 0.2}] $p_rail
    pin vss metal1 [expr {$edge_left + 1.0}] 0

    select top cell
    gds write $out_dir/ninring_ring.gds
} problem]} {
    puts stderr "ninring_ring: $problem"
    exit 1
}
quit -noprompt
