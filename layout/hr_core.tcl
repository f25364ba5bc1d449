# make layout runs this from build/layout with the kit's magicrc

drc off
snap internal

# geometry helpers, in um
proc u {x} {return [expr {round($x * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# cut with its two metals grown on every side
proc via {cut lower upper x1 y1 x2 y2 low high} {
    rect $cut $x1 $y1 $x2 $y2
    rect $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $upper [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]
}

proc via1 {x y {w 0.26} {h 0.26}} {
    via via1 metal1 metal2 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] 0.03 0.03
}

# via1 with the least metal the rules allow, metal1 long in y and metal2 long in x
proc tap_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y {w 0.28} {h 0.28}} {
    via via2 metal2 metal3 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] 0.045 0.025
}

proc via3 {x y} {
    via via3 metal3 metal4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.03 0.005
}

# via2 and via3 stacked, on a metal3 pad of the least area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}

# kit devices, each in a cell of its own; returns the diffusion's box
proc device {name type diffusion args} {
    load $name
    box values 0 0 0 0
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    sky130::${type}_draw $parameters
    box values -100000 -100000 100000 100000
    select area $diffusion
    set found [select bbox]
    select clear
    save $name
    return $found
}

proc ring {name kind x1 y1 x2 y2 args} {
    load $name
    box values 0 0 0 0
    if {$kind eq "n"} {
        set parameters {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set parameters {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $parameters $args]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    save $name
    load hr_core
    getcell $name child 0 0 parent [u [expr {($x1 + $x2)/2}]] [u [expr {($y1 + $y2)/2}]]
}

# lower left of the diffusion at x y
proc place {name found x y} {
    getcell $name child 0 0 parent [expr {[u $x] - [lindex $found 0]}] [expr {[u $y] - [lindex $found 1]}]
}

# devices
set gm_n [device gm_nfet_row sky130_fd_pr__nfet_01v8_lvt ndiff w 6 l 0.35 nf 70 guard 0 botc 0]
set gm_p [device gm_pfet_row sky130_fd_pr__pfet_01v8_lvt pdiff w 6 l 0.35 nf 70 guard 0 botc 0]
set end_n [device gm_nfet_end sky130_fd_pr__nfet_01v8_lvt ndiff w 6 l 0.35 nf 2 guard 0 botc 0]
set end_p [device gm_pfet_end sky130_fd_pr__pfet_01v8_lvt pdiff w 6 l 0.35 nf 2 guard 0 botc 0]

# switch bank: two rows of 3 um switch fingers, one on each side of the lo bus, with their gates towards it.
# A chain names its first baseband net, then its groups of gates left to right, one tap to each group:
#   i0pp   two gates of that switch around its quad input
#   i0     one gate of each of the quad's lines around its quad input, moving the chain to the other
#          baseband net (~i0 takes the second line first)
#   lo0    a dummy gate with source and drain on the chain's baseband net (lo0x2 two of them)
# The table is the upper row. The lower row swaps p and n in every net, so it puts the same line under
# every tap and each tap reaches its gates in both rows. Gates of one line sit side by side wherever the
# nets allow, and every line has six neighbours on other lines in each row, because a neighbour couples
# two lines by about 0.5 fF. Every quad's centroid lies within 0.6 um of the bank's centre.
set bank {
    {bbqp q45nn q90pp q90 q90pn q45np}
    {bbip lo6 lo0x2}
    {bbqn q135pn ~q135 q135pp lo2x2}
    {bbip ip45nn i0pp i0 i0pn ip45np}
    {bbip im45pp im45 im45pn lo4x2}
    {bbip im45nn i0nn i0nn ip45pp ip45 ip45pn im45np i0np i0np lo2}
    {bbqp q90nn q90nn q45pp q45 q45pn lo6x2 q90np q90np q135np}
    {bbqp lo4 q135nn lo0}
}

# quad gates: A on the pp and np switches, B on pn and nn
set lo {im45 {lo7 lo3} i0 {lo0 lo4} ip45 {lo1 lo5} q45 {lo1 lo5} q90 {lo2 lo6} q135 {lo3 lo7}}

# gate lines, region nets and taps (first and last gate) of a chain
proc expand {chain} {
    global lo
    set net [lindex $chain 0]
    set gates {}
    set regions [list $net]
    set taps {}
    foreach token [lrange $chain 1 end] {
        set first [llength $gates]
        set stem [string range $net 0 end-1]
        set polarity [string index $net end]
        if {[regexp {^(lo[0-7])(x2)?$} $token -> line double]} {
            set count [expr {$double eq "" ? 1 : 2}]
            for {set k 0} {$k < $count} {incr k} {
                lappend gates $line
                lappend regions $net
            }
            lappend taps [list $first [expr {$first + $count - 1}]]
        } elseif {[regexp {^(.+)([pn])([pn])$} $token -> quad input side]} {
            lassign [dict get $lo $quad] a b
            if {($input eq $side ? "p" : "n") ne $polarity} {error "$token cannot sit on $net"}
            set line [expr {$side eq "p" ? $a : $b}]
            lappend gates $line $line
            lappend regions s$quad$input $net
            lappend taps [list $first [expr {$first + 1}]]
        } else {
            set quad [string trimleft $token ~]
            lassign [dict get $lo $quad] a b
            set lines [expr {[string index $token 0] eq "~" ? [list $b $a] : [list $a $b]}]
            set input [expr {([lindex $lines 0] eq $a) == ($polarity eq "p") ? "p" : "n"}]
            set net $stem[expr {$polarity eq "p" ? "n" : "p"}]
            lappend gates {*}$lines
            lappend regions s$quad$input $net
            lappend taps [list $first $first] [list [expr {$first + 1}] [expr {$first + 1}]]
        }
    }
    return [list $gates $regions $taps]
}

# p and n swapped in every net, for the lower row
proc lower_row {table} {
    string map {pp np np pp pn nn nn pn bbip bbin bbin bbip bbqp bbqn bbqn bbqp} $table
}

# transconductor array, across
set array_left 19.425
set gm_pitch 0.64
set end_left [expr {$array_left + 70 * $gm_pitch + 0.29 + 0.35}]
set array_right [expr {$end_left + 2 * $gm_pitch + 0.29}]
set supply_right [expr {$array_right + 1.3}]
set vtrip_x [expr {$supply_right + 2.6}]
set gate_x [expr {$array_left + (70 * $gm_pitch + 0.29)/2}]
set right_edge [expr {$vtrip_x + 1.2}]

# chains, left to right, the bank's right end under the array's
set finger 0.54
set bank_width -0.27
foreach chain $bank {
    set bank_width [expr {$bank_width + [llength [lindex [expand $chain] 0]] * $finger + 0.29 + 0.27}]
}
set bank_left [expr {$right_edge - 1.025 - $bank_width}]
set rail_left [expr {$bank_left - 3.3}]
set x $bank_left
foreach chain $bank {
    set count [llength [lindex [expand $chain] 0]]
    # min_effl 0.25 spreads the fingers to 0.54 um, the least pitch at which every gate contact fits on one side
    if {![info exists upper($count)]} {
        set upper($count) [device switch_upper_$count sky130_fd_pr__nfet_01v8 ndiff w 3 l 0.15 nf $count \
            guard 0 topc 0 min_allc 0 min_effl 0.25]
        set lower($count) [device switch_lower_$count sky130_fd_pr__nfet_01v8 ndiff w 3 l 0.15 nf $count \
            guard 0 botc 0 min_allc 0 min_effl 0.25]
    }
    lappend chains [list $x $chain]
    set bank_right [expr {$x + $count * $finger + 0.29}]
    set x [expr {$bank_right + 0.27}]
}

# Each field holds one quad input track a net, the p tracks nearest the row and the n tracks beyond, so
# neighbouring tracks carry the same signal and only the middle two couple. Like I and Q quads sit side by
# side, in the same order in both halves. The lower field takes the order with p and n swapped.
set tracks {sim45p sq45p si0p sq90p sip45p sq135p sim45n sq45n si0n sq90n sip45n sq135n}
set input_first 1.0
set input_pitch 1.0
set field_depth [expr {$input_first + 11 * $input_pitch + 0.5}]

load hr_core

# vertical plan, bottom up: lower field, lower row, bus, upper row, upper field
set lower_bottom [expr {0.3 + $field_depth}]
set lower_top [expr {$lower_bottom + 3}]

# lo bus, lo0 on top, a shield between every two lines and at both edges
set line_width 0.14
set line_space 0.3
set lo_pitch [expr {0.14 + $line_width + 2 * $line_space}]
set bus_bottom [expr {$lower_top + 0.49}]
set bus_top [expr {$bus_bottom + 8 * $lo_pitch + 0.14}]
set upper_bottom [expr {$bus_top + 0.49}]
set upper_top [expr {$upper_bottom + 3}]
set upper_outer [expr {$upper_top + $field_depth}]
set rank 0
foreach net $tracks {
    set other [string range $net 0 end-1][expr {[string index $net end] eq "p" ? "n" : "p"}]
    set offset [expr {$input_first + $rank * $input_pitch}]
    dict set input_y upper $net [expr {$upper_top + $offset}]
    dict set input_y lower $other [expr {$lower_bottom - $offset}]
    incr rank
}

# baseband tracks over the rows, away from the bus
set basebands {bbip bbin bbqp bbqn}
set k 0
foreach net $basebands {
    dict set baseband_y upper $net [expr {$upper_top - 0.35 - 0.7 * $k}]
    dict set baseband_y lower $net [expr {$lower_bottom + 0.35 + 0.7 * $k}]
    incr k
}

set ring_left [expr {$bank_left - 0.425}]
set ring_right [expr {$bank_right + 0.425}]
for {set line 0} {$line < 8} {incr line} {
    set y [expr {$bus_top - 0.14 - $line_space - $line_width/2 - $line * $lo_pitch}]
    dict set lo_y lo$line $y
    rect metal2 [expr {$bank_left - 0.1}] [expr {$y - $line_width/2}] $right_edge [expr {$y + $line_width/2}]
    pin lo$line metal2 [expr {$right_edge - 0.4}] [expr {$y - $line_width/2}] $right_edge [expr {$y + $line_width/2}]
}
for {set shield 0} {$shield <= 8} {incr shield} {
    set y [expr {$bus_bottom + 0.07 + $shield * $lo_pitch}]
    rect metal2 [expr {$ring_left - 0.16}] [expr {$y - 0.07}] [expr {$ring_right + 0.16}] [expr {$y + 0.07}]
    tap_via $ring_left $y
    tap_via $ring_right $y
}

# rows and taps
foreach chain $chains {
    lassign $chain x0 table
    foreach row {upper lower} {
        if {$row eq "lower"} {set table [lower_row $table]}
        lassign [expand $table] gates regions taps
        set count [llength $gates]
        if {$row eq "upper"} {
            place switch_upper_$count $upper($count) $x0 $upper_bottom
            set pad [expr {$upper_bottom - 0.275}]
            set edge [expr {$upper_top - 0.1}]
        } else {
            place switch_lower_$count $lower($count) $x0 [expr {$lower_top - 3}]
            set pad [expr {$lower_top + 0.275}]
            set edge [expr {$lower_bottom + 0.1}]
        }

        # pairs of gates share one pad
        foreach tap $taps {
            lassign $tap first last
            if {$first != $last} {
                rect metal1 [expr {$x0 + 0.145 + ($first + 0.5) * $finger - 0.145}] [expr {$pad - 0.115}] \
                    [expr {$x0 + 0.145 + ($last + 0.5) * $finger + 0.145}] [expr {$pad + 0.115}]
            }
        }

        # quad inputs: a strip out to the own track; baseband: a via stack onto the own track over the row
        set k 0
        foreach region $regions {
            set x [expr {$x0 + 0.145 + $k * $finger}]
            if {[string match s* $region]} {
                dict lappend inputs $row $region $x
                set y [dict get $input_y $row $region]
                rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y)}] [expr {$x + 0.115}] [expr {max($edge, $y)}]
                via1 $x $y
            } else {
                set y [dict get $baseband_y $row $region]
                via1 $x $y
                via2 $x $y
            }
            incr k
        }
    }

    # taps from pad to pad across the whole bus, via at the own line
    lassign [expand [lindex $chain 1]] gates regions taps
    foreach tap $taps {
        lassign $tap first last
        set x [expr {$x0 + 0.145 + (($first + $last)/2.0 + 0.5) * $finger}]
        rect metal1 [expr {$x - 0.07}] [expr {$lower_top + 0.275}] [expr {$x + 0.07}] [expr {$upper_bottom - 0.275}]
        tap_via $x [dict get $lo_y [lindex $gates $first]]
    }
}
ring bank_ring n $ring_left [expr {$lower_bottom - 0.475}] $ring_right [expr {$upper_top + 0.475}] viagl 100 viagr 100
load hr_core

