# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.gds

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# wire widths and pitches (um)
set drop 0.46
set slot 0.8
set track_width 0.5
set track_pitch 0.9
set gap 0.8

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# stacked vias from metal low to metal high, centred on x y
proc via {x y low high} {
    set cut {1 {via1 0.26 0.5 0.5} 2 {via2 0.28 0.5 0.5} 3 {via3 0.32 0.6 0.6} 4 {via4 1.18 1.6 1.8}}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $cut $level] layer size below above
        set upper [expr {$level + 1}]
        foreach {metal pad} [list metal$level $below metal$upper $above] {
            set half [expr {$pad / 2.0}]
            rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# schematic devices: name -> {drain gate source bulk model w l nf}
set devices [dict create]
set netlist [open [file join $root ip cdccc.spice]]
foreach line [split [read $netlist] "\n"] {
    if {![regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+fet_01v8\S*)\s+(.*)$} $line -> name d g s b model params]} continue
    set nf 1
    foreach {key value} [regsub -all {=} [lindex [split $params "\$"] 0] " "] {set $key $value}
    dict set devices $name [list $d $g $s $b $model $w $l $nf]
}
close $netlist

# net names of the core's ports
set rename {xp nb y na}
proc port {net} {
    global rename
    if {[dict exists $rename $net]} {return [dict get $rename $net]}
    return $net
}

# drops of each device terminal to its bus: net -> list of x
set p_drops [dict create]
set n_drops [dict create]

# A device is generated with its gate contacts on the side of its bus, its
# drains and sources strapped on metal 2 and each terminal dropped on metal 3
# at its own slot. The generator's w is the width of one finger.
proc device {name x base side} {
    global devices drop slot p_drops n_drops
    lassign [dict get $devices $name] d g s b model w l nf
    set finger [expr {$w / $nf}]
    if {abs($finger * $nf - $w) > 0.001} {error "$name: w=$w does not split into $nf fingers"}
    if {$side eq "p"} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
    box [format %.3fum $x] [format %.3fum $base] [format %.3fum $x] [format %.3fum $base]
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $l nf $nf guard 0 {*}$contacts
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set x0 [expr {$x0 * 0.005}]
    set x1 [expr {$x1 * 0.005}]
    set y0 [expr {$y0 * 0.005}]
    set y1 [expr {$y1 * 0.005}]
    set centre [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$l + 0.29}]

    # gate strap and its via, facing the bus
    if {$side eq "p"} {
        set gate [expr {$y0 + 0.18}]
        set bottom [expr {$y0 + 0.5}]
        set gate_via [expr {$gate - 0.3}]
        rect metal1 [expr {$centre - 0.25}] [expr {$gate - 0.55}] [expr {$centre + 0.25}] [expr {$gate + 0.115}]
        set straps [list [expr {$bottom + 0.45}] [expr {$bottom + 1.35}]]
    } else {
        set gate [expr {$y1 - 0.165}]
        set top [expr {$y1 - 0.44}]
        set gate_via [expr {$gate + 0.3}]
        rect metal1 [expr {$centre - 0.25}] [expr {$gate - 0.115}] [expr {$centre + 0.25}] [expr {$gate + 0.55}]
        set straps [list [expr {$top - 0.45}] [expr {$top - 1.35}]]
    }
    set first [expr {$centre - ($nf - 1) * $pitch / 2.0 - ($l - 0.04) / 2.0}]
    set last [expr {$centre + ($nf - 1) * $pitch / 2.0 + ($l - 0.04) / 2.0}]
    rect metal1 $first [expr {$gate - 0.115}] $last [expr {$gate + 0.115}]
    via $centre $gate_via 1 3
    set terminals [list $g $centre $gate_via]

    # drains on even columns, sources on odd ones
    # A strap that misses a short finger's contacts is joined to its column
    # on metal 1.
    if {$side eq "p"} {
        set diff0 [expr {$y0 + 0.5}]
        set diff1 [expr {$y1 - 0.31}]
    } else {
        set diff0 [expr {$y0 + 0.13}]
        set diff1 [expr {$y1 - 0.44}]
    }
    set diff_mid [expr {($diff0 + $diff1) / 2.0}]
    if {$nf == 1} {
        set middle [expr {$side eq "p" ? ($y0 + 0.5 + ($y1 - 0.31)) / 2.0 : ($y0 + 0.13 + ($y1 - 0.44)) / 2.0}]
        set straps [list $middle $middle]
    }
    foreach net [list $d $s] parity {0 1} level $straps place [list [expr {$centre - $slot}] [expr {$centre + $slot}]] {
        set columns {}
        for {set column $parity} {$column <= $nf} {incr column 2} {
            set column_x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            lappend columns $column_x
            via $column_x $level 1 2
            if {$level < $diff0 + 0.25 || $level > $diff1 - 0.25} {
                rect metal1 [expr {$column_x - 0.13}] [expr {min($level, $diff_mid)}] [expr {$column_x + 0.13}] [expr {max($level, $diff_mid)}]
            }
        }
        set left [expr {min($place, [tcl::mathfunc::min {*}$columns])}]
        set right [expr {max($place, [tcl::mathfunc::max {*}$columns])}]
        wire metal2 $left $level $right $level 0.5
        via $place $level 2 3
        lappend terminals $net $place $level
    }

    foreach {net place level} $terminals {
        if {$side eq "p"} {dict lappend p_drops $net [list $place $level]} else {dict lappend n_drops $net [list $place $level]}
    }
    return [list $x0 $y0 $x1 $y1 $centre [lindex $straps 1]]
}

