# Layout of the pintail-mic core, drawn with the kit's device generators
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# a core.mag left from an earlier run would be loaded under the new drawing
file delete {*}[glob -nocomplain *.mag core.gds ring.gds]

# the ring cell, from its own script
set out_dir $out
source [file join $root layout ring.tcl]

# pitches (um)
set unit_pitch 3.8
set strip_pitch 3.0
set device_gap 1.2
set track_pitch 0.8
set column_pitch 1.2
set row_gap 3.0
set tap_margin 1.5
set ring_gap 4.0
set ring_guard 1.5
set well_inset 2.5

# Magic's internal unit is 5 nm, 200 to the um
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# contact of the kit's size centred on a point
proc contact {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc device_cell {args} {
    global cells
    if {![info exists cells($args)]} {
        set model [lindex $args 0]
        set cells($args) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}[lrange $args 1 end]]
    }
    return $cells($args)
}

load core
tech unlock *
set tracks {}
set spans {}
set column_top {}

# Rows, top to bottom. A transistor is {model w l drain gate source}, a strip is
# {res w l end end}. Gates leave upwards, sources, drains and strip ends downwards
# except a strip's first end.
proc unit {net drain source} {list pfet_01v8_lvt 11.5 2.2 $drain $net $source}
set pair {}
lappend pair [unit vdd vdd vdd]
foreach half {p n n p p n n p p n n p p n n p p n n p} {
    lappend pair [unit in$half top_$half source_$half]
}
lappend pair [unit vdd vdd vdd]

set strip {res 1.41 42.4}
set resistors [list \
    [concat $strip vdd chain1] [concat $strip chain2 chain1] \
    [concat $strip vdd source_p] [concat $strip vdd source_n] \
    [concat $strip vdd source_n] [concat $strip vdd source_p] \
    [concat $strip chain2 chain3] [concat $strip chain4 chain3] \
    [concat $strip chain4 replica_source]]

set bias_vdd {
    {pfet_01v8_lvt 11.5 2.2 vcm vcm replica_source}
    {pfet_01v8_lvt 3 10 vdd vcm vdd}
    {pfet_01v8_lvt 0.42 4 sense vcm vdd}
    {pfet_01v8 0.42 0.5 pull sense vdd}
    {pfet_01v8 0.42 0.15 reset rst_n vdd}
}

# The gates' own devices are mirror images, source and drain exchanged on the n side, so that
# inp and inn see the same wiring. Both gates are high-impedance nodes, and any coupling that
# one has and the other lacks turns the edges at reset release into an input offset.
set bias_vcm {
    {pfet_01v8 0.42 1 mid_p mid_p vcm}
    {pfet_01v8 0.42 1 mid_p mid_p inp}
    {pfet_01v8 0.42 0.15 inp rst_n vcm}
    {pfet_01v8 0.42 0.15 vcm rst_n inn}
    {pfet_01v8 0.42 1 inn mid_n mid_n}
    {pfet_01v8 0.42 1 vcm mid_n mid_n}
}
set bias_isolated {
    {nfet_01v8_lvt 0.42 0.15 inp reset vcm}
    {nfet_01v8_lvt 0.63 0.15 vcm rst_n vcm}
    {nfet_01v8_lvt 0.42 0.15 vcm reset inn}
}
set bias_vss {
    {nfet_01v8 2 4 ibias ibias vss}
    {nfet_01v8 2 4 vcm ibias vss}
    {nfet_01v8 2 4 vcm ibias vss}
    {nfet_01v8 2 4 vcm ibias vss}
    {nfet_01v8 2 4 vcm ibias vss}
    {nfet_01v8 0.7 4 sense ibias vss}
    {nfet_01v8 1 4 pull ibias vss}
    {nfet_01v8 0.42 0.15 pull rst_n vss}
    {nfet_01v8 2 0.5 vcm pull vss}
    {nfet_01v8 0.42 0.15 reset rst_n vss}
}

# Row name, devices, pitch (0 packs by size), well kind and its nets, then the upper and lower
# tracks from the top down where the order matters. A track {p n} carries the p net on the
# left half and the n net on the right at one height, and {} leaves a track free.
# The pair row's gates must both cross the whole row, so inp and inn each lie one track from
# a vdd track and two from each other, and both gates' stubs cross the lower vdd track.
# bias_vcm sits above bias_vdd and bias_isolated comes last, so that the columns of reset,
# pull and sense pass no gate track.
set rows [list \
    [list pair $pair $unit_pitch nwell vdd {vdd inp {} inn vdd} {}] \
    [list resistors $resistors $strip_pitch substrate vss {} {}] \
    [list bias_vcm $bias_vcm 0 nwell vcm {rst_n {mid_p mid_n}} {{inp inn} vcm {mid_p mid_n}}] \
    [list bias_vdd $bias_vdd 0 nwell vdd {} {}] \
    [list bias_vss $bias_vss 0 substrate vss {} {}] \
    [list bias_isolated $bias_isolated 0 isolated {vdd vcm} {reset rst_n} {vcm {inp inn} vdd}]]