# rail
rect metal3 $rail_left [expr {$lower_bottom + 0.5}] [expr {$rail_left + 2}] $upper_top
foreach y [list [expr {$lower_bottom + 1.5}] [expr {$upper_bottom + 1.5}]] {
    via1 $ring_left $y
    rect metal2 [expr {$rail_left + 1}] [expr {$y - 0.16}] $ring_left [expr {$y + 0.16}]
    via2 [expr {$rail_left + 1}] $y
}
pin vss metal3 $rail_left [expr {$lower_bottom + 3}] [expr {$rail_left + 2}] [expr {$lower_bottom + 5}]

# baseband tracks and their feeds. The feeds cross the bus on metal4 at both ends of the bank, so both
# rows reach the baseband pins by alike paths and no line sees more baseband wiring than another.
set bb_feed [expr {$bank_right - 0.25}]
foreach net $basebands {
    set lower_y [dict get $baseband_y lower $net]
    set upper_y [dict get $baseband_y upper $net]
    rect metal3 [expr {$bank_left - 0.1}] [expr {$lower_y - 0.17}] [expr {$bank_right + 0.1}] [expr {$lower_y + 0.17}]
    rect metal3 [expr {$bank_left - 0.1}] [expr {$upper_y - 0.17}] $right_edge [expr {$upper_y + 0.17}]
    pin $net metal3 [expr {$right_edge - 0.4}] [expr {$upper_y - 0.17}] $right_edge [expr {$upper_y + 0.17}]
    foreach x [list $bb_feed [expr {$bank_left + $bank_right - $bb_feed}]] {
        rect metal4 [expr {$x - 0.25}] $lower_y [expr {$x + 0.25}] $upper_y
        foreach y [list $lower_y $upper_y] {via3 $x $y}
    }
    set bb_feed [expr {$bb_feed - 0.8}]
}

