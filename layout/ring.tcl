# Ring oscillator cells ring_stage and ring, drawn with the sky130A device generators
if {![info exists out_dir]} {set out_dir build/layout}

# devices
set gate_length 1.4
set fingers 14
set pfet_width 11.0
set nfet_width 5.5
set finger_pitch [expr {$gate_length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]

# Fingers 0-6 drive p and fingers 7-13 drive n, mirrored about the shared source stripe 7.
# Each entry is first finger, last finger and the stage pin on their gates.
set finger_groups {
    {0 3 main_n} {4 5 forward_n} {6 6 n}
    {7 7 p} {8 9 forward_p} {10 13 main_p}
}

# rows (um from the bottom edge)
set vss_rail_top 1.2
set nfet_y 4.75
set bus_y 8.9
set track_pitch 0.6
set track_width 0.3
set keeper_jog_y {18.5 19.3}
set ntap_bottom 19.2
set pfet_y 25.9
set ntap_top 32.4
set top_rail_bottom 31.9
set top_rail_top 32.9
set guard_bottom 0.5
set guard_top 33.6

# columns (um)
set stage_pitch 25.5
set first_stage_x 14.8
set output_x 5.915
set cap_offset 19.5
set cap_y 17.0

# helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Place a generated device so that the centre of its gate area lands on (x, y).
proc device {name x y orient gate_layer params} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$params]
    pushstack $cell
    box values -1000000 -1000000 1000000 1000000
    select area $gate_layer
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    popstack
    set dx [magic::i2u [expr {($gx1 + $gx2 - $cx1 - $cx2) / 2.0}]]
    set dy [magic::i2u [expr {($gy1 + $gy2 - $cy1 - $cy2) / 2.0}]]
    set width [magic::i2u [expr {$cx2 - $cx1}]]
    set height [magic::i2u [expr {$cy2 - $cy1}]]
    # Magic's 90 turns clockwise
    if {$orient == 90} {
        lassign [list $dy [expr {-$dx}] $height $width] dx dy width height
    }
    set llx [expr {$x - $dx - $width / 2.0}]
    set lly [expr {$y - $dy - $height / 2.0}]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell $orient
    return $cell
}

proc stripe_x {index} {
    global finger_pitch fingers
    expr {($index - $fingers / 2) * $finger_pitch}
}

proc finger_x {index} {
    expr {[stripe_x $index] + $::finger_pitch / 2.0}
}

set saved_snap [snap]
snap internal
set ring_cells {}

# ---------------------------------------------------------------- stage
load ring_stage
box values 0 0 0 0
lappend ring_cells ring_stage
lappend ring_cells [device pfet_01v8_lvt 0 $pfet_y 0 pmoslvt \
    [list w $pfet_width l $gate_length nf $fingers guard 0 topc 0 botc 1]]
lappend ring_cells [device nfet_01v8_lvt 0 $nfet_y 0 nmoslvt \
    [list w $nfet_width l $gate_length nf $fingers guard 0 topc 1 botc 0]]

set pfet_bottom [expr {$pfet_y - $pfet_width / 2}]
set pfet_top [expr {$pfet_y + $pfet_width / 2}]
set nfet_bottom [expr {$nfet_y - $nfet_width / 2}]
set nfet_top [expr {$nfet_y + $nfet_width / 2}]
# the pfet generator sets its poly contacts 0.32 um off the gate, the nfet one uses the rule set
set pfet_pad_y [expr {$pfet_bottom - 0.32}]
set nfet_pad_y [expr {$nfet_top + [dict get $sky130::ruleset gate_to_polycont]}]
set pad_half [expr {$gate_length / 2 - 0.02}]
set half_pitch [expr {$stage_pitch / 2}]

# rails, with the sources tied down to them
rect m1 -$half_pitch 0 $half_pitch $vss_rail_top
rect m1 -$half_pitch $top_rail_bottom $half_pitch $top_rail_top
for {set stripe 1} {$stripe < $fingers} {incr stripe 2} {
    set x [stripe_x $stripe]
    rect m1 [expr {$x - 0.115}] $pfet_top [expr {$x + 0.115}] $ntap_top
    rect m1 [expr {$x - 0.115}] [expr {$vss_rail_top / 2}] [expr {$x + 0.115}] $nfet_bottom
}

