# Comparator layout

set out [file join [pwd] build layout]
file mkdir $out
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load comparator -silent
snap internal
box values 0 0 0 0

set segments [dict create]
set vias {}
set cells {}

# Trunk columns on metal3
# Each p net mirrors its n net about the centre line. The preamp inputs and
# outputs take the columns nearest their devices, with a clear column between
# them, and nets whose spans never overlap share a column. The latch nodes drop
# straight onto the inverter inputs of the output latch at 1.125 um. The latch
# tail node and the set nets have no column, since one track joins their pins.
set trunks [dict create tail 0 clk_cmp 0 conn_b 0 common "" set_p "" set_n "" ring ""]
foreach {left right x} {
    cmpp cmpn 1.0
    latch_p latch_n 1.125
    gate_p gate_n 1.89
    amp_p amp_n 3.78  drain_p drain_n 3.78  outp outn 3.9
    vcmc ph1e_b 5.2
    ibias {} 6.0
    vss vdd 9.6
} {
    dict set trunks $left -$x
    if {$right ne ""} {dict set trunks $right $x}
}

# Paint a box in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Note where a net reaches a metal2 track
proc connect {net x y} {
    dict lappend ::segments $net [list $y $x]
}

# Draw a kit device as its own cell, origin at (x, y)
proc device {type parameters x y} {
    set name comparator_[llength $::cells]
    lappend ::cells $name
    cellname create $name
    pushstack $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
    popstack
    getcell $name child 0 0 parent ${x}um ${y}um
}

# Draw one row of transistors between its tracks
# Each device is {type w l nf x source_drain_nets gate_nets}. Strips drop to the
# tracks below, gates rise to the tracks above, and "-" leaves one open. Nets
# grouped in one track element share it and must not overlap, an empty element
# leaves a track free, and "ring" is the supply of the row's own guard ring. The
# generator centres the diffusion 0.155 um (NMOS) or 0.1775 um (PMOS) below the
# cell origin when the bottom gate contact is left out. Metal1 covers only the
# lowest fifth of each strip, because metal1 along the whole strip loads the
# preamp outputs and the latch nodes.
proc row {top devices below above} {
    set wmax 0
    foreach device $devices {set wmax [expr {max($wmax, [lindex $device 1])}]}
    set pmos [string match *pfet* [lindex $devices 0 0]]
    set poly_gap [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$pmos ? 0.1775 : 0.155}]

    set above_y [dict create]
    set y [expr {$top - 0.3}]
    foreach group [lreverse $above] {
        foreach net $group {dict set above_y $net $y}
        set y [expr {$y - 0.5}]
    }
    set center [expr {$y - $poly_gap - $wmax / 2.0}]
    set below_y [dict create]
    set y [expr {$center - $wmax / 2.0 - 0.5}]
    foreach group $below {
        foreach net $group {dict set below_y $net $y}
        set bottom $y
        set y [expr {$y - 0.5}]
    }

    foreach device $devices {
        lassign $device type w l nf x source_drain gates
        set foot [expr {$center - $w / 2.0 + 0.3}]
        device $type [list w $w l $l nf $nf guard 0 botc 0 viasrc +20 viadrn +20] \
            $x [expr {$center + $shift}]
        set pitch [expr {$l + 0.29}]
        set k 0
        foreach net $source_drain {
            set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
            if {$net ne "-"} {
                set y [dict get $below_y $net]
                rect m1 [expr {$strip - 0.115}] [expr {$y - 0.16}] [expr {$strip + 0.115}] $foot
                lappend ::vias [list 1 $strip $y]
                connect $net $strip $y
            }
            incr k
        }
        set pad [expr {$center + $w / 2.0 + $poly_gap}]
        set k 0
        foreach net $gates {
            set gate [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
            if {$net ne "-"} {
                set y [dict get $above_y $net]
                rect m1 [expr {$gate - 0.115}] $pad [expr {$gate + 0.115}] [expr {$y + 0.16}]
                lappend ::vias [list 1 $gate $y]
                connect $net $gate $y
            }
            incr k
        }
    }
    return [expr {$bottom - 0.8}]
}

# Draw a tap ring on its contact centre line
proc ring {x1 y1 x2 y2 kind} {
    if {$kind eq "nwell"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types]
}

# Tie a ring to its supply track
proc tie {net x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.16
    lappend ::vias [list 1 $x $y]
    connect $net $x $y
}

puts "comparator: drawing the node switches"