# quad input tracks and the links between the fields, left of the rail, the p links apart from the n links
# as the tracks are. The order balances the like quads' wiring: a link further left lengthens both of its
# net's tracks, and the one next to the rail couples to it.
set links {sq45n sq135n si0n sim45n sip45n sq90n si0p sq90p sq45p sim45p sq135p sip45p}
set link_pitch 1.2
set x [expr {$rail_left - 0.6 - ([llength $links] - 1) * $link_pitch}]
foreach net $links {
    set lower_y [dict get $input_y lower $net]
    set upper_y [dict get $input_y upper $net]
    rect metal3 [expr {$x - 0.15}] [expr {$lower_y - 0.15}] [expr {$x + 0.15}] [expr {$upper_y + 0.15}]
    foreach row {upper lower} {
        set y [dict get $input_y $row $net]
        set end [expr {[tcl::mathfunc::max {*}[dict get $inputs $row $net]] + 0.16}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] $end [expr {$y + 0.1}]
        via2 $x $y
    }
    pin $net metal3 [expr {$x - 0.15}] [dict get $lo_y lo4] [expr {$x + 0.15}] [dict get $lo_y lo3]
    set x [expr {$x + $link_pitch}]
}

# vss strip between the bank and the array, reached from the rail on metal4 across the upper field
set strip_bottom [expr {$upper_outer + 1.5}]
set strip_top [expr {$strip_bottom + 1}]
rect metal2 $rail_left $strip_bottom [expr {$supply_right + 2}] $strip_top
set x [expr {$rail_left + 1}]
rect metal4 [expr {$x - 0.2}] [expr {$upper_top - 1}] [expr {$x + 0.2}] [expr {$strip_bottom + 0.5}]
via3 $x [expr {$upper_top - 1}]
via23 $x [expr {$strip_bottom + 0.5}]

