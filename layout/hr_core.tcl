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

proc via2 {x y {w 0.28} {h 0.28}} {
    via via2 metal2 metal3 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] 0.045 0.025
}

proc via3 {x y} {
    via via3 metal3 metal4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.03 0.005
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

# switch bank: chains of 3 um switch fingers, left to right. A chain names its end net, then its units and
# dummy gates in order. A unit is a quad (~ for the mirrored unit), a dummy gate is the lo line it hangs on,
# with source and drain on the chain's end net. The units run through the four lo line pairs as
# 0 1 2 3 3 2 1 0, so every line's taps are spread along the bank alike.
set bank {
    {bbip i0 ip45 lo2 lo6}
    {bbin lo2 lo6 im45 ~im45}
    {bbqn q90 ~q45}
    {bbip lo4 lo0 lo4 lo0 ~i0 ~ip45}
    {bbqn q90 q135 ~q135 ~q90 ~q45}
    {bbin lo0 lo4 lo0 lo4 ~i0}
    {bbqn q45 lo6 lo2 lo6 lo2}
    {bbin ~im45}
    {bbqp ~q135 ~q90 q45}
    {bbin ~i0 i0 ~ip45}
    {bbqp ~q90 q135 q135 q90}
    {bbip ~ip45 i0 ~i0 ip45}
    {bbqp q90}
    {bbip ~im45 im45}
    {bbqp lo2 lo6 lo2 lo6 ~q45 lo4 lo0}
    {bbqn lo4 lo0}
}

# quad gates: A on the pp and np switches, B on pn and nn
set lo {im45 {lo7 lo3} i0 {lo0 lo4} ip45 {lo1 lo5} q45 {lo1 lo5} q90 {lo2 lo6} q135 {lo3 lo7}}

# gate and region nets of a chain; a gate is A where its quad input and baseband region have one polarity
proc expand {chain} {
    global lo
    set end [lindex $chain 0]
    set stem [string range $end 0 end-1]
    set polarity [string index $end end]
    set other [expr {$polarity eq "p" ? "n" : "p"}]
    set gates {}
    set regions [list $end]
    foreach token [lrange $chain 1 end] {
        if {[string match lo* $token]} {
            lappend gates $token
            lappend regions $end
            continue
        }
        set quad [string trimleft $token ~]
        lassign [dict get $lo $quad] a b
        lassign [expr {[string index $token 0] eq "~" ? {n p} : {p n}}] first second
        foreach {side bb region} [list $first $polarity s$quad$first $first $other $stem$other \
                $second $other s$quad$second $second $polarity $end] {
            lappend gates [expr {$side eq $bb ? $a : $b}]
            lappend regions $region
        }
    }
    return [list $gates $regions]
}

# A longer min_effl spreads the switch fingers to 0.68 um, so that every gate takes its contact on the bus side
# and every tap runs between two grounded shields. Region k of a chain is centred 0.145 + k * 0.68 um from its
# diffusion edge, and gate k half a pitch further.
set finger 0.68
set bank_left 3.625
set x $bank_left
foreach chain $bank {
    lassign [expand $chain] gates regions
    set count [llength $gates]
    if {![info exists switch($count)]} {
        set switch($count) [device switch_$count sky130_fd_pr__nfet_01v8 ndiff w 3 l 0.15 nf $count \
            guard 0 topc 0 min_allc 0 min_effl 0.39]
    }
    lappend chains [list $x $gates $regions]
    set bank_right [expr {$x + $count * $finger + 0.29}]
    set x [expr {$bank_right + 0.55}]
}

load hr_core

set rail_left 0.3
set rail_right [expr {$bank_right + 1.3}]
set right_edge [expr {$rail_right + 2.9}]

# lo bus, top line first
set lo_pitch 1.2
set bus_bottom 0.6
set bus_top [expr {$bus_bottom + 9.9}]
set bus_left 2.6
for {set line 0} {$line < 8} {incr line} {
    set y [expr {$bus_top - 0.3 - 0.2 - 0.25 - $line * $lo_pitch}]
    dict set lo_y lo$line $y
    rect metal2 $bus_left [expr {$y - 0.25}] $right_edge [expr {$y + 0.25}]
    pin lo$line metal2 [expr {$right_edge - 0.4}] [expr {$y - 0.25}] $right_edge [expr {$y + 0.25}]
}
for {set shield 0} {$shield <= 8} {incr shield} {
    set y [expr {$bus_top - $shield * $lo_pitch}]
    lappend shields [list [expr {$y - 0.3}] $y]
}

# switch bank
set bank_bottom [expr {$bus_top + 1.8}]
set bank_top [expr {$bank_bottom + 3}]

# baseband and quad input tracks over the bank, bottom up
set field_bottom [expr {$bank_top + 1.1}]
set tracks {
    vss 0.4 bbip 0.8 bbin 0.8 vss 0.4 bbqp 0.8 bbqn 0.8 vss 0.4
    sim45p 0.5 sim45n 0.5 vss 0.4 si0p 0.5 si0n 0.5 vss 0.4 sip45p 0.5 sip45n 0.5 vss 0.4
    sq45p 0.5 sq45n 0.5 vss 0.4 sq90p 0.5 sq90n 0.5 vss 0.4 sq135p 0.5 sq135n 0.5 vss 1.0
}
set y $field_bottom
foreach {net width} $tracks {
    if {$net eq "vss"} {
        lappend shields [list $y [expr {$y + $width}]]
    } else {
        dict set track_y $net [expr {$y + $width/2}]
        dict set track_w $net $width
    }
    set y [expr {$y + $width + 0.25}]
}
set field_top [expr {$y - 0.25}]

foreach chain $chains {
    lassign $chain x0 gates regions
    set count [llength $gates]
    place switch_$count $switch($count) $x0 $bank_bottom

    # taps: stubs across the whole bus, via at the own line
    set k 0
    foreach gate $gates {
        set x [expr {$x0 + 0.145 + ($k + 0.5) * $finger}]
        rect metal1 [expr {$x - 0.13}] $bus_bottom [expr {$x + 0.13}] [expr {$bank_bottom - 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {[dict get $lo_y $gate] - 0.13}] [expr {$x + 0.13}] [expr {[dict get $lo_y $gate] + 0.13}]
        incr k
    }
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $finger}]
        rect metal1 [expr {$x - 0.07}] 0.4 [expr {$x + 0.07}] [expr {$bank_bottom - 0.53}]
    }

    # strips across the whole field, via at the own track
    set k 0
    foreach region $regions {
        set x [expr {$x0 + 0.145 + $k * $finger}]
        rect metal1 [expr {$x - 0.115}] [expr {$bank_top - 0.1}] [expr {$x + 0.115}] $field_top
        via1 $x [dict get $track_y $region]
        incr k
    }
}
ring bank_ring n [expr {$bank_left - 0.425}] [expr {$bank_bottom - 0.785}] \
    [expr {$bank_right + 0.425}] [expr {$bank_top + 0.475}] viagl 100 viagr 100