# Node switches, on top
# The reset switches share one diffusion in the middle. The switches to the
# preamp gates stand on either side, each with its node strip inward.
set plvt sky130_fd_pr__pfet_01v8_lvt
set ring_top -0.5
set top [expr {$ring_top - 0.5}]
set top [row $top [list \
    [list $plvt 4 0.35 1 -2.4 {gate_p cmpp} conn_b] \
    [list $plvt 4 0.35 4 0 {vcmc cmpp vcmc cmpn vcmc} {ph1e_b ph1e_b ph1e_b ph1e_b}] \
    [list $plvt 4 0.35 1 2.4 {cmpn gate_n} conn_b]] \
    {vcmc {cmpp cmpn} {gate_p gate_n}} {ph1e_b conn_b}]
set ring_bottom [expr {$top + 0.3}]
ring -10.2 $ring_bottom 10.2 $ring_top nwell
tie vdd 9.0 $ring_top

puts "comparator: drawing the preamp loads"

# Preamp loads
# Ten 1.41 um strips: dummy A B B A B A A B dummy, four in series for each load.
# A is the amp_n load from strip 1 to strip 7, B the amp_p load from strip 8 to
# strip 2, each the mirror image of the other with a common centroid. Both ends
# of each load sit at the bottom, next to the preamp, and the input columns pass
# down between strips 3 and 4 and between 5 and 6.
set segment_length 22.82
set half [expr {$segment_length / 2.0 + 2.08}]
set ring_top [expr {$ring_bottom - 2.5}]
set load_y [expr {$ring_top - 1.0 - $half}]
set ring_bottom [expr {$load_y - $half - 1.0}]
set pitch 1.89
for {set k 0} {$k < 10} {incr k} {
    set strip($k) [expr {($k - 4.5) * $pitch}]
    device sky130_fd_pr__res_high_po_1p41 [list l $segment_length guard 0] $strip($k) $load_y
}
set head_top [expr {$load_y + $segment_length / 2.0 + 1.0}]
set head_bottom [expr {$load_y - $segment_length / 2.0 - 1.0}]

# Join neighbouring heads on metal1
foreach {a b y} [list 2 3 $head_top 6 7 $head_top] {
    rect m1 $strip($a) [expr {$y - 0.5}] $strip($b) [expr {$y + 0.5}]
}

# Join distant heads on metal2
foreach {a b y} [list 1 4 $head_top 5 8 $head_top \
        4 6 [expr {$head_bottom - 0.5}] 3 5 [expr {$head_bottom + 0.5}]] {
    rect m2 $strip($a) [expr {$y - 0.16}] $strip($b) [expr {$y + 0.16}]
    lappend vias [list 1 $strip($a) $y] [list 1 $strip($b) $y]
}

# Take the ends to the trunks
foreach {k net y} [list 1 vdd $head_bottom 8 vdd $head_bottom \
        2 amp_p [expr {$head_bottom + 0.5}] 7 amp_n [expr {$head_bottom + 0.5}]] {
    lappend vias [list 1 $strip($k) $y]
    connect $net $strip($k) $y
}

# Tie the dummy strips to the ring
foreach k {0 9} side {-10.2 10.2} {
    foreach y [list $head_top $head_bottom] {
        rect li [expr {min($side, $strip($k))}] [expr {$y - 0.15}] [expr {max($side, $strip($k))}] [expr {$y + 0.15}]
    }
}
ring -10.2 $ring_bottom 10.2 $ring_top psub
tie vss -9.0 $ring_top

puts "comparator: drawing the preamp and its tail"

# Neutralisation, each side under its own input column
set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set ring_top [expr {$ring_bottom - 1.5}]
set top [expr {$ring_top - 0.5}]
set top [row $top [list \
    [list $nfet 6 0.15 1 -2.6 {amp_p amp_p} gate_p] \
    [list $nfet 6 0.15 1 -1.2 {amp_p amp_p} gate_p] \
    [list $nfet 6 0.15 1 1.2 {amp_n amp_n} gate_n] \
    [list $nfet 6 0.15 1 2.6 {amp_n amp_n} gate_n]] \
    {{amp_p amp_n}} {{gate_p gate_n}}]

# Preamp pair, common centroid
# Rows of dummy A A B B dummy over dummy B B A A dummy, A being the gate_p device.
# Each pair of fingers shares one drain strip, so that each output carries two
# strips in all, and the dummies sit between a tail strip and vss.
set top [row $top [list [list $lvt 6 0.6 6 0 \
    {ring tail amp_n tail amp_p tail ring} {ring gate_p gate_p gate_n gate_n ring}]] \
    {amp_n {} amp_p {} tail ring} {gate_p gate_n ring}]