# transconductor rows: nfet gp, nfet gn, pfet gn, pfet gp
set cells {im45 i0 ip45 q45 q90 q135}
set sequence {
    i0 q90 im45 q135 q45 ip45 i0 q90 ip45 q135 q45 im45 i0 q45 q90 im45 q90
    ip45 q135 ip45 q90 i0 q135 i0 im45 i0 q90 q45 i0 q45 im45 q135 q90 ip45
}
# output track slots from the source rail up, like cells on mirrored slots
set slots {ip45 im45 i0 q90 q45 q135}
# the pfet rows sit 1.5 um further off for the n-well's edge
set base [expr {$strip_top + 1.6}]
set rows [list \
    [list n gp $base] \
    [list n gn [expr {$base + 8.2}]] \
    [list p gn [expr {$base + 17.9}]] \
    [list p gp [expr {$base + 26.1}]]]

# output risers left of the array, nearest first, every one from its pin to the top row
set risers {oi0p oq90p oi0n oq90n oim45p oq45p oim45n oq45n oip45p oq135p oip45n oq135n}
set riser_pitch 1.5
set riser_bottom [expr {$base - 1.6}]
set riser_top [expr {[lindex $rows 3 2] + 1.5 + 0.8 * 5 + 0.3}]
set k 0
foreach net $risers {
    dict set riser_x $net [expr {$array_left - 1.4 - $k * $riser_pitch}]
    incr k
}