# rows, left to right, each mirror group with its input in the middle
set p_row {
    xpd_p xps_p
    xzn_p1 xzn2_p1 xm3i_p xmr3_p xpcn_p0
    xzp1_p0 xmr4i_p xzu_p0
    xc3i_p xcr3_p xcr4i_p
    xcbpb xcbpt xrc xrm xrq
    xzp1_pc xzn_pc xzn2_pc xpcn_pc xnc_pc xncmp_pc xzu_pc xzl_pc xzp2_pc
    xc3i_n xcr3_n xcr4i_n
    xzp1_p1 xm3i_n xmr3_n xzu_p1
    xzn_p0 xzn2_p0 xmr4i_n xnc_p0 xncmp_p0
    xzu_is xzl_is xpd_n xps_n xzp2_is xcbs xczs
}
set p_wells {x2_p x4_p x4_n x2_n}
set n_row {
    xsk_p xbd_p xpf_p
    xzn_n1 xzn2_n1 xm4i_p xmr4_p xpcn_n0
    xzp1_n0 xmr3i_p xzu_n0
    xc4i_p xcr3i_p xcr4_p
    xzp1_nc xzn_nc xzn2_nc xpcn_nc xnc_nc xncmp_nc xzu_nc xzuc xzu_cl xzl_nc xzlc xzp2_nc xcbnt xcbnb xczt xczb
    xzl_n xzum xzlm xzp2_n
    xc4i_n xcr3i_n xcr4_n
    xzp1_n1 xm4i_n xmr4_n xzu_n1
    xzn_n0 xzn2_n0 xmr3i_n xnc_n0 xncmp_n0
    xrkc xrkq xcbk xbd_n xsk_n xpf_n
}
set n_wells {x1_p x3_p x3_n x1_n}

set placed [concat $p_row $p_wells $n_row $n_wells]
foreach name [dict keys $devices] {
    if {$name ni $placed} {error "$name is in the schematic but not placed"}
}

proc extent {name} {
    global devices
    lassign [dict get $devices $name] d g s b model w l nf
    set width [expr {$l * $nf + 0.29 * ($nf + 1)}]
    set height [expr {$w / $nf + 0.57}]
    if {[string match pfet* $model]} {
        set width [expr {$width + 0.36}]
        set height [expr {$height + 0.24}]
    }
    return [list $width $height]
}

# x of each device, and the gaps kept for rail and well ties
proc place {row start extra} {
    global gap
    set cursor $start
    set result {}
    foreach name $row {
        lassign [extent $name] width height
        set span [expr {max($width, 2.2)}]
        lappend result $name [expr {$cursor + ($span - $width) / 2.0}]
        set cursor [expr {$cursor + $span + $gap + $extra}]
    }
    return [list $result $cursor]
}

lassign [place $p_row 0 0] p_x p_end
set p_tie [expr {$p_end + 0.6}]
lassign [place $p_wells [expr {$p_end + 3.5}] 2.6] p_well_x p_end
lassign [place $n_row 0 0] n_x n_end
set n_tie [expr {$n_end + 0.6}]
set dnwell_x0 [expr {$n_end + 3.0}]
lassign [place $n_wells [expr {$dnwell_x0 + 2.5}] 4.0] n_well_x n_end
set dnwell_x1 [expr {$n_end - 4.0 - $gap + 3.8}]

# bus tracks
proc nets_of {names} {
    global devices
    set nets {vdd vss}
    foreach name $names {
        lassign [dict get $devices $name] d g s
        foreach net [list $d $g $s] {if {$net ni $nets} {lappend nets $net}}
    }
    return $nets
}
set p_nets [nets_of [concat $p_row $p_wells]]
set n_nets [nets_of [concat $n_row $n_wells]]