# Track of a net in a stack, the one nearest the devices where the net has more than one
proc track_index {stack net direction} {
    set found {}
    for {set index 0} {$index < [llength $stack]} {incr index} {
        if {$net in [lindex $stack $index]} {lappend found $index}
    }
    if {$found eq ""} {error "no track for $net in {$stack}"}
    lindex $found [expr {$direction eq "up" ? "end" : 0}]
}

# Outline and terminals of a device about its centre. The offsets are those of the
# generators' output for nf 1, topc 1, botc 0: contacts 0.145 um beside the gate, the
# gate pad 0.13 um above the channel.
proc outline {device} {
    lassign $device model w l
    if {$model eq "res"} {return [list 0.71 [expr {-$l / 2.0 - 2.1}] [expr {$l / 2.0 + 2.1}]]}
    list [expr {$l / 2.0 + 0.29}] [expr {-$w / 2.0 - 0.25}] [expr {$w / 2.0 + 0.5}]
}

proc terminals {device x y} {
    lassign $device model w l first second third
    if {$model eq "res"} {
        set end [expr {$l / 2.0 + 1.0}]
        return [list [list $first $x [expr {$y + $end}] up] [list $second $x [expr {$y - $end}] down]]
    }
    set side [expr {$l / 2.0 + 0.145}]
    list [list $first [expr {$x + $side}] [expr {$y - 0.17}] down] \
         [list $second $x [expr {$y + $w / 2.0 + 0.13}] up] \
         [list $third [expr {$x - $side}] [expr {$y - 0.17}] down]
}

