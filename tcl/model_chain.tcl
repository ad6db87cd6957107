# Coupled-chain run for the model
package require Tcl 8.6

namespace eval chain {
    namespace export frames deck levels fit
    # Nominal full scale that places each frame's input half a unit above its code
    variable full_scale 0.945
    # Input slope of the slewing frames, that of the -1 dBFS tone near 2.29 MHz at zero
    variable slope 12e6
}

# Frames of the run: input, code, sign and input slope at the sample
# Each code is set on the DAC of its sign, so the comparator nodes sit within a unit of
# zero, where the decisions are made. Pairs of bit-alone codes give the upper weights,
# codes 15 the sum of the lower four, full-scale codes after inputs of both signs the
# sampling curve and the memory, and inputs slewing either way through the sample at zero
# and at 0.8 V the tracking lag and its change with level.
proc chain::frames {} {
    variable full_scale
    variable slope
    set unit [expr {$full_scale / 512.0}]
    set list {}
    foreach {sign code direction} {
        1 256 0 0 256 0 1 128 0 0 128 0 1 64 0 0 64 0 1 32 0 0 32 0 1 16 0 0 16 0
        1 15 0 0 15 0 1 487 0 0 487 0 0 487 0 1 487 0 1 487 0
        1 0 1 1 0 -1 1 433 1 1 433 -1
    } {
        set level [expr {($code + 0.5) * $unit}]
        lappend list [list [expr {$sign ? $level : -$level}] $code $sign \
            [expr {$direction * $slope}]]
    }
    return $list
}

# Deck body of the run, with the digital lines as piecewise-linear sources
# A frame is 7 clocks with the converter's acquisition and sampling edges: ph1e falls at
# 2, ph1 at 2.5, ph2 rises at 3 and rst falls at 3.5. The code is set at 4 and read at
# 4.9, bit 0 is turned over at 5 and read at 5.9, the DAC returns to zero and ph2 falls at
# 6, and ph1, ph1e and rst rise at 6.5. A slewing input passes its level at the middle of
# the ph1e edge, 2 tc + 50 ps, and moves for 3 ns either side.
proc chain::deck {frames} {
    set count [llength $frames]
    set text "sar_adc coupled-chain thresholds, sampling curve and memory\n\n"
    append text ".param rate=5e6\n.param tc={1/(24*rate)}\n.param t0={2*tc}\n"
    append text ".param edge=100p\n.param frames=$count\n"
    append text ".param tstop={t0 + 7*frames*tc}\n"
    append text ".csparam tc={tc}\n.csparam t0={t0}\n.csparam frames={frames}\n\n"
    append text ".include \$ROOT/cells/sar_core.spice\n.include \$ROOT/benches/sources.inc\n\n"

    # Inputs, each set at edge 4 of the frame before, slewing ones ramped through the sample
    set first [format %.6f [lindex $frames 0 0]]
    set positive "vinp_src vinp_s 0 pwl(0 {0.9 + $first/2}"
    set negative "vinn_src vinn_s 0 pwl(0 {0.9 - $first/2}"
    set before $first
    for {set f 1} {$f < $count} {incr f} {
        lassign [lindex $frames $f] level code sign rate
        set start [format %.6f [expr {$level - 3e-9 * $rate}]]
        set end [format %.6f [expr {$level + 3e-9 * $rate}]]
        set at "t0 + ([expr {7 * $f - 3}])*tc"
        set sample "t0 + ([expr {7 * $f + 2}])*tc + 50p"
        foreach {side sign_char} [list positive + negative -] {
            append $side "\n+ {$at} {0.9 $sign_char $before/2} {$at + 1n} {0.9 $sign_char $start/2}"
            if {$rate != 0} {
                append $side " {$sample - 3n} {0.9 $sign_char $start/2} {$sample + 3n} {0.9 $sign_char $end/2}"
            }
        }
        set before $end
    }
    append text "* Held inputs\n$positive)\n$negative)\n"
    append text "rinp vinp_s vinp 50\nrinn vinn_s vinn 50\n\n"

    # Phases, the same every frame
    append text "* Frame phases\n"
    append text "vph1 ph1 0 pulse({vdd} 0 {t0 + 2.5*tc} {edge} {edge} {4*tc - edge} {7*tc})\n"
    append text "vph1e ph1e 0 pulse({vdd} 0 {t0 + 2*tc} {edge} {edge} {4.5*tc - edge} {7*tc})\n"
    append text "vph2 ph2 0 pulse(0 {vdd} {t0 + 3*tc} {edge} {edge} {3*tc - edge} {7*tc})\n"
    append text "vrst rst 0 pulse({vdd} 0 {t0 + 3.5*tc} {edge} {edge} {3*tc - edge} {7*tc})\n"
    append text "vcmp_en cmp_en 0 0\n\n"

    # Comparator clock, held low from one falling clock edge with cmp_en low
    append text "* Clear the comparator clock flip-flop, whose operating point may hold either state,\n"
    append text "* and guess its low state for the operating point, as in the noise deck\n"
    append text "vclk clk 0 pwl(0 {vdd} {edge} 0)\n.nodeset v(xcore.clk_cmp)=0\n\n"

    # DAC lines, from the code of each frame
    append text "* DAC codes\n"
    foreach side {up dn} {
        for {set bit 8} {$bit >= 0} {incr bit -1} {
            set out "0 0"
            set last 0
            for {set f 0} {$f < $count} {incr f} {
                lassign [lindex $frames $f] level code sign
                set mine [expr {($side eq "up") == ($sign == 1)}]
                set first [expr {$mine && (($code >> $bit) & 1)}]
                set second [expr {$bit == 0 ? ($mine && !$first) : $first}]
                set start [expr {7 * $f}]
                foreach {edge value} [list [expr {$start + 4}] $first [expr {$start + 5}] $second \
                        [expr {$start + 6}] 0] {
                    set level_now [expr {$value ? "{vdd}" : "0"}]
                    append out " {t0 + $edge*tc} $last {t0 + $edge*tc + edge} $level_now"
                    set last $level_now
                }
            }
            append text "v$side$bit $side$bit 0 pwl($out)\n"
        }
    }
    append text "\nxcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en\n"
    append text "+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdd 0 sar_core\n\n"
    append text ".save v(xcore.cmpp) v(xcore.cmpn)\n.option klu\n.tran 20p {tstop} 0 100p\n\n"
    append text ".control\nrun\nlet node = v(xcore.cmpp) - v(xcore.cmpn)\n"
    append text "echo \"* frame read node_v\" > chain.txt\nlet frame = 0\nwhile frame lt frames\n"
    append text "  let t_read = t0 + (7*frame + 4.9)*tc\n  meas tran level find node at=\$&t_read\n"
    append text "  echo \"\$&frame 0 \$&level\" >> chain.txt\n"
    append text "  let t_read = t0 + (7*frame + 5.9)*tc\n  meas tran level find node at=\$&t_read\n"
    append text "  echo \"\$&frame 1 \$&level\" >> chain.txt\n  let frame = frame + 1\nend\n.endc\n\n.end\n"
    return $text
}