load hr_core

# bank rails and shields
rect metal3 $rail_left 0 [expr {$rail_left + 2}] $field_top
rect metal3 $rail_right 0 [expr {$rail_right + 2}] $field_top
rect metal1 $rail_left 0 [expr {$rail_right + 2}] 0.4
foreach rail [list $rail_left $rail_right] {
    via1 [expr {$rail + 1}] 0.2 1.8
    via2 [expr {$rail + 1}] 0.2 1.8
}
foreach shield $shields {
    lassign $shield y1 y2
    rect metal2 $rail_left $y1 [expr {$rail_right + 2}] $y2
    via2 [expr {$rail_left + 1}] [expr {($y1 + $y2)/2}] 1.8
    via2 [expr {$rail_right + 1}] [expr {($y1 + $y2)/2}] 1.8
}
set ring_y [expr {($bank_bottom + $bank_top)/2}]
foreach {x rail} [list [expr {$bank_left - 0.425}] $rail_left [expr {$bank_right + 0.425}] $rail_right] {
    via1 $x $ring_y
    rect metal2 [expr {min($x, $rail + 1)}] [expr {$ring_y - 0.16}] [expr {max($x, $rail + 1)}] [expr {$ring_y + 0.16}]
    via2 [expr {$rail + 1}] $ring_y
}
pin vss metal3 $rail_left 1 [expr {$rail_left + 2}] 3

# track ends: quad inputs leave on the left edge, baseband on the right
dict for {net y} $track_y {
    set half [expr {[dict get $track_w $net]/2}]
    if {[string match s* $net]} {
        rect metal2 0 [expr {$y - $half}] [expr {$bank_right + 0.1}] [expr {$y + $half}]
        pin $net metal2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}]
    } else {
        rect metal2 $bus_left [expr {$y - $half}] $right_edge [expr {$y + $half}]
        pin $net metal2 [expr {$right_edge - 0.4}] [expr {$y - $half}] $right_edge [expr {$y + $half}]
    }
}

# transconductor rows: nfet gp, nfet gn, pfet gn, pfet gp
set cells {im45 i0 ip45 q45 q90 q135}
set sequence {
    i0 q90 im45 q135 q45 ip45 i0 q90 ip45 q135 q45 im45 i0 q45 q90 im45 q90
    ip45 q135 ip45 q90 i0 q135 i0 im45 i0 q90 q45 i0 q45 im45 q135 q90 ip45
}
# the pfet rows sit 1.5 um further off for the n-well's edge
set base [expr {$field_top + 1.6}]
set rows [list \
    [list n gp $base] \
    [list n gn [expr {$base + 8.2}]] \
    [list p gn [expr {$base + 17.9}]] \
    [list p gp [expr {$base + 26.1}]]]