# The zp2 chain's lines take the tracks next to the gap between the buses, so
# each is stitched at one of its own drops instead of at the end of the rows.
# Their wiring lags the oscillator's loop alone.
set chain {zu zl zp2}
set p_nets [concat $chain [lmap net $p_nets {expr {$net in $chain ? [continue] : $net}}]]
set n_nets [concat [lmap net $n_nets {expr {$net in $chain ? [continue] : $net}}] $chain]

# ncmp swings from rail to rail in filter mode, while the comparator is off.
# Its tracks run between vdd and vss at the outer edge of each bus, away from
# the mirror gate lines.
set p_nets [concat [lmap net $p_nets {expr {$net in {vdd vss ncmp} ? [continue] : $net}}] vdd ncmp vss]
set n_nets [concat vss ncmp vdd [lmap net $n_nets {expr {$net in {vdd vss ncmp} ? [continue] : $net}}]]

set n_height 0
foreach name [concat $n_row $n_wells] {
    set n_height [expr {max($n_height, [lindex [extent $name] 1])}]
}
set dnwell_y0 -3.5
set dnwell_y1 [expr {$n_height + 1.5}]
set n_track0 [expr {$dnwell_y1 + 0.5 + 1.5}]
set track_y [dict create]
set index 0
foreach net $n_nets {
    dict set track_y n,$net [expr {$n_track0 + $index * $track_pitch}]
    incr index
}
set p_track0 [expr {$n_track0 + $index * $track_pitch + 1.5}]
set index 0
foreach net $p_nets {
    dict set track_y p,$net [expr {$p_track0 + $index * $track_pitch}]
    incr index
}
set p_base [expr {$p_track0 + ($index - 1) * $track_pitch + 1.5}]

file delete -force core.mag core.gds
load core -force
snap internal

# devices
set p_top 0
foreach {name x} [concat $p_x $p_well_x] {
    set geometry [device $name $x $p_base p]
    set p_top [expr {max($p_top, [lindex $geometry 3])}]
    dict set drawn $name $geometry
}
foreach {name x} [concat $n_x $n_well_x] {
    dict set drawn $name [device $name $x 0 n]
}

# tap strip, vertical, with its contacts up to metal 1
proc tap {kind x y0 y1} {
    rect ${kind}subdiff $x $y0 [expr {$x + 0.5}] $y1
    rect ${kind}subdiffcont [expr {$x + 0.165}] [expr {$y0 + 0.25}] [expr {$x + 0.335}] [expr {$y1 - 0.25}]
    rect locali [expr {$x + 0.085}] [expr {$y0 + 0.15}] [expr {$x + 0.415}] [expr {$y1 - 0.15}]
    rect viali [expr {$x + 0.165}] [expr {$y0 + 0.3}] [expr {$x + 0.335}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x + 0.1}] [expr {$y0 + 0.2}] [expr {$x + 0.4}] [expr {$y1 - 0.2}]
}

proc rail {kind x0 x1 y} {
    rect ${kind}subdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect ${kind}subdiffcont [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.15}] [expr {$y - 0.165}] [expr {$x1 - 0.15}] [expr {$y + 0.165}]
    rect viali [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
}

# Deep n-well under the isolated nmos, with a vdd n-well ring and strips
# between the p-wells.
rect dnwell $dnwell_x0 $dnwell_y0 $dnwell_x1 $dnwell_y1
rect nwell [expr {$dnwell_x0 - 0.5}] [expr {$dnwell_y0 - 0.5}] [expr {$dnwell_x1 + 0.5}] [expr {$dnwell_y1 + 0.5}]
set hole_x0 [expr {$dnwell_x0 + 1.5}]
foreach name $n_wells {
    lassign [dict get $drawn $name] x0 y0 x1 y1
    set hole_x1 [expr {$x1 + 1.0 + 0.5 + 0.8}]
    box [format %.3fum $hole_x0] [format %.3fum [expr {$dnwell_y0 + 1.5}]] [format %.3fum $hole_x1] [format %.3fum [expr {$dnwell_y1 - 1.5}]]
    erase nwell
    set hole_x0 [expr {$hole_x1 + 2.0}]
}
set ring_tap_y [expr {$dnwell_y1 - 0.6}]
rail n [expr {$dnwell_x0 + 0.2}] [expr {$dnwell_x1 - 0.2}] $ring_tap_y
set ring_x [expr {$dnwell_x0 + 0.6}]
via $ring_x $ring_tap_y 1 3
wire metal3 $ring_x $ring_tap_y $ring_x [dict get $track_y n,vdd] $drop
via $ring_x [dict get $track_y n,vdd] 2 3
dict lappend n_drops vdd [list $ring_x [dict get $track_y n,vdd]]