set row 0
foreach spec $rows {
    lassign $spec kind gate bottom
    set top [expr {$bottom + 6}]
    if {$kind eq "n"} {
        place gm_nfet_row $gm_n $array_left $bottom
        place gm_nfet_end $end_n $end_left $bottom
        set contact 0.275
        set ring_top [expr {$top + 0.785}]
    } else {
        place gm_pfet_row $gm_p $array_left $bottom
        place gm_pfet_end $end_p $end_left $bottom
        set contact 0.32
        set ring_top [expr {$top + 0.835}]
    }
    ring gm_ring_$row $kind [expr {$array_left - 0.425}] [expr {$bottom - 0.475}] \
        [expr {$array_right + 0.425}] $ring_top viagb 100
    load hr_core
    set units [expr {$gate eq "gp" ? $sequence : [lreverse $sequence]}]
    set side [expr {$gate eq "gp" ? "p" : "n"}]

    # sources: down to the ring and onto the source rail, fed from the right
    set sources {}
    for {set j 0} {$j <= 70} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == 70} {lappend sources [expr {$array_left + 0.145 + $j * $gm_pitch}]}
    }
    lappend sources [expr {$end_left + 0.145 + $gm_pitch}] [expr {$end_left + 0.145 + 2 * $gm_pitch}]
    foreach x $sources {
        rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.4}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        via1 $x [expr {$bottom + 0.65}] 0.26 0.8
    }
    rect metal2 [expr {$array_left - 0.1}] [expr {$bottom + 0.15}] [expr {$supply_right + 2}] [expr {$bottom + 1.15}]
    via2 [expr {$supply_right + 1}] [expr {$bottom + 0.65}] 1.8 0.9

    # drains: a via stack onto the cell's track
    for {set unit 0} {$unit < 34} {incr unit} {
        set x [expr {$array_left + 0.145 + (2 * $unit + 2) * $gm_pitch}]
        set y [expr {$bottom + 1.5 + 0.8 * [lsearch $slots [lindex $units $unit]]}]
        via1 $x $y
        via2 $x $y
    }
    set track_end [expr {$array_left + 0.145 + 68 * $gm_pitch + 0.2}]
    foreach cell $cells {
        set y [expr {$bottom + 1.5 + 0.8 * [lsearch $slots $cell]}]
        set x [dict get $riser_x o$cell$side]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] $track_end [expr {$y + 0.15}]
        via2 $x $y
    }

    # gates: pads up to a metal2 strap
    set first [expr {$array_left + 0.425 + $gm_pitch}]
    set last [expr {$array_left + 0.425 + 68 * $gm_pitch}]
    for {set k 1} {$k <= 68} {incr k} {
        set x [expr {$array_left + 0.425 + $k * $gm_pitch}]
        via1 $x [expr {$top + $contact + 0.035}]
    }
    rect metal2 [expr {$first - 0.3}] [expr {$top + 0.15}] [expr {$last + 0.3}] [expr {$top + 1.1}]
    dict lappend gate_y $gate [expr {$top + 0.625}]

    # dummy gates tied to the ring
    foreach x [list [expr {$array_left + 0.425}] [expr {$array_left + 0.425 + 69 * $gm_pitch}] [expr {$end_left + 0.425 + $gm_pitch}]] {
        rect locali [expr {$x - 0.085}] [expr {$top + $contact - 0.085}] [expr {$x + 0.085}] $ring_top
        rect metal1 [expr {$x - 0.155}] [expr {$top + $contact - 0.115}] [expr {$x + 0.155}] [expr {$top + $contact + 0.245}]
    }

    # replica: gate and drain on vtrip
    set drain [expr {$end_left + 0.145}]
    set replica [expr {$end_left + 0.425}]
    via1 $drain [expr {$top - 0.5}]
    via1 $replica [expr {$top + $contact + 0.035}]
    rect metal2 [expr {$drain - 0.16}] [expr {$top - 0.66}] [expr {$replica + 0.16}] [expr {$top + $contact + 0.195}]
    rect metal2 [expr {$drain - 0.16}] [expr {$top - 0.66}] [expr {$vtrip_x + 0.6}] [expr {$top - 0.34}]
    via2 [expr {$vtrip_x + 0.4}] [expr {$top - 0.5}]
    incr row
}