# Read the node levels of the run: a dict of frame,read -> volts
proc chain::levels {path count} {
    if {![file isfile $path]} {
        error "chain: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set levels {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 2]]} {
            error "chain: garbled line in $path: $line"
        }
        dict set levels [lindex $line 0],[lindex $line 1] [lindex $line 2]
    }
    for {set f 0} {$f < $count} {incr f} {
        foreach r {0 1} {
            if {![dict exists $levels $f,$r]} {
                error "chain: $path has no read $r of frame $f"
            }
        }
    }
    return $levels
}

# Solve the normal equations of a least-squares fit
proc chain::solve {rows rhs} {
    set n [llength [lindex $rows 0]]
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend a $line
    }

    # Eliminate with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $col]) > abs([lindex $a $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-18} {
            error "chain: the fit is singular in unknown $col"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} continue
            set factor [expr {[lindex $a $r $col] / [lindex $a $col $col]}]
            if {$factor == 0.0} continue
            for {set c $col} {$c <= $n} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $col $c]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $x
}

# Fit the chain to the reads
# Each read holds  v + s0 + s2 v^2 + s3 v^3 + m v_prev + (a0 + a2 v^2) v' - L + u d = 0,
# where v' is the input slope at the sample, L the DAC level of the read's code in input
# volts and d the node difference, so u is the inverse of the node gain at zero. Bits 0
# to 3 of each sign are taken as binary parts of their sum.
proc chain::fit {frames levels} {
    set unknowns {s0 s2 s3 m u up4 up5 up6 up7 up8 up_low dn4 dn5 dn6 dn7 dn8 dn_low a0 a2}
    set rows {}
    set rhs {}
    set previous 0.0
    set f 0
    foreach frame $frames {
        lassign $frame v code sign rate
        foreach r {0 1} {
            set read_code [expr {$r == 0 ? $code : ($code ^ 1)}]
            set d [dict get $levels $f,$r]
            set row [lrepeat [llength $unknowns] 0.0]
            lset row 0 1.0
            lset row 1 [expr {$v * $v}]
            lset row 2 [expr {$v * $v * $v}]
            lset row 3 $previous
            lset row 4 $d
            lset row 17 $rate
            lset row 18 [expr {$rate * $v * $v}]
            set side [expr {$sign ? "up" : "dn"}]
            set scale [expr {$sign ? -1.0 : 1.0}]
            for {set bit 4} {$bit <= 8} {incr bit} {
                if {($read_code >> $bit) & 1} {
                    lset row [lsearch $unknowns $side$bit] $scale
                }
            }
            set low [expr {($read_code & 15) / 15.0}]
            lset row [lsearch $unknowns ${side}_low] [expr {$scale * $low}]
            lappend rows $row
            lappend rhs [expr {-$v}]
        }
        set previous $v
        incr f
    }

    set x [solve $rows $rhs]
    set result {}
    foreach name $unknowns value $x {
        dict set result $name $value
    }

    # Worst residual of the fit, in volts at the input
    set worst 0.0
    foreach row $rows value $rhs {
        set sum 0.0
        foreach a $row b $x {
            set sum [expr {$sum + $a * $b}]
        }
        set worst [expr {max($worst, abs($sum - $value))}]
    }
    dict set result residual $worst
    return $result
}