# Bulks on signal nets. Each nmos sits in its own isolated p-well, each pmos
# in its own n-well, with a tap joined to its source.
foreach name [concat $p_wells $n_wells] {
    lassign [dict get $drawn $name] x0 y0 x1 y1 centre level
    if {$name in $p_wells} {
        set kind n
        set x [expr {$x1 + 0.8}]
        set diff0 [expr {$y0 + 0.5}]
        set diff1 [expr {$y1 - 0.31}]
        rect nwell [expr {$x0}] $y0 [expr {$x + 0.9}] $y1
    } else {
        set kind p
        set x [expr {$x1 + 1.0}]
        set diff0 [expr {$y0 + 0.13}]
        set diff1 [expr {$y1 - 0.44}]
    }
    tap $kind $x $diff0 $diff1
    wire metal2 [expr {$centre + $slot}] $level [expr {$x + 0.25}] $level 0.5
    via [expr {$x + 0.25}] $level 1 2
}

# vdd well and rail over the pmos row
set p_first [lindex [dict get $drawn [lindex $p_row 0]] 0]
set p_last [lindex [dict get $drawn [lindex $p_row end]] 2]
set p_rail [expr {$p_top + 0.8}]
rect nwell $p_first $p_base [expr {$p_tie + 1.2}] [expr {$p_rail + 0.6}]
rail n [expr {$p_first + 0.3}] [expr {$p_tie + 0.9}] $p_rail

# n-taps between the pmos, so every p-diffusion lies within 15 um of one
foreach name [lrange $p_row 0 end-1] {
    set x1 [lindex [dict get $drawn $name] 2]
    tap n [expr {$x1 + ($gap - 0.5) / 2.0}] [expr {$p_base + 0.5}] [expr {$p_rail + 0.25}]
}
via [expr {$p_tie + 0.4}] $p_rail 1 3
wire metal3 [expr {$p_tie + 0.4}] $p_rail [expr {$p_tie + 0.4}] [dict get $track_y p,vdd] $drop
via [expr {$p_tie + 0.4}] [dict get $track_y p,vdd] 2 3
dict lappend p_drops vdd [list [expr {$p_tie + 0.4}] [dict get $track_y p,vdd]]

# substrate rail under the nmos row
set n_first [lindex [dict get $drawn [lindex $n_row 0]] 0]
rail p $n_first [expr {$n_tie + 0.9}] -1.0
via [expr {$n_tie + 0.4}] -1.0 1 3
wire metal3 [expr {$n_tie + 0.4}] -1.0 [expr {$n_tie + 0.4}] [dict get $track_y n,vss] $drop
via [expr {$n_tie + 0.4}] [dict get $track_y n,vss] 2 3
dict lappend n_drops vss [list [expr {$n_tie + 0.4}] [dict get $track_y n,vss]]

# drops onto the bus
foreach {bus drops} [list p $p_drops n $n_drops] {
    dict for {net places} $drops {
        set y [dict get $track_y $bus,$net]
        foreach place $places {
            lassign $place x level
            if {$level != $y} {
                wire metal3 $x $level $x $y $drop
                via $x $y 2 3
            }
        }
    }
}

