# DAC driver generator

# Type out the "Drive bit N" blocks of cdac_half.spice from the size table below and keep
# every other line of the file as it is. Run: tclsh cells/cdac_half_drivers.tcl
# cells/cdac_half.spice cells/cdac_half.spice
set src [lindex $argv 0]
set dst [lindex $argv 1]

proc fet {name d g s b type w reason} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set a [format %.4g [expr {$w*0.29}]]
    set p [format %.4g [expr {2*($w+0.29)}]]
    return "$name $d $g $s $b $model w=$w l=0.15 nf=1 ad=$a as=$a pd=$p ps=$p \$ $reason"
}

# widths per bit: hub nmos, hub pmos, vcm_gp inverter n p, refp nand n p,
# refn nand n p, refn inverter n p
set size {
    8 {1 4 4 8 4 4 1 0.84 1.5 3}
    7 {0.5 2 2 4 2 2 0.5 0.42 0.75 1.5}
    6 {0.42 1 1 2 1 1 0.42 0.42 0.42 0.84}
    5 {0.42 0.84 0.5 1 0.5 0.84 0.42 0.42 0.42 0.84}
    4 {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.42 0.42 0.84}
    3 {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.42 0.42 0.84}
    2 {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.42 0.42 0.84}
    1 {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.42 0.42 0.84}
    0 {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.42 0.42 0.84}
}
set why {
    8 {{one of three pulls the vcm gates open}
       {three in series from refp_g onto 55 fF of vcm nmos gate and inverter}
       {sinks 140 fF of lvt pmos gate}
       {lifts 140 fF of lvt pmos gate before a reference closes}
       {two in series pull 35 fF of refp gate down}
       {lifts the refp gate and, through the hub, the vcm nmos gate}
       {two in series, loads only the refn inverter}
       {minimum, loads only the refn inverter}
       {holds 20 fF of refn gate and the hub inputs}
       {lifts 20 fF of refn gate and the hub inputs}
       {as wide as the hub pmos, holds vcm_gn until refn_g is low}}
    7 {{half of bit 8} {half of bit 8} {half of bit 8} {half of bit 8} {half of bit 8}
       {half of bit 8} {half of bit 8} {minimum} {half of bit 8} {half of bit 8} {half of bit 8}}
    6 {{minimum} {quarter of bit 8} {quarter of bit 8} {quarter of bit 8} {quarter of bit 8}
       {quarter of bit 8} {minimum} {minimum} {minimum} {twice the nmos} {quarter of bit 8}}
    5 {{minimum} {0.84 um floor, three in series} {eighth of bit 8} {eighth of bit 8} {eighth of bit 8}
       {0.84 um floor, also feeds the hub} {minimum} {minimum} {minimum} {twice the nmos}
       {as wide as the hub pmos}}
}
set why_floor {{minimum} {0.84 um floor, three in series} {minimum} {twice the nmos} {minimum}
    {0.84 um floor, also feeds the hub} {minimum} {minimum} {minimum} {twice the nmos}
    {as wide as the hub pmos}}

set in [open $src]
set lines [split [read $in] \n]
close $in
set out {}
set skip 0
foreach line $lines {
    if {[regexp {^\* Drive bit (\d)} $line -> bit]} {
        set size_list [dict get $size $bit]
        if {[dict exists $why $bit]} {
            set r [dict get $why $bit]
        } else {
            set r $why_floor
        }
        lassign $size_list hn hp gn gp pn pp bn bp rn rp
        set b $bit
        lappend out "* Drive bit $b"
        lappend out [fet xhub_up$b vcm_gn$b up$b vss vss n $hn [lindex $r 0]]
        lappend out [fet xhub_dn$b vcm_gn$b dn$b vss vss n $hn [lindex $r 0]]
        lappend out [fet xhub_refn$b vcm_gn$b refn_g$b vss vss n $hp [lindex $r 10]]
        lappend out [fet xhub_pup$b hub_a$b up$b refp_g$b vdd p $hp [lindex $r 1]]
        lappend out [fet xhub_pdn$b hub_b$b dn$b hub_a$b vdd p $hp [lindex $r 1]]
        lappend out [fet xhub_prefn$b vcm_gn$b refn_g$b hub_b$b vdd p $hp [lindex $r 1]]
        lappend out [fet xvcm_inv_n$b vcm_gp$b vcm_gn$b vss vss n $gn [lindex $r 2]]
        lappend out [fet xvcm_inv_p$b vcm_gp$b vcm_gn$b vdd vdd p $gp [lindex $r 3]]
        lappend out [fet xrefp_nand_gate$b refp_s$b vcm_gp$b vss vss n $pn [lindex $r 4]]
        lappend out [fet xrefp_nand_up$b refp_g$b up$b refp_s$b vss n $pn [lindex $r 4]]
        lappend out [fet xrefp_nand_pup$b refp_g$b up$b vdd vdd p $pp [lindex $r 5]]
        lappend out [fet xrefp_nand_pgate$b refp_g$b vcm_gp$b vdd vdd p $pp [lindex $r 5]]
        lappend out [fet xrefn_nand_gate$b refn_s$b vcm_gp$b vss vss n $bn [lindex $r 6]]
        lappend out [fet xrefn_nand_dn$b refn_gb$b dn$b refn_s$b vss n $bn [lindex $r 6]]
        lappend out [fet xrefn_nand_pdn$b refn_gb$b dn$b vdd vdd p $bp [lindex $r 7]]
        lappend out [fet xrefn_nand_pgate$b refn_gb$b vcm_gp$b vdd vdd p $bp [lindex $r 7]]
        lappend out [fet xrefn_inv_n$b refn_g$b refn_gb$b vss vss n $rn [lindex $r 8]]
        lappend out [fet xrefn_inv_p$b refn_g$b refn_gb$b vdd vdd p $rp [lindex $r 9]]
        set skip 1
        continue
    }
    if {$skip} {
        if {$line eq ""} { set skip 0 ; lappend out $line }
        continue
    }
    lappend out $line
}
set f [open $dst w]
puts -nonewline $f [join $out \n]
close $f
puts "wrote $dst"