# drain straps
foreach {first last} {0 6 8 14} {
    foreach y [list $pfet_y $nfet_y] {
        rect m2 [expr {[stripe_x $first] - 0.2}] [expr {$y - 0.2}] [expr {[stripe_x $last] + 0.2}] [expr {$y + 0.2}]
        for {set stripe $first} {$stripe <= $last} {incr stripe 2} {
            via1_at [stripe_x $stripe] $y
        }
    }
}

# outputs on metal3, down to the bottom edge
foreach {pin x} [list p -$output_x n $output_x] {
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$pfet_y + 0.2}]
    via2_at $x $pfet_y
    via2_at $x $nfet_y
    set output_line($pin) $x
}

# gates: pads of a group joined, pfet and nfet pads linked straight down
foreach group $finger_groups {
    lassign $group first last pin
    set x1 [expr {[finger_x $first] - $pad_half}]
    set x2 [expr {[finger_x $last] + $pad_half}]
    rect m1 $x1 [expr {$pfet_pad_y - 0.115}] $x2 [expr {$pfet_pad_y + 0.115}]
    rect m1 $x1 [expr {$nfet_pad_y - 0.115}] $x2 [expr {$nfet_pad_y + 0.115}]
    set x [expr {($x1 + $x2) / 2}]
    rect m1 [expr {$x - 0.15}] [expr {$nfet_pad_y - 0.115}] [expr {$x + 0.15}] [expr {$pfet_pad_y + 0.115}]
    set gate_link($pin) $x
}

# cross-coupled keeper: each keeper gate jogs over to the other output line
foreach pin {n p} y $keeper_jog_y {
    set x1 $gate_link($pin)
    set x2 $output_line($pin)
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
    via1_at $x1 $y
    via2_at $x2 $y
}

set index 1
foreach pin {main_p main_n forward_p forward_n} {
    set x $gate_link($pin)
    port_label $pin m1 [expr {$x - 0.15}] [expr {$bus_y - 0.15}] [expr {$x + 0.15}] [expr {$bus_y + 0.15}] $index
    incr index
}
foreach pin {p n} {
    set x $output_line($pin)
    port_label $pin m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
    incr index
}
port_label top m1 -1 $top_rail_bottom 1 $top_rail_top $index
port_label vss m1 -1 0 1 $vss_rail_top [incr index]

# ---------------------------------------------------------------- ring
load ring
lappend ring_cells ring
set last_stage_x [expr {$first_stage_x + 7 * $stage_pitch}]
set cap_x [expr {$last_stage_x + $cap_offset}]
set ntap_left [expr {$first_stage_x - 13.0}]
set ntap_right [expr {$last_stage_x + 13.0}]
set guard_left 0.3
set guard_right [expr {$cap_x + 6.5}]

for {set stage 0} {$stage < 8} {incr stage} {
    set x [expr {$first_stage_x + $stage * $stage_pitch}]
    box values ${x}um 0 ${x}um 0
    select cell [getcell ring_stage child 0 0 parent ${x}um 0]
    identify xstage$stage
}

# ripple capacitor, turned so that its three fingers stack up the right edge
lappend ring_cells [device nfet_01v8_lvt $cap_x $cap_y 90 nmoslvt \
    {w 10 l 10 nf 3 guard 0}]