# Capacitors: 18 units each, a 6 by 6 checkerboard. Each unit is its own
# generator instance, because the generator's arrays strap their top plates
# on metal 4. nb and na cross the array on metal 5.
set stitched {}
foreach net $p_nets {
    if {$net in $n_nets && $net ni [concat xp y $chain]} {lappend stitched $net}
}
set stitch_x0 [expr {max($p_end, $dnwell_x1 + 0.5) + 2.0}]
set array_x [expr {$stitch_x0 + [llength $stitched] * $slot + 14.0}]
set array_y -4.0
set unit_x 30.56
set unit_y 29.6
set nb_bar [expr {$array_x - 4.0}]
set na_bar [expr {$array_x - 9.0}]
set na_far [expr {$array_x + 6 * $unit_x + 4.0}]
set na_top [expr {$array_y + 6 * $unit_y + 3.0}]
set rows {}
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        set x [expr {$array_x + $column * $unit_x}]
        set y [expr {$array_y + $row * $unit_y}]
        set name c[expr {($column + $row) % 2 ? 2 : 1}]_${column}_$row
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 28.7 l 28.7 nx 1 ny 1
        set plate_x [expr {$x + 15.28 - 0.73}]
        set plate_y [expr {$y + 14.55 + 0.1}]
        if {($column + $row) % 2} {via $plate_x [expr {$plate_y + 6.0}] 4 5} else {via $plate_x [expr {$plate_y - 6.0}] 4 5}
    }
}
rect metal3 $array_x $array_y [expr {$array_x + 6 * $unit_x}] [expr {$array_y + 6 * $unit_y - 0.5}]
for {set row 0} {$row < 6} {incr row} {
    set plate_y [expr {$array_y + $row * $unit_y + 14.65}]
    wire metal5 $nb_bar [expr {$plate_y - 6.0}] [expr {$array_x + 6 * $unit_x - 2.0}] [expr {$plate_y - 6.0}] 2.0
    wire metal5 [expr {$array_x + 2.0}] [expr {$plate_y + 6.0}] $na_far [expr {$plate_y + 6.0}] 2.0
}
set nb_low [expr {min([dict get $track_y n,xp], [dict get $track_y p,xp])}]
wire metal5 $nb_bar [expr {min($nb_low, $array_y + 8.65)}] $nb_bar [expr {$array_y + 5 * $unit_y + 8.65}] 2.0
set na_low [expr {min([dict get $track_y n,y], [dict get $track_y p,y])}]
wire metal5 $na_far [expr {$array_y + 14.65 + 6.0}] $na_far $na_top 2.0
wire metal5 $na_bar $na_top $na_far $na_top 2.0
wire metal5 $na_bar $na_low $na_bar $na_top 2.0
foreach bus {n p} {
    via $nb_bar [dict get $track_y $bus,xp] 2 5
    dict lappend ${bus}_drops xp [list $nb_bar 0]
    via $na_bar [dict get $track_y $bus,y] 2 5
    dict lappend ${bus}_drops y [list $na_bar 0]
}

# bottom plates to vss
set plate_tie [expr {$array_x - 1.5}]
set vss_y [dict get $track_y n,vss]
rect metal3 [expr {$array_x - 2.0}] [expr {$vss_y - 0.5}] [expr {$array_x + 0.1}] [expr {$vss_y + 0.5}]
via $plate_tie $vss_y 2 3
dict lappend n_drops vss [list $plate_tie 0]

# stitches between the two buses
foreach net $chain {
    set middle 0.0
    set places [dict get $p_drops $net]
    foreach place $places {set middle [expr {$middle + [lindex $place 0] / [llength $places]}]}
    set best {}
    foreach place [dict get $n_drops $net] {
        set x [lindex $place 0]
        if {$best eq {} || abs($x - $middle) < abs($best - $middle)} {set best $x}
    }
    set low [dict get $track_y n,$net]
    set high [dict get $track_y p,$net]
    wire metal3 $best $low $best $high $drop
    set joined 0
    foreach place [dict get $p_drops $net] {
        if {abs([lindex $place 0] - $best) < 0.6} {set joined 1}
    }
    # A drop of the net within 0.6 um already lands on the track and overlaps
    # the stitch on metal 3, and a second via there breaks via2 spacing.
    if {!$joined} {via $best $high 2 3}
    dict lappend p_drops $net [list $best 0]
}
set x $stitch_x0
foreach net $stitched {
    set low [dict get $track_y n,$net]
    set high [dict get $track_y p,$net]
    wire metal3 $x $low $x $high $drop
    via $x $low 2 3
    via $x $high 2 3
    dict lappend n_drops $net [list $x 0]
    dict lappend p_drops $net [list $x 0]
    set x [expr {$x + $slot}]
}

# tracks, with the core's ports labelled on them
set ports {xp y xn zp1 zp2 zn zn2 pcn nc ncmp ibp ibn vdd vss}
set labelled {}
foreach {bus drops} [list p $p_drops n $n_drops] {
    dict for {net places} $drops {
        set y [dict get $track_y $bus,$net]
        set xs {}
        foreach place $places {lappend xs [lindex $place 0]}
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        wire metal2 $x0 $y $x1 $y $track_width
        if {$net in $ports && $net ni $labelled} {
            box [format %.3fum $x0] [format %.3fum [expr {$y - 0.25}]] [format %.3fum [expr {$x0 + 0.25}]] [format %.3fum [expr {$y + 0.25}]]
            label [port $net] c metal2
            port make
            lappend labelled $net
        }
    }
}
foreach net $ports {
    if {$net ni $labelled} {error "port $net has no track"}
}

select top cell
puts "core: [box width] x [box height] internal units"
gds write core.gds
quit -noprompt
