# device sizes: model, finger width, length, fingers
set inverter_n  {nfet_01v8 1.225 0.15 2}
set inverter_p  {pfet_01v8 2.45  0.15 2}
set coupling_n  {nfet_01v8 2.375 0.15 2}
set tuning_p    {pfet_01v8 2.75  0.15 6}
set start_n     {nfet_01v8 1.225 0.15 2}
set start_p     {pfet_01v8 2.45  0.15 4}
set enable_n    {nfet_01v8 0.42  0.15 1}
set enable_p    {pfet_01v8 0.84  0.15 1}

# bank: switch widths per bit, drawn as one finger per unit of weight
set switch_w    {0.91 1.83 3.66 7.31}
set unit_cap    2.97
set load_cap    18.0

# common-centroid core, bottom row first; the digit is the bit of each unit
set bank_core {
    {3 3 3}
    {2 3 2}
    {1 0 1}
    {2 3 2}
    {3 3 3}
}

# floorplan
set half_width   30.45
set enable_width 5.0
set track_pitch  1.0
set tracks       {vss en_b p1 n1 p2 n2 p3 n3 vctrl en vdd}
set lane         {}
set unit_pitch_x 6.05
set unit_pitch_y 4.6

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir/parts
addpath $out_dir/parts
units internal

# coordinates
# Every half is drawn in its own frame, x growing away from the cell axis, and mirrored into place.
set axis 0.0
set side 1

proc i {value} { expr {int(round($value * 200.0))} }
proc gx {x} { expr {$::axis + $::side * $x} }