set cap_finger [expr {10 + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
set cap_pad_x [expr {5 + [dict get $sky130::ruleset gate_to_polycont]}]
rect m1 [expr {$cap_x - 0.25}] [expr {$vss_rail_top / 2}] [expr {$cap_x + 0.25}] [expr {$cap_y + 1.5 * $cap_finger + 0.115}]
foreach side {-1 1} {
    set x [expr {$cap_x + $side * $cap_pad_x}]
    rect m2 [expr {$x - 0.2}] [expr {$cap_y - $cap_finger - 0.2}] [expr {$x + 0.2}] $top_rail_top
    foreach finger {-1 0 1} {
        via1_at $x [expr {$cap_y + $finger * $cap_finger}]
    }
}

# one nwell on top for every pfet, with its tap ring
box values ${ntap_left}um ${ntap_bottom}um ${ntap_right}um ${ntap_top}um
sky130::nwell_draw
rect m1 [expr {$ntap_left - 0.085}] $top_rail_bottom [expr {$ntap_right + 0.085}] $top_rail_top
box values [expr {$ntap_left + 0.3}]um [expr {$ntap_top - 0.085}]um [expr {$ntap_right - 0.3}]um [expr {$ntap_top + 0.085}]um
sky130::mcon_draw

# substrate guard ring on vss
box values ${guard_left}um ${guard_bottom}um ${guard_right}um ${guard_top}um
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list \
        $guard_left $guard_bottom $guard_right $guard_bottom \
        $guard_left $guard_top $guard_right $guard_top \
        $guard_left $guard_bottom $guard_left $guard_top \
        $guard_right $guard_bottom $guard_right $guard_top] {
    rect m1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    set along_x [expr {$x2 > $x1 ? 0.3 : 0}]
    set along_y [expr {$y2 > $y1 ? 0.6 : 0}]
    box values [expr {$x1 - 0.085 + $along_x}]um [expr {$y1 - 0.085 + $along_y}]um \
        [expr {$x2 + 0.085 - $along_x}]um [expr {$y2 + 0.085 - $along_y}]um
    sky130::mcon_draw
}

# Straps: vss along the bottom edge, top along the top edge. The via rows sit beside the
# mcon rows of the tap rings rather than on them.
set strap_left [expr {$guard_left - 0.3}]
set strap_right [expr {$guard_right + 0.3}]
rect m1 $strap_left 0 $strap_right $vss_rail_top
rect m2 $strap_left 0 $strap_right $vss_rail_top
box values [expr {$strap_left + 0.3}]um [expr {$vss_rail_top - 0.4}]um \
    [expr {$strap_right - 0.3}]um [expr {$vss_rail_top - 0.14}]um
sky130::via1_draw
rect m2 $strap_left $top_rail_bottom $strap_right [expr {$guard_top + 0.3}]
box values [expr {$ntap_left + 0.3}]um [expr {$top_rail_top - 0.35}]um \
    [expr {$ntap_right - 0.3}]um [expr {$top_rail_top - 0.09}]um
sky130::via1_draw

# Ring nodes: one metal2 track each along the whole row, so every node sees the same wire.
# The tracks run in phase order (p[0] to p[7], then n[0] to n[7]), so neighbours are one stage
# delay apart and their coupling costs far less than it would between opposite phases.
set tracks {}
foreach pin {p n} {
    for {set stage 0} {$stage < 8} {incr stage} {
        lappend tracks $pin\[$stage\]
    }
}
set track_left [expr {$first_stage_x - 9.0}]
set track_right [expr {$last_stage_x + 9.0}]
foreach net $tracks {
    set y [expr {$bus_y + [lsearch -exact $tracks $net] * $track_pitch}]
    rect m2 $track_left [expr {$y - $track_width / 2}] $track_right [expr {$y + $track_width / 2}]
    set track_y($net) $y
}

# The loop closes crossed: an input taken across the wrap comes from the other output.
proc node {stage pin} {
    if {$stage < 0} {
        set pin [expr {$pin eq "p" ? "n" : "p"}]
    }
    return $pin\[[expr {($stage + 8) % 8}]\]
}
for {set stage 0} {$stage < 8} {incr stage} {
    set x0 [expr {$first_stage_x + $stage * $stage_pitch}]
    set inputs [list \
        main_p [node [expr {$stage - 1}] p] main_n [node [expr {$stage - 1}] n] \
        forward_p [node [expr {$stage - 2}] p] forward_n [node [expr {$stage - 2}] n]]
    foreach {pin net} $inputs {
        via1_at [expr {$x0 + $gate_link($pin)}] $track_y($net)
    }
    foreach pin {p n} {
        set x [expr {$x0 + $output_line($pin)}]
        via2_at $x $track_y($pin\[$stage\])
        set output_at($pin\[$stage\]) $x
    }
}

# ports in the schematic's order
port_label top m2 $strap_left $top_rail_bottom [expr {$strap_left + 2}] $top_rail_top 1
port_label vss m1 $strap_left 0 [expr {$strap_left + 2}] $vss_rail_top 2
set index 3
foreach pin {p n} {
    for {set stage 7} {$stage >= 0} {incr stage -1} {
        set x $output_at($pin\[$stage\])
        port_label $pin\[$stage\] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
        incr index
    }
}

# ---------------------------------------------------------------- write
foreach cell $ring_cells {
    cellname filepath $cell $out_dir
}
file mkdir $out_dir
writeall force {*}$ring_cells
load ring
gds write $out_dir/ring.gds
snap $saved_snap