set top [row $top [list [list $lvt 6 0.6 6 0 \
    {ring tail amp_p tail amp_n tail ring} {ring gate_n gate_n gate_p gate_p ring}]] \
    {amp_p {} amp_n {} tail ring} {gate_n gate_p ring}]

# Tail mirror, the reference in the middle
set top [row $top [list [list $nfet 2 1 12 0 \
    {ring ring tail ring tail ring ibias ring tail ring tail ring ring} \
    {ring ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ring}]] \
    {ring tail ibias} {ibias ring}]
set ring_bottom [expr {$top + 0.3}]
ring -10.2 $ring_bottom 10.2 $ring_top psub
tie vss -9.0 $ring_top

puts "comparator: drawing the latch NMOS"

# StrongARM input pair, latch tail and cross-coupled NMOS in one row
# Each input device has two fingers, one each way round, with its drain in the
# middle. The p half of the latch mirrors the n half. The cross-coupled pair
# stands beside the tail, so that each gate reaches the far latch column over
# 3 um of track.
# The two gate tracks must cross, so one lies above the other with a free track
# between them, and clk_cmp runs on the top track, whose gate risers pass both.
# Either latch node then sees the same load from clk_cmp to within 0.05 fF. The
# latch nodes start each decision from the kick of the clk_cmp edge, and 0.2 fF
# of difference costs about 0.1 ns on one side.
set ring_top [expr {$ring_bottom - 1.5}]
set top [expr {$ring_top - 0.5}]
set top [row $top [list \
    [list $nfet 2 0.3 2 -3.75 {common drain_p common} {amp_p amp_p}] \
    [list $nfet 2 0.15 1 -1.95 {drain_p latch_p} latch_n] \
    [list $nfet 2 0.15 1 -0.6 {ring common} clk_cmp] \
    [list $nfet 2 0.15 1 0.6 {common ring} clk_cmp] \
    [list $nfet 2 0.15 1 1.95 {latch_n drain_n} latch_p] \
    [list $nfet 2 0.3 2 3.75 {common drain_n common} {amp_n amp_n}]] \
    {{latch_p latch_n} {drain_p drain_n} common ring} {latch_p {} latch_n {} {amp_p amp_n clk_cmp}}]
set ring_bottom [expr {$top + 0.3}]
ring -10.2 $ring_bottom 10.2 $ring_top psub
tie vss -9.0 $ring_top

puts "comparator: drawing the latch PMOS"

# Latch PMOS and reset switches in one row
# The cross-coupled pair is in the middle, and its gate tracks cross in the
# opposite order to those of the NMOS row, which evens out the load of the two
# latch nodes. The clk_cmp track is on top, clear of the crossing.
set pfet sky130_fd_pr__pfet_01v8
set ring_top [expr {$ring_bottom - 1.5}]
set top [expr {$ring_top - 0.5}]
set top [row $top [list \
    [list $pfet 1 0.15 1 -4.2 {drain_p ring} clk_cmp] \
    [list $pfet 1 0.15 1 -2.7 {latch_p ring} clk_cmp] \
    [list $pfet 2 0.15 1 -1.2 {latch_p ring} latch_n] \
    [list $pfet 2 0.15 1 1.2 {ring latch_n} latch_p] \
    [list $pfet 1 0.15 1 2.7 {ring latch_n} clk_cmp] \
    [list $pfet 1 0.15 1 4.2 {ring drain_n} clk_cmp]] \
    {{latch_p latch_n} {drain_p drain_n} ring} {latch_n {} latch_p {} clk_cmp}]
set ring_bottom [expr {$top + 0.3}]
ring -10.2 $ring_bottom 10.2 $ring_top nwell
tie vdd 9.0 $ring_top

puts "comparator: placing the output latch"