set array_left 19.425
set gm_pitch 0.64
set end_left [expr {$array_left + 70 * $gm_pitch + 0.29 + 0.35}]
set array_right [expr {$end_left + 2 * $gm_pitch + 0.29}]
set supply_left 16.0
set supply_right [expr {$array_right + 1.3}]
set vtrip_x [expr {$supply_right + 2.6}]
set gate_x [expr {$array_left + (70 * $gm_pitch + 0.29)/2}]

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

    # sources: down to the ring and onto the source track
    set sources {}
    for {set j 0} {$j <= 70} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == 70} {lappend sources [expr {$array_left + 0.145 + $j * $gm_pitch}]}
    }
    lappend sources [expr {$end_left + 0.145 + $gm_pitch}] [expr {$end_left + 0.145 + 2 * $gm_pitch}]
    foreach x $sources {
        rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.4}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        via1 $x [expr {$bottom + 0.65}] 0.26 0.8
    }
    rect metal2 $supply_left [expr {$bottom + 0.15}] [expr {$supply_right + 2}] [expr {$bottom + 1.15}]
    foreach x [list [expr {$supply_left + 1}] [expr {$supply_right + 1}]] {
        via2 $x [expr {$bottom + 0.65}] 1.8 0.9
    }

    # drains onto the cell tracks
    for {set unit 0} {$unit < 34} {incr unit} {
        set x [expr {$array_left + 0.145 + (2 * $unit + 2) * $gm_pitch}]
        set index [lsearch $cells [lindex $units $unit]]
        via1 $x [expr {$bottom + 1.6 + 0.78 * $index}]
    }
    set track_end [expr {$array_left + 0.145 + 68 * $gm_pitch + 0.3}]
    foreach cell $cells {
        set y [expr {$bottom + 1.6 + 0.78 * [lsearch $cells $cell]}]
        rect metal2 $rail_left [expr {$y - 0.2}] $track_end [expr {$y + 0.2}]
        dict lappend output_y o$cell$side $y
    }

    # gates: pads up to a metal2 and metal3 strap
    set first [expr {$array_left + 0.425 + $gm_pitch}]
    set last [expr {$array_left + 0.425 + 68 * $gm_pitch}]
    for {set k 1} {$k <= 68} {incr k} {
        set x [expr {$array_left + 0.425 + $k * $gm_pitch}]
        via1 $x [expr {$top + $contact + 0.035}]
    }
    rect metal2 [expr {$first - 0.3}] [expr {$top + 0.15}] [expr {$last + 0.3}] [expr {$top + 1.1}]
    rect metal3 [expr {$first - 0.3}] [expr {$top + 0.15}] [expr {$last + 0.3}] [expr {$top + 1.1}]
    rect via2 $first [expr {$top + 0.63}] $last [expr {$top + 0.91}]
    dict lappend gate_y $gate [expr {$top + 0.63}]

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

# supplies beside the rows
set vss_bottom [expr {[lindex $shields end 1] - 0.7}]
foreach x [list $supply_left $supply_right] {
    rect metal3 $x $vss_bottom [expr {$x + 2}] [expr {[lindex $rows 1 2] + 7}]
    via2 [expr {$x + 1}] [expr {$vss_bottom + 0.2}] 1.8
    rect metal3 $x [expr {[lindex $rows 2 2] - 1}] [expr {$x + 2}] [expr {[lindex $rows 3 2] + 7.5}]
}
pin vddgm metal3 $supply_left [expr {[lindex $rows 3 2] + 5}] [expr {$supply_left + 2}] [expr {[lindex $rows 3 2] + 7}]

# outputs: one riser each, pairs between shields
set top_edge [expr {[lindex $rows 3 2] + 8.6}]
set riser_bottom [expr {[lindex $rows 0 2] - 0.6}]
set riser_top [expr {[lindex $rows 3 2] + 7}]
set x $rail_left
foreach cell $cells {
    rect metal3 $x $vss_bottom [expr {$x + 0.4}] $riser_top
    via2 [expr {$x + 0.2}] [expr {$vss_bottom + 0.2}]
    set x [expr {$x + 0.75}]
    foreach side {p n} {
        rect metal3 $x $riser_bottom [expr {$x + 0.5}] $riser_top
        foreach y [dict get $output_y o$cell$side] {via2 [expr {$x + 0.25}] $y}
        pin o$cell$side metal3 $x [expr {$riser_top - 1}] [expr {$x + 0.5}] $riser_top
        set x [expr {$x + 0.85}]
    }
}
rect metal3 $x $vss_bottom [expr {$x + 0.4}] $riser_top
via2 [expr {$x + 0.2}] [expr {$vss_bottom + 0.2}]

# gate risers at the middle of the rows
foreach {gate x} [list gp [expr {$gate_x - 1.2}] gn [expr {$gate_x + 0.2}]] {
    rect metal4 $x [expr {[lindex $rows 0 2] + 6.16}] [expr {$x + 1}] $top_edge
    foreach y [dict get $gate_y $gate] {via3 [expr {$x + 0.5}] $y}
    pin $gate metal4 $x [expr {$top_edge - 1}] [expr {$x + 1}] $top_edge
}

# trip-point riser
rect metal3 $vtrip_x [expr {[lindex $rows 0 2] + 5}] [expr {$vtrip_x + 0.8}] $top_edge
pin vtrip metal3 $vtrip_x [expr {$top_edge - 1}] [expr {$vtrip_x + 0.8}] $top_edge

save hr_core
gds write hr_core
quit -noprompt