# Track nets of every row, then the columns that join rows
set top 0.0
set gate_partner {inp inn inn inp}
foreach row $rows {
    lassign $row name devices pitch well wellnets up down
    set positions {}
    set x 0.0
    set height 0.0
    foreach device $devices {
        lassign [outline $device] half bottom upper
        lappend positions [expr {$x + $half}]
        set x [expr {$x + ($pitch > 0 ? $pitch : 2 * $half + $device_gap)}]
        set height [expr {max($height, $upper - $bottom)}]
    }
    set width [expr {[lindex $positions end] + $half}]
    set shift [expr {-$width / 2.0}]

    # stacks in order of first use where the row gives none
    set given_up [llength $up]
    set given_down [llength $down]
    foreach device $devices {
        foreach terminal [terminals $device 0 0] {
            lassign $terminal net
            if {[lindex $terminal 3] eq "up"} {
                if {!$given_up && $net ni $up} {lappend up $net}
            } elseif {!$given_down && $net ni $down} {lappend down $net}
        }
    }
    set margin [expr {$well eq "isolated" ? $tap_margin + $well_inset : $tap_margin}]
    foreach net $wellnets {if {!$given_down && $net ni $down} {lappend down $net}}

    set upper_tracks [expr {$top - 0.6}]
    set tap_top [expr {$upper_tracks - [llength $up] * $track_pitch - 0.6}]
    set base [expr {$tap_top - $margin - $height}]
    set tap_bottom [expr {$base - $margin}]
    set lower_tracks [expr {$tap_bottom - 1.2}]
    set top [expr {$lower_tracks - [llength $down] * $track_pitch - $row_gap}]
    if {$name eq "pair"} {set strap_y [expr {$top + $row_gap / 2.0}]}

    set terminals {}
    set bridges {}
    foreach device $devices position $positions {
        lassign [outline $device] half bottom upper
        set x [expr {$position + $shift}]
        set y [expr {$base - $bottom}]
        lassign $device model w l
        if {$model eq "res"} {
            set cell [device_cell res_high_po_1p41 l $l guard 0]
        } else {
            # the generators divide w and l as given, so integers must not reach them
            set cell [device_cell $model w [expr {double($w)}] l [expr {double($l)}] nf 1 guard 0 topc 1 botc 0]
        }
        box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
        set found [terminals $device $x $y]
        lappend terminals {*}$found
        # source and drain on one net share their via row
        if {$model ne "res" && [lindex $device 3] eq [lindex $device 5]} {
            lappend bridges [list [lindex $device 3] [lindex $found 2 1] [lindex $found 0 1]]
        }
    }

    # kit tap rings, tied at both lower corners
    set left [expr {$shift - $margin}]
    set right [expr {-$shift + $margin}]
    box [grid $left]um [grid $tap_bottom]um [grid $right]um [grid $tap_top]um
    switch $well {
        nwell {sky130::nwell_draw}
        substrate {sky130::subconn_guard_draw}
        isolated {
            sky130::deep_nwell_draw
            box [grid [expr {$left + $well_inset}]]um [grid [expr {$tap_bottom + $well_inset}]]um \
                [grid [expr {$right - $well_inset}]]um [grid [expr {$tap_top - $well_inset}]]um
            sky130::subconn_guard_draw
        }
    }
    foreach net $wellnets inset [list 0.0 $well_inset] {
        if {$net eq ""} break
        # the deep nwell's tap ring sits 0.03 um outside its box
        set y [expr {$tap_bottom + $inset - ($well eq "isolated" && $inset == 0 ? 0.03 : 0.0)}]
        foreach x [list [expr {$left + $inset + 0.6}] [expr {$right - $inset - 0.6}]] {
            contact mcon $x $y
            lappend terminals [list $net $x $y down]
        }
    }

    # Tracks on metal2, stubs on metal1. A gate's stubs run on to the farther of the two gate
    # tracks, so that inp and inn carry the same length of metal1 over the substrate.
    foreach terminal $terminals {
        lassign $terminal net x y direction
        if {$direction eq "up"} {
            lassign [list $up $upper_tracks max 0.13] stack base farther overlap
        } else {
            lassign [list $down $lower_tracks min -0.13] stack base farther overlap
        }
        set track [expr {$base - [track_index $stack $net $direction] * $track_pitch}]
        set end $track
        if {[dict exists $gate_partner $net] && [dict get $gate_partner $net] in [concat {*}$stack]} {
            set other [expr {$base - [track_index $stack [dict get $gate_partner $net] $direction] * $track_pitch}]
            set end [tcl::mathfunc::$farther $track $other]
        }
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$end + $overlap}]
        contact via1 $x $track
        dict lappend tracks "$net $track" $x
    }
    # tracks that no device in the row uses still run between their columns, as shields
    foreach stack [list $up $down] base [list $upper_tracks $lower_tracks] {
        for {set index 0} {$index < [llength $stack]} {incr index} {
            foreach net [lindex $stack $index] {
                dict lappend tracks "$net [expr {$base - $index * $track_pitch}]"
            }
        }
    }
    foreach bridge $bridges {
        lassign $bridge net from to
        set track [expr {$lower_tracks - [track_index $down $net down] * $track_pitch}]
        rect metal1 $from [expr {$track - 0.13}] $to [expr {$track + 0.13}]
    }
    set edge($name) [list $left $right]
}
set center_half [expr {max(-[lindex $edge(pair) 0], [lindex $edge(pair) 1])}]

# Columns on metal3 from the axis outwards, p nets left and n nets right. Every other net has
# a column on both sides and its tracks run between them, so that the two sides stay mirror
# images. The gates' columns are outermost, where only the straps to the rings cross them.
set columns {}
set index 0
foreach column {
    {top_p top_n} {source_p source_n} {mid_p mid_n} replica_source ibias sense pull reset
    vcm vdd vss {inp inn}
} {
    set x [expr {$center_half + 2.0 + $index * $column_pitch}]
    lassign [concat $column $column] left right
    dict lappend columns $left [expr {-$x}]
    dict lappend columns $right $x
    incr index
}

# rst_n runs down the axis between the two gate switches, where it crosses no gate track
dict set columns rst_n 0.0

set extents {}
dict for {key xs} $tracks {
    lassign $key net y
    set ends {}
    if {[dict exists $columns $net]} {set ends [dict get $columns $net]}
    set low [expr {[tcl::mathfunc::min {*}$xs {*}$ends] - 0.18}]
    set high [expr {[tcl::mathfunc::max {*}$xs {*}$ends] + 0.18}]
    # two nets on one track must keep metal2 spacing
    if {[dict exists $extents $y]} {
        foreach {other from to} [dict get $extents $y] {
            if {$low < $to + 0.14 && $high > $from - 0.14} {error "tracks of $other and $net meet at y $y"}
        }
    }
    dict lappend extents $y $net $low $high
    rect metal2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    foreach x $ends {contact via2 $x $y}
    if {$ends ne ""} {dict lappend spans $net $y}
}