proc rect {layer x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    box values [i [expr {min($a, $b)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($a, $b)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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

# vertical m2 from a pad to a track or rail, landed with via1
proc drop {x y1 y2} {
    set end [expr {$y2 + ($y2 > $y1 ? 0.2 : -0.2)}]
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $end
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
    set rects {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
        }
    }
    close $channel
    if {$rects eq ""} { return {} }
    set ring 0
    foreach {x1 y1 x2 y2} $rects { set ring [expr {max($ring, $y2)}] }
    set xs {}
    set pad_x1 1e9
    set pad_low 1e9
    set pad_high 0
    foreach {x1 y1 x2 y2} $rects {
        if {$y1 < 0 && $y2 > 0} {
            lappend xs [expr {($x1 + $x2) / 2.0}]
            set top [expr {$y2 + 0.06}]
        } elseif {$x2 - $x1 < 0.25 && max(abs($y1), abs($y2)) < $ring - 0.1} {
            set pad_x1 [expr {min($pad_x1, $x1 - 0.06)}]
            set pad_low [expr {min($pad_low, min(abs($y1), abs($y2)) - 0.03)}]
            set pad_high [expr {max($pad_high, max(abs($y1), abs($y2)) + 0.03)}]
        }
    }
    return [list [lsort -real $xs] $top $pad_x1 $pad_low $pad_high]
}

# getcell puts the generator's fixed box, not the drawn extent, at the box corner
proc place {def name x y} {
    load ninring_ring
    lassign [dimensions $def] width height
    lassign $::origin($def) dx dy
    set x1 [expr {[i [expr {[gx $x] - $width / 2.0}]] - $dx}]
    set y1 [expr {[i [expr {$y - $height / 2.0}]] - $dy}]
    box values $x1 $y1 $x1 $y1
    getcell $def
    identify $name
    if {$::side < 0} {
        select cell $name
        sideways
        select clear
    }
}

proc dimensions {def} {
    foreach {key value} [array get ::part] {
        if {[lindex $value 0] eq $def} { return [lrange $value 1 2] }
    }
}

# transistor with strapped fingers
# The near strap (odd strips) faces the routing channel and the far strap the rail. Returns
# the pads that routing lands on: near strap, far strips, near-side gate and far-side gate.
proc mos {name size x rail_y facing} {
    lassign $size model w l nf
    lassign [part $model w $w l $l nf $nf guard 1 viagt 100 viagb 100] def width height xs top pad_x1 pad_low pad_high
    set y [expr {$rail_y + $facing * $height / 2.0}]
    place $def $name $x $y

    if {$w < 0.8} {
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
            rect metal2 [expr {[lindex $strap 0] - 0.13}] [expr {$strap_y - 0.16}] \
                        [expr {[lindex $strap end] + 0.13}] [expr {$strap_y + 0.16}]
        }
    }

    # gate bars on both sides, joined beyond the outer strip
    # The nfet joins on the outer side and the pfet on the inner side, so that the two gates of
    # one column never drop on the same line.
    set d $facing
    set edge [lindex $xs end]
    foreach s {1 -1} {
        rect metal1 [expr {$x + $d * $pad_x1}] [expr {$y + $s * $pad_low}] [expr {$x + $d * ($edge + 0.685)}] [expr {$y + $s * $pad_high}]
    }
    rect metal1 [expr {$x + $d * ($edge + 0.285)}] [expr {$y - $pad_high}] [expr {$x + $d * ($edge + 0.685)}] [expr {$y + $pad_high}]
    set gate_x [expr {$x + $d * ($edge + 0.485)}]
    set gate_dy [expr {($pad_low + $pad_high) / 2.0}]
    foreach s {1 -1} { via1 $gate_x [expr {$y + $s * $gate_dy}] }

    set centre [lindex $near [expr {([llength $near] - 1) / 2}]]
    return [list near [list $centre $near_y] far [list $far $far_y] \
                 gate_near [list $gate_x [expr {$y + $facing * $gate_dy}]] \
                 gate_far [list $gate_x [expr {$y - $facing * $gate_dy}]]]
}

# channel track of a net, empty when the net has none; a cell's own nets share one lane per cell
proc track_y {net} {
    if {[dict exists $::lane $net]} { set net [dict get $::lane $net] }
    set index [lsearch $::tracks $net]
    if {$index < 0} { return "" }
    expr {$::channel_y + $::track_pitch * $index}
}
proc bit_y {bit} { expr {$::s_rail + 1.1 + $bit * $::track_pitch} }

# connect one device: nets of its near strap, gate and far strap
# A net on the row's rail drops to the rail, a track net to its track, and any other net is left
# to the caller. The far strap reaches a track in metal3, over the near strap.
proc hook {pads near gate far rail rail_y} {
    lassign [dict get $pads near] x y
    if {[set track [track_y $near]] ne ""} { drop $x $y $track }
    if {$gate eq $rail} {
        lassign [dict get $pads gate_far] x y
        drop $x $y $rail_y
    } elseif {[set track [track_y $gate]] ne ""} {
        lassign [dict get $pads gate_near] x y
        drop $x $y $track
    }
    lassign [dict get $pads far] xs y
    if {$far eq $rail} {
        foreach x $xs { drop $x $y $rail_y }
    } elseif {[set track [track_y $far]] ne ""} {
        set x [lindex $xs 0]
        rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track
        via2 $x $y
        via2 $x $track
        via1 $x $track
    }
}

# mim capacitor placed by the centre of its plate
# The generated cell carries its bottom-plate contact on one side, so the plate centre sits
# 0.73 um off the cell centre.
proc mim {name size x y} {
    lassign [part cap_mim_m3_1 w $size l $size] def
    place $def $name [expr {$x + 0.73}] $y
}

# one half cell, its transistors in columns from the cell axis outward, then its load
# capacitor and bank
# Each column holds an nfet and a pfet as {size near gate far}. The inverter column drives the
# output, and the branch column's coupling drain and tuning drain (net load) meet the load
# capacitor's bottom plate.
proc half {tag columns} {
    set x 0.6
    foreach column $columns {
        lassign $column kind n p
        set width [column_width [lindex $n 0] [lindex $p 0]]
        set centre [expr {$x + $width / 2.0}]
        lassign $n size near gate far
        set pads_n [mos x${kind}_n_$tag $size $centre 0 1]
        hook $pads_n $near $gate $far vss 0
        lassign $p size near gate far
        set pads_p [mos x${kind}_p_$tag $size $centre $::p_rail -1]
        hook $pads_p $near $gate $far vdd $::p_rail
        dict set column_x $kind $centre
        dict set pads $kind [list $pads_n $pads_p]
        set x [expr {$x + $width + 0.6}]
    }
    set ::reach [expr {$x - 0.1}]

    # load capacitor, bottom plate down to the coupling and tuning drains
    set load_x 9.8
    set load_y [expr {$::p_rail + 0.5 + 1.0 + $::load_cap / 2.0 + 0.2}]
    mim xcl_$tag $::load_cap $load_x $load_y
    set plate_bottom [expr {$load_y - $::load_cap / 2.0 - 0.2}]
    set x [dict get $column_x branch]
    lassign [dict get $pads branch] pads_n pads_p
    lassign [dict get $pads_n near] - near_y
    lassign [dict get $pads_p far] - far_y
    rect metal3 [expr {$x - 0.25}] $near_y [expr {$x + 0.25}] [expr {$plate_bottom + 0.15}]
    via2 $x $near_y
    via2 $x $far_y

    # output from the top plate down to the inverter drains
    set x [dict get $column_x inverter]
    lassign [dict get $pads inverter] pads_n pads_p
    lassign [dict get $pads_p near] - y
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$load_y - $::load_cap / 2.0 + 1.0}]
    via2 $x $y
    via3 $x $y

    bank $tag [expr {$load_y + $::load_cap / 2.0}]
}