# one n-well over both pfet rows
rect nwell [expr {$array_left - 1}] [lindex $rows 2 2] [expr {$array_right + 1}] [expr {[lindex $rows 3 2] + 6}]

# supplies right of the rows
set x $supply_right
rect metal3 $x $strip_bottom [expr {$x + 2}] [expr {[lindex $rows 1 2] + 7}]
via2 [expr {$x + 1}] [expr {$strip_bottom + 0.5}] 1.8
rect metal3 $x [expr {[lindex $rows 2 2] - 1}] [expr {$x + 2}] [expr {[lindex $rows 3 2] + 7.5}]
pin vddgm metal3 $x [expr {[lindex $rows 3 2] + 5}] [expr {$x + 2}] [expr {[lindex $rows 3 2] + 7}]

# outputs: risers
dict for {net x} $riser_x {
    rect metal2 [expr {$x - 0.15}] $riser_bottom [expr {$x + 0.15}] $riser_top
    pin $net metal2 [expr {$x - 0.15}] $riser_bottom [expr {$x + 0.15}] [expr {$riser_bottom + 0.5}]
}

# gate risers at the middle of the rows
set top_edge [expr {[lindex $rows 3 2] + 8.6}]
foreach {gate x} [list gp [expr {$gate_x - 1.2}] gn [expr {$gate_x + 0.2}]] {
    rect metal4 $x [expr {[lindex $rows 0 2] + 6.16}] [expr {$x + 1}] $top_edge
    foreach y [dict get $gate_y $gate] {via23 [expr {$x + 0.5}] $y}
    pin $gate metal4 $x [expr {$top_edge - 1}] [expr {$x + 1}] $top_edge
}

# trip-point riser
rect metal3 $vtrip_x [expr {[lindex $rows 0 2] + 5}] [expr {$vtrip_x + 0.8}] $top_edge
pin vtrip metal3 $vtrip_x [expr {$top_edge - 1}] [expr {$vtrip_x + 0.8}] $top_edge

save hr_core
gds write hr_core
quit -noprompt