# Rings beside the rows, turned so that their top rails face the axis, and mirrored. A metal2
# strap in the gap under the pair row joins each top rail to its column. On metal3 below the
# rows, vss reaches each ring's guard ring and the kit guard ring drawn around it.
load ring
select top cell
lassign [box values] ring_x1 ring_y1 ring_x2 ring_y2
proc local {pin} {
    findlabel $pin
    lassign [box values] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]
}
set top_rail [lindex [local top] 1]
set phases {}
foreach pin {p n} {
    for {set stage 7} {$stage >= 0} {incr stage -1} {
        lappend phases $pin $stage {*}[local $pin\[$stage\]]
    }
}
load core

set ring_x [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $columns]]] + $ring_gap}]
set origin_y [expr {$top / 2.0 - ($ring_x1 + $ring_x2) / 400.0}]
set vss_y [expr {$origin_y + $ring_x1 / 200.0 - $ring_guard}]
set vss_x [expr {($ring_y1 + $ring_y2) / 400.0}]
foreach side {p n} sign {-1 1} orient {270h 270} {
    # a ring point (x, y) lands on (origin_x - sign y, origin_y + x)
    set origin_x [expr {$sign * ($ring_x + $ring_y2 / 200.0)}]
    box [grid $origin_x]um [grid $origin_y]um [grid $origin_x]um [grid $origin_y]um
    select cell [getcell ring $orient child 0 0 parent [grid $origin_x]um [grid $origin_y]um]
    identify xring_$side
    lassign [box values] x1 y1 x2 y2

    box [grid [expr {$x1 / 200.0 - $ring_guard}]]um [grid [expr {$y1 / 200.0 - $ring_guard}]]um \
        [grid [expr {$x2 / 200.0 + $ring_guard}]]um [grid [expr {$y2 / 200.0 + $ring_guard}]]um
    sky130::subconn_guard_draw
    set x [expr {$origin_x - $sign * $vss_x}]
    contact mcon $x $vss_y
    rect metal1 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] [expr {$origin_y + 0.3}]
    contact via1 $x $vss_y
    contact via2 $x $vss_y
    set vss_end($side) $x

    set column [dict get $columns top_$side]
    set rail [expr {$origin_x - $sign * $top_rail}]
    rect metal2 [expr {min($column, $rail) - 0.2}] [expr {$strap_y - 0.3}] \
        [expr {max($column, $rail) + 0.2}] [expr {$strap_y + 0.3}]
    contact via2 $column $strap_y
    dict lappend spans top_$side $strap_y

    # phase outputs labelled over the ring's own pins
    foreach {pin stage x y} $phases {
        set label_x [expr {$origin_x - $sign * $y}]
        set label_y [expr {$origin_y + $x}]
        rect metal3 [expr {$label_x - 0.2}] [expr {$label_y - 0.2}] [expr {$label_x + 0.2}] [expr {$label_y + 0.2}]
        label $side$pin$stage c metal3
    }
}
# This strap crosses the columns on their own layer, so it must stay below the last row.
if {$vss_y + 0.2 > $top} {error "the rings are shorter than the rows, so the vss strap would cut the columns"}
rect metal3 [expr {$vss_end(p) - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_end(n) + 0.2}] [expr {$vss_y + 0.2}]
dict lappend spans vss $vss_y

# both gate columns run the length of the two together
set gate_ys [concat [dict get $spans inp] [dict get $spans inn]]
dict set spans inp $gate_ys
dict set spans inn $gate_ys
dict for {net ys} $spans {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach x [dict get $columns $net] {
        rect metal3 [expr {$x - 0.15}] [expr {$low - 0.5}] [expr {$x + 0.15}] [expr {$high + 0.5}]
    }
    dict set column_top $net $high
}

# Port labels on the column tops
foreach net {vdd inp inn ibias rst_n top_p top_n vss} {
    set x [lindex [dict get $columns $net] 0]
    set y [dict get $column_top $net]
    box [grid [expr {$x - 0.15}]]um [grid [expr {$y}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
}

# vcm under the name that the matched extraction gives it, so that benches still find it when a
# layout fault keeps LVS from matching
set x [lindex [dict get $columns vcm] 0]
set y [dict get $column_top vcm]
box [grid [expr {$x - 0.15}]]um [grid [expr {$y}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.2}]]um
label xbias_vcm c metal3

select top cell
puts "core bbox [box values]"
gds write core.gds
quit -noprompt