proc row_height {sizes} {
    set height 0
    foreach size $sizes {
        lassign $size model w l nf
        set height [expr {max($height, [lindex [part $model w $w l $l nf $nf guard 1 viagt 100 viagb 100] 2])}]
    }
    return $height
}

proc column_width {a b} {
    set widths {}
    foreach size [list $a $b] {
        lassign $size model w l nf
        lappend widths [lindex [part $model w $w l $l nf $nf guard 1 viagt 100 viagb 100] 1]
    }
    tcl::mathfunc::max {*}$widths
}

# bank array with its switches above it
proc bank {tag load_top} {
    global unit_cap unit_pitch_x unit_pitch_y bank_core switch_w
    set x0 2.3
    set y0 [expr {$load_top + 0.2 + 1.34 + 1.485 + 0.3}]
    set columns [expr {[llength [lindex $bank_core 0]] + 2}]
    set rows [expr {[llength $bank_core] + 2}]
    set ux {}
    set uy {}
    for {set c 0} {$c < $columns} {incr c} { lappend ux [expr {$x0 + $c * $unit_pitch_x}] }
    for {set r 0} {$r < $rows} {incr r} { lappend uy [expr {$y0 + $r * $unit_pitch_y}] }
    set plate [expr {$unit_cap / 2.0 + 0.2}]

    # units; the outer ring are dummies with both plates tied
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [lindex $ux $c]
            set y [lindex $uy $r]
            mim xcu_${tag}_${r}_$c $unit_cap $x $y
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                rect metal4 [expr {$x + 1.0}] [expr {$y - 0.5}] [expr {$x + 2.8}] [expr {$y + 0.5}]
                if {($r == 0 || $r == $rows - 1) && $c < $columns - 1} {
                    rect metal3 [expr {$x + 3.1}] [expr {$y - 0.5}] [expr {$x + $unit_pitch_x - $plate + 0.05}] [expr {$y + 0.5}]
                }
                if {($c == 0 || $c == $columns - 1) && $r < $rows - 1} {
                    rect metal3 [expr {$x - 0.5}] [expr {$y + $plate - 0.05}] [expr {$x + 0.5}] [expr {$y + $unit_pitch_y - $plate + 0.05}]
                }
            }
        }
    }

    # top plates: one bar per core column, joined below the core, then down to the load capacitor
    set join_y [expr {[lindex $uy 0] + 2.3}]
    for {set c 1} {$c < $columns - 1} {incr c} {
        set x [lindex $ux $c]
        rect metal4 [expr {$x - 0.6}] [expr {$join_y - 0.375}] [expr {$x + 0.6}] [lindex $uy end-1]
    }
    rect metal4 [expr {[lindex $ux 1] - 0.6}] [expr {$join_y - 0.375}] [expr {[lindex $ux end-1] + 0.6}] [expr {$join_y + 0.375}]
    set strap_x [expr {[lindex $ux 1] + 3.95}]
    rect metal4 [expr {$strap_x - 0.45}] [expr {$load_top - 1.0}] [expr {$strap_x + 0.45}] $join_y

    # switches
    set x 4.0
    set switches {}
    set top [expr {[lindex $uy end] + $plate + 1.2}]
    set highest 0
    foreach weight {1 2 4 8} bit {0 1 2 3} {
        set finger [expr {round([lindex $switch_w $bit] / $weight * 200.0) / 200.0}]
        set size [list nfet_01v8 $finger 0.15 $weight]
        lassign [part nfet_01v8 w $finger l 0.15 nf $weight guard 1 viagt 100 viagb 100] def width height
        set highest [expr {max($highest, $height)}]
        lappend switches $bit $size [expr {$x + $width / 2.0}] $height
        set x [expr {$x + $width + 0.6}]
    }
    set rail [expr {$top + $highest}]
    if {$::s_rail < $rail} { set ::s_rail $rail }
    set rail $::s_rail
    set spine {}
    foreach {bit size x height} $switches {
        set pads [mos xs${bit}_$tag $size $x $rail -1]
        hook $pads "" "" vss vss $rail
        lassign [dict get $pads gate_far] gate_x gate_y
        drop $gate_x $gate_y [bit_y $bit]
        lassign [dict get $pads near] sx sy
        set foot [expr {$rail - $height - 0.35}]
        rect metal2 [expr {$sx - 0.13}] $foot [expr {$sx + 0.13}] $sy
        via1 $sx $foot
        dict set spine $bit [list $sx $foot]
    }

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
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.16}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.16}]
            via1 $sx $y
            if {![dict exists $lowest $bit] || [dict get $lowest $bit] > $y} { dict set lowest $bit $y }
        }
    }
    dict for {bit position} $spine {
        lassign $position sx foot
        rect metal1 [expr {$sx - 0.15}] [expr {[dict get $lowest $bit] - 0.15}] [expr {$sx + 0.15}] [expr {$foot + 0.15}]
    }

    # dummy ring to the switch rail
    set x [lindex $ux 0]
    rect metal3 [expr {$x - 0.25}] [expr {[lindex $uy end] + $plate - 0.15}] [expr {$x + 0.25}] $rail
    via2 $x $rail
    via1 $x $rail
}