# Output latch from kit cells, taps between them
# The row stands upside down, vss rail on top, so that the inverter inputs rise
# straight into the latch columns on the highest track. The n side is the p side
# flipped about the centre line. Pins rise or drop on metal3 to a track above or
# below the row, given as {x y pin track flipped_track} with y taken from the
# bottom of the placed cell. Each set net crosses under the row on its own track,
# straight to the NOR input on the far side. Each output drops to its column
# beside its NOR and rises to the other NOR's input.
set base [expr {$ring_bottom - 1.0 - 0.3 - 0.5 * 3 - 2.72}]
set pins(sky130_fd_sc_hd__inv_1) {{0.485 1.525 A 3 3} {0.935 0.62 Y -1 -2}}
set pins(sky130_fd_sc_hd__nor2_1) {{0.26 1.57 B 2 1} {1.12 1.52 A -2 -1} {0.26 0.72 Y -3 -3}}
set x -3.91
foreach {cell flip nets} {
    tapvpwrvgnd_1 0 {} nor2_1 0 {A set_n B outn Y outp} tapvpwrvgnd_1 0 {}
    inv_1 0 {A latch_p Y set_p} tapvpwrvgnd_1 0 {} inv_1 1 {A latch_n Y set_n}
    tapvpwrvgnd_1 0 {} nor2_1 1 {A set_p B outp Y outn} tapvpwrvgnd_1 0 {}
} {
    set cell sky130_fd_sc_hd__$cell
    set width [expr {($cell eq "sky130_fd_sc_hd__tapvpwrvgnd_1") ? 0.46 : 1.38}]
    set cell_top [expr {$base + 2.72}]
    if {$flip} {
        getcell $cell 180 child 0 0 parent [expr {$x + $width}]um ${cell_top}um
    } else {
        getcell $cell v child 0 0 parent ${x}um ${cell_top}um
    }
    if {[info exists pins($cell)]} {
        foreach pin $pins($cell) {
            lassign $pin pin_x pin_y name track flipped_track
            set net [dict get $nets $name]
            set px [expr {$flip ? $x + $width - $pin_x : $x + $pin_x}]
            set py [expr {$base + $pin_y}]
            if {$flip} {set track $flipped_track}
            if {$track > 0} {
                set ty [expr {$base + 2.72 + 0.1 + 0.5 * $track}]
            } else {
                set ty [expr {$base - 0.1 + 0.5 * $track}]
            }
            square mcon $px $py 0.085
            square m1 $px $py 0.16
            square m2 $px $py 0.2
            rect m3 [expr {$px - 0.2}] [expr {min($py, $ty) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $ty) + 0.2}]
            lappend vias [list 1 $px $py] [list 2 $px $py] [list 2 $px $ty]
            connect $net $px $ty
        }
    }
    set x [expr {$x + $width}]
}

# Rails to the supply trunks
lappend vias [list 1 -3.6 [expr {$base + 2.72}]] [list 1 [expr {$x - 0.3}] $base]
connect vss -3.6 [expr {$base + 2.72}]
connect vdd [expr {$x - 0.3}] $base

puts "comparator: wiring the tracks and trunks"

# Tracks on metal2, each to its trunk
set spans [dict create]
dict for {net points} $segments {
    set trunk [dict get $trunks $net]
    foreach y [lsort -unique -real [lmap point $points {lindex $point 0}]] {
        set xs [lsort -real [lmap point $points {
            if {[lindex $point 0] != $y} continue
            lindex $point 1
        }]]

        # Bridge strips closer than a via pad and its spacing
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} {rect m1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]}
        }

        # Take a ring track to both sides of its ring
        if {$net eq "ring"} {
            rect m2 -10.2 [expr {$y - 0.16}] 10.2 [expr {$y + 0.16}]
            foreach x {-10.2 10.2} {
                square mcon $x $y 0.085
                lappend vias [list 1 $x $y]
            }
            continue
        }
        if {$trunk eq ""} {
            rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
            continue
        }
        set x1 [expr {min([lindex $xs 0], $trunk) - 0.2}]
        set x2 [expr {max([lindex $xs end], $trunk) + 0.2}]

        # Run the switch row tracks over both halves alike
        # An edge of ph1e_b that reaches cmpp and cmpn unequally leaves a
        # differential step on the floating nodes, about 2 mV per fF of imbalance.
        if {$net in {vcmc ph1e_b}} {
            set x1 [expr {min($x1, -$x2)}]
            set x2 [expr {-$x1}]
        }
        rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        lappend vias [list 2 $trunk $y]
        dict lappend spans $net $y
    }
}

# Trunks on metal3, labelled with their net
set ports {cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss}
dict for {net ys} $spans {
    set x [dict get $trunks $net]
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    box values [expr {$x - 0.2}]um [expr {[lindex $ys end] - 0.1}]um [expr {$x + 0.2}]um [expr {[lindex $ys end] + 0.3}]um
    label $net c metal3
    set index [lsearch $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# Vias last, so that no later paint covers them
foreach via $vias {
    lassign $via level x y
    if {$level == 1} {
        square m1 $x $y 0.16
        square m2 $x $y 0.16
        square via1 $x $y 0.13
    } else {
        square m2 $x $y 0.16
        square m3 $x $y 0.2
        square via2 $x $y 0.14
    }
}

puts "comparator: checking and writing"

# Check and write
select top cell
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts "comparator: magic drc count $errors"
gds write $out/comparator.gds
puts "comparator: wrote $out/comparator.gds"
quit -noprompt