proc pin {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# A failed step must stop the build, since Magic would otherwise go on and write a partial GDS.
if {[catch {
    load ninring_parts
    load ninring_ring

    # three cells, last stage crossed into the first
    set nodes {{n3 p3} {p1 n1} {p2 n2}}
    set outputs {{n1 p1} {n2 p2} {n3 p3}}
    set halves {}
    foreach cell {1 2 3} {
        lassign [lindex $nodes [expr {$cell - 1}]] inp inn
        lassign [lindex $outputs [expr {$cell - 1}]] outn outp
        foreach side {-1 1} out [list $outn $outp] other [list $outp $outn] in [list $inp $inn] input [list $inn $inp] {
            set start [expr {$cell > 1 ? "off" : $side < 0 ? "pfet" : "nfet"}]
            lappend halves $cell $side ${cell}_$out [list \
                [list inverter [list $inverter_n $out $in vss] [list $inverter_p $out $in vdd]] \
                [list branch [list $coupling_n load $other vss] [list $tuning_p $input vctrl load]] \
                [list start [list $start_n $out [expr {$start eq "nfet" ? "en_b" : "vss"}] vss] \
                            [list $start_p $out [expr {$start eq "pfet" ? "en" : "vdd"}] vdd]]]
        }
    }

    # rows sized by their tallest device
    set n_sizes [list $enable_n]
    set p_sizes [list $enable_p]
    foreach {cell side tag columns} $halves {
        foreach column $columns {
            lappend n_sizes [lindex $column 1 0]
            lappend p_sizes [lindex $column 2 0]
        }
    }
    set n_height [row_height $n_sizes]
    set p_height [row_height $p_sizes]
    set channel_gap 0.9
    set channel_y [expr {$n_height + $channel_gap}]
    set p_rail [expr {$channel_y + $track_pitch * ([llength $tracks] - 1) + $channel_gap + $p_height}]
    set s_rail 0

    # enable inverter at the left end
    set axis 0.0
    set side 1
    set n0 [mos xmen_n $enable_n 2.8 0 1]
    set p0 [mos xmen_p $enable_p 2.8 $p_rail -1]
    hook $n0 en_b en vss vss 0
    hook $p0 en_b en vdd vdd $p_rail

    foreach {cell side tag columns} $halves {
        set axis [expr {$enable_width + (2 * $cell - 1) * $half_width}]
        half $tag $columns
    }

    # lanes of each cell's own nets
    set side 1
    foreach net [dict keys $lane] {
        regexp {[0-9]} $net cell
        set axis [expr {$enable_width + (2 * $cell - 1) * $half_width}]
        set y [track_y $net]
        rect metal1 [expr {-$reach}] [expr {$y - 0.16}] $reach [expr {$y + 0.16}]
    }

    # rails, tracks and well across the row
    set axis 0.0
    set side 1
    set right [expr {$enable_width + 6 * $half_width}]
    set track_left [expr {$enable_width + $half_width - $reach}]
    set track_right [expr {$enable_width + 5 * $half_width + $reach}]
    rect metal1 0 -0.5 $right 0.38
    rect metal1 0 [expr {$p_rail - 0.38}] $right [expr {$p_rail + 0.5}]
    rect metal1 0 [expr {$s_rail - 0.38}] $right [expr {$s_rail + 0.5}]
    rect nwell 0 [expr {$p_rail - $p_height}] $right $p_rail
    foreach net $tracks {
        if {$net in [dict values $lane]} { continue }
        set y [track_y $net]
        switch -- $net {
            en - en_b { set span [list 0 [expr {$enable_width + $half_width + $reach}]] }
            vdd - vss { set span [list 0 $right] }
            default { set span [list $track_left $track_right] }
        }
        rect metal1 [lindex $span 0] [expr {$y - 0.16}] [lindex $span 1] [expr {$y + 0.16}]
    }
    set b_tracks {}
    foreach bit {0 1 2 3} {
        set y [bit_y $bit]
        rect metal1 0 [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        dict set b_tracks b$bit $y
    }
    foreach x [list 0.4 [expr {$right - 0.4}]] {
        rect metal2 [expr {$x - 0.13}] -0.1 [expr {$x + 0.13}] [expr {$s_rail + 0.1}]
        via1 $x 0
        via1 $x [track_y vss]
        via1 $x $s_rail
    }
    foreach x [list 1.0 [expr {$right - 1.0}]] {
        rect metal2 [expr {$x - 0.13}] [expr {[track_y vdd] - 0.2}] [expr {$x + 0.13}] [expr {$p_rail + 0.1}]
        via1 $x [track_y vdd]
        via1 $x $p_rail
    }

    # ports on metal
    pin en metal1 0.2 [track_y en]
    foreach net {vctrl p1 n1 p2 n2 p3 n3} { pin $net metal1 [expr {$track_left + 0.2}] [track_y $net] }
    dict for {net y} $b_tracks { pin $net metal1 0.2 $y }
    pin vdd metal1 0.2 $p_rail
    pin vss metal1 0.2 0

    select top cell
    gds write $out_dir/ninring_ring.gds
} problem]} {
    puts stderr "ninring_ring: $problem"
    exit 1
}
quit -noprompt
