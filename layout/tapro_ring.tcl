# Tapro ring oscillator layout, drawn from the kit's device generators

# Device sizes, as in spice/tapro_ring.spice: total width, length and fingers in um
array set size {
    nmos_starve     {32   0.26  8}
    nmos_switch     {16   0.13  4}
    pmos_switch     {32   0.13  8}
    pmos_starve     {96   0.26 24}
    nmos_reference  {4    0.26  1}
    pmos_reference  {12   0.26  4}
    pmos_inverter   {1    0.13  1}
    nmos_inverter   {0.5  0.13  1}
    vp_pullup       {1    0.13  1}
    hold            {0.3  0.13  1}
}

# Floor plan in um
set stages 5
set first 8.0
set gap 7.6
set track_pitch 1.2
set track_width 0.3

set root [file normalize [file dirname [info script]]/..]
source $root/layout/blocks.tcl
file mkdir $root/build/layout
cd $root/build/layout
file delete -force tapro_ring.mag tapro_ring.gds

drc off
units microns
load tapro_ring -silent
box values 0 0 0 0

proc width {name} {global size; return [lindex $size($name) 0]}
proc length {name} {global size; return [lindex $size($name) 1]}
proc fingers {name} {global size; return [lindex $size($name) 2]}
proc finger {name} {return [expr {double([width $name]) / [fingers $name]}]}
proc pitch {name} {return [expr {[length $name] + 0.38}]}

# x of source or drain stripe i of a device centred on x
proc stripe {name x i} {
    return [expr {$x + ($i - [fingers $name] / 2.0) * [pitch $name]}]
}

# x of gate finger i of a device centred on x
proc gate {name x i} {
    return [expr {$x + ($i + 0.5 - [fingers $name] / 2.0) * [pitch $name]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 or via2 centred on a point, with its landing on both metals
proc via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2} $cut]
    set upper [dict get {via1 metal2 via2 metal3} $cut]
    rect $lower [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
}

# The generators always draw at the origin, so each device is drawn there and moved into place.
# The origin is kept clear of the cell for that reason.
proc place {type name x y pads} {
    set top [expr {$pads eq "top"}]
    set params [dict create w [finger $name] l [length $name] nf [fingers $name] \
        topc $top botc [expr {1 - $top}] doports 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]
    set params [dict merge [sg13g2::${type}_defaults] $params]
    box values 0 0 0 0
    sg13g2::${type}_draw $params

    # The generator centres its whole drawing, pads included, so the diffusion is found and centred on x, y
    set kind [string index $type end-3]
    box values -12um -12um 12um 12um
    select area ${kind}diff,${kind}diffc,${kind}mos
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area
    move e [expr {$x - ($x1 + $x2) / 2.0}]um
    move n [expr {$y - ($y1 + $y2) / 2.0}]um
    select clear
}

# Vias from every other stripe, starting at stripe first, onto a metal2 bar
proc strap {name x first y x1 x2} {
    for {set i $first} {$i <= [fingers $name]} {incr i 2} {
        via via1 [stripe $name $x $i] $y
    }
    rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Rows: starve and switch devices of every stage, centred on these heights
set nmos_starve_finger [finger nmos_starve]
set nmos_switch_finger [finger nmos_switch]
set pmos_switch_finger [finger pmos_switch]
set pmos_starve_finger [finger pmos_starve]
set y_nmos_starve 20.0
set y_nmos_switch [expr {$y_nmos_starve + ($nmos_starve_finger + $nmos_switch_finger) / 2 + 1.2}]
set y_pmos_switch [expr {$y_nmos_switch + ($nmos_switch_finger + $pmos_switch_finger) / 2 + $gap}]
set y_pmos_starve [expr {$y_pmos_switch + ($pmos_switch_finger + $pmos_starve_finger) / 2 + 1.2}]
set y_vss [expr {$y_nmos_starve - $nmos_starve_finger / 2 - 0.95}]
set y_avdd [expr {$y_pmos_starve + $pmos_starve_finger / 2 + 0.95}]
set y_tune [expr {$y_nmos_starve - $nmos_starve_finger / 2 - 0.22}]
set y_vp [expr {$y_pmos_starve + $pmos_starve_finger / 2 + 0.22}]
set y_in_low [expr {$y_nmos_switch + $nmos_switch_finger / 2 + 0.22}]
set y_in_high [expr {$y_pmos_switch - $pmos_switch_finger / 2 - 0.22}]
set y_track0 [expr {$y_nmos_switch + $nmos_switch_finger / 2 + 0.8}]
set left 0.0
set column [expr {[pitch pmos_starve] * [fingers pmos_starve] + 1.24}]
set reach [expr {max([pitch nmos_switch] * [fingers nmos_switch], [pitch pmos_switch] * [fingers pmos_switch]) / 2 + 0.96}]
set x_reference [expr {$first + ($stages - 1) * $column + [pitch pmos_starve] * [fingers pmos_starve] / 2 + 2.2}]
set x_small [expr {$x_reference + 4.0}]
set right [expr {$x_small + 10.6}]
set x_plate [expr {$x_reference + 1.6}]

# Tracks in the order ph0 ph2 ph4 ph1 ph3 from the bottom, so each lies beside the phases two stages
# away, which switch the same way as it, and no inverter's input runs beside its own output.
proc level {slot} {
    global y_track0 track_pitch
    return [expr {$y_track0 + $slot * $track_pitch}]
}

proc track {k} {
    return [level [lindex {0 3 1 4 2} $k]]
}

# Substrate and well ties along the bottom and top edges
rect psd $left [expr {$y_vss - 0.3}] $right [expr {$y_vss + 0.3}]
rect psc [expr {$left + 0.2}] [expr {$y_vss - 0.15}] [expr {$right - 0.2}] [expr {$y_vss + 0.15}]
rect metal1 $left [expr {$y_vss - 0.25}] $right [expr {$y_vss + 0.25}]
rect nwell [expr {$left - 0.4}] [expr {$y_in_high - 0.6}] [expr {$right + 0.4}] [expr {$y_avdd + 0.7}]
rect nsd $left [expr {$y_avdd - 0.3}] $right [expr {$y_avdd + 0.3}]
rect nsc [expr {$left + 0.2}] [expr {$y_avdd - 0.15}] [expr {$right - 0.2}] [expr {$y_avdd + 0.15}]
rect metal1 $left [expr {$y_avdd - 0.25}] $right [expr {$y_avdd + 0.25}]

# Supply plates in metal2 over the starve devices, with vias down to the ties
rect metal2 $left [expr {$y_vss - 0.25}] $x_plate [expr {$y_nmos_starve - $nmos_starve_finger / 2 + 1.1}]
rect metal2 $left [expr {$y_pmos_starve + $pmos_starve_finger / 2 - 1.1}] $x_plate [expr {$y_avdd + 0.25}]
for {set x [expr {$left + 0.6}]} {$x < $x_plate - 0.3} {set x [expr {$x + 2.0}]} {
    via via1 $x $y_vss
    via via1 $x $y_avdd
}

# Tuning and PMOS bias gate lines across every stage
rect metal1 [expr {$first - 3.0}] [expr {$y_tune - 0.08}] [expr {$x_reference + 0.3}] [expr {$y_tune + 0.08}]
rect metal1 [expr {$first - 8.0}] [expr {$y_vp - 0.08}] [expr {$x_reference + 2.3}] [expr {$y_vp + 0.08}]

# Phase tracks in metal3, one for each phase and all of one length, so every phase sees the same wire
for {set k 0} {$k < $stages} {incr k} {
    set y [track $k]
    rect metal3 [expr {$first - 3.4}] [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
}

# A shield on avdd above and below the tracks gives the outer phases the same neighbours as the inner ones
set x_shield [expr {$left + 1.0}]
foreach slot [list -1 $stages] {
    set y [level $slot]
    rect metal3 $x_shield [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
}
rect metal3 $x_shield [expr {[level -1] - $track_width / 2}] [expr {$x_shield + 0.4}] [expr {$y_avdd + 0.15}]
via via2 [expr {$x_shield + 0.2}] $y_avdd

# Five identical stages, stage k driving phase k from phase k - 1
for {set k 0} {$k < $stages} {incr k} {
    set x [expr {$first + $k * $column}]
    set x_in [expr {$x - $reach}]
    set x_out [expr {$x + $reach}]

    place sg13_lv_nmos nmos_starve $x $y_nmos_starve bottom
    place sg13_lv_nmos nmos_switch $x $y_nmos_switch top
    place sg13_lv_pmos pmos_switch $x $y_pmos_switch bottom
    place sg13_lv_pmos pmos_starve $x $y_pmos_starve top

    # starve drains to switch sources
    set low [expr {$y_nmos_starve + $nmos_starve_finger / 2 - 0.8}]
    set high [expr {$y_nmos_switch - $nmos_switch_finger / 2 + 0.8}]
    strap nmos_starve $x 0 [expr {$y_nmos_starve - $nmos_starve_finger / 2 + 0.8}] [stripe nmos_starve $x 0] [stripe nmos_starve $x [fingers nmos_starve]]
    strap nmos_starve $x 1 $low [stripe nmos_starve $x 0] [stripe nmos_starve $x [fingers nmos_starve]]
    strap nmos_switch $x 0 $high [stripe nmos_starve $x 0] [stripe nmos_starve $x [fingers nmos_starve]]
    rect metal2 [stripe nmos_starve $x 0] $low [stripe nmos_starve $x [fingers nmos_starve]] $high

    set low [expr {$y_pmos_switch + $pmos_switch_finger / 2 - 0.8}]
    set high [expr {$y_pmos_starve - $pmos_starve_finger / 2 + 0.8}]
    strap pmos_switch $x 0 $low [stripe pmos_starve $x 0] [stripe pmos_starve $x [fingers pmos_starve]]
    strap pmos_starve $x 1 $high [stripe pmos_starve $x 0] [stripe pmos_starve $x [fingers pmos_starve]]
    strap pmos_starve $x 0 [expr {$y_pmos_starve + $pmos_starve_finger / 2 - 0.8}] [stripe pmos_starve $x 0] [stripe pmos_starve $x [fingers pmos_starve]]
    rect metal2 [stripe pmos_starve $x 0] $low [stripe pmos_starve $x [fingers pmos_starve]] $high

    # output, switch drains joined at the right
    set low [expr {$y_nmos_switch + $nmos_switch_finger / 2 - 0.8}]
    set high [expr {$y_pmos_switch - $pmos_switch_finger / 2 + 0.8}]
    strap nmos_switch $x 1 $low [stripe nmos_switch $x 1] [expr {$x_out + 0.15}]
    strap pmos_switch $x 1 $high [stripe pmos_switch $x 1] [expr {$x_out + 0.15}]
    rect metal2 [expr {$x_out - 0.15}] [expr {$low - 0.3}] [expr {$x_out + 0.15}] [expr {$high + 0.3}]
    via via2 $x_out [track $k]

    # input, switch gates joined at the left
    set last [gate nmos_switch $x [expr {[fingers nmos_switch] - 1}]]
    rect metal1 [expr {$x_in - 0.15}] [expr {$y_in_low - 0.08}] [expr {$last + 0.13}] [expr {$y_in_low + 0.08}]
    set last [gate pmos_switch $x [expr {[fingers pmos_switch] - 1}]]
    rect metal1 [expr {$x_in - 0.15}] [expr {$y_in_high - 0.08}] [expr {$last + 0.13}] [expr {$y_in_high + 0.08}]
    rect metal1 [expr {$x_in - 0.15}] [expr {$y_in_low - 0.08}] [expr {$x_in + 0.15}] [expr {$y_in_high + 0.08}]
    rect metal2 [expr {$x_in - 0.15}] [expr {$y_in_low}] [expr {$x_in + 0.15}] [expr {$y_in_high}]
    via via1 $x_in [expr {$y_in_low + 0.3}]
    via via2 $x_in [track [expr {($k + $stages - 1) % $stages}]]
}

# Reference pair, PMOS diode over the NMOS that copies tune
place sg13_lv_nmos nmos_reference $x_reference $y_nmos_starve bottom
set y_pmos_reference [expr {$y_pmos_starve + ($pmos_starve_finger - [finger pmos_reference]) / 2}]
place sg13_lv_pmos pmos_reference $x_reference $y_pmos_reference top
via via1 [stripe nmos_reference $x_reference 0] [expr {$y_nmos_starve - $nmos_starve_finger / 2 + 0.8}]
via via1 [stripe nmos_reference $x_reference 1] [expr {$y_nmos_starve + $nmos_starve_finger / 2 - 0.8}]
strap pmos_reference $x_reference 0 [expr {$y_pmos_starve + $pmos_starve_finger / 2 - 0.8}] [stripe pmos_reference $x_reference 0] [stripe pmos_reference $x_reference [fingers pmos_reference]]
set y_vp_bar [expr {$y_pmos_reference - [finger pmos_reference] / 2 + 0.5}]
strap pmos_reference $x_reference 1 $y_vp_bar [expr {$x_reference - 0.8}] [expr {$x_reference + 2.2}]
rect metal2 [expr {$x_reference + 0.1}] [expr {$y_nmos_starve + $nmos_starve_finger / 2 - 1.1}] [expr {$x_reference + 0.8}] $y_vp_bar
rect metal1 [expr {$x_reference + 1.9}] [expr {$y_vp - 0.18}] [expr {$x_reference + 2.3}] [expr {$y_vp + 0.18}]
via via1 [expr {$x_reference + 2.05}] $y_vp
rect metal2 [expr {$x_reference + 1.9}] [expr {$y_vp_bar - 0.3}] [expr {$x_reference + 2.2}] [expr {$y_vp + 0.15}]

# Power-down devices: PMOS on en below the well ties, NMOS above the substrate ties
set y_pmos_bottom [expr {$y_pmos_starve - 0.5}]
set y_nmos_top [expr {$y_nmos_starve - 0.5}]
set y_pmos_via [expr {$y_avdd - 0.25 - 0.55}]
set y_nmos_via [expr {$y_vss + 0.25 + 0.55}]
set y_enb_bar [expr {$y_nmos_top + 0.95}]

foreach {name dx target} {vp_pullup 0.0 vp pmos_inverter 1.6 enb hold 3.2 0 hold 4.8 2} {
    set x [expr {$x_small + $dx}]
    place sg13_lv_pmos $name $x [expr {$y_pmos_bottom + [finger $name] / 2}] bottom
    set source [stripe $name $x 0]
    set drain [stripe $name $x 1]
    set middle [expr {$y_pmos_bottom + [finger $name] / 2}]
    rect metal1 [expr {$source - 0.13}] $middle [expr {$source + 0.13}] $y_avdd
    rect metal1 [expr {$drain - 0.13}] $middle [expr {$drain + 0.13}] [expr {$y_pmos_via + 0.2}]
    via via1 $drain $y_pmos_via
    switch $target {
        vp  {rect metal2 [expr {$x_reference + 1.9}] [expr {$y_pmos_via - 0.15}] [expr {$drain + 0.15}] [expr {$y_pmos_via + 0.15}]}
        enb {rect metal2 [expr {$drain - 0.15}] [expr {$y_nmos_via - 0.15}] [expr {$drain + 0.15}] [expr {$y_pmos_via + 0.15}]}
        default {
            rect metal2 [expr {$drain - 0.15}] [expr {[track $target] - 0.15}] [expr {$drain + 0.15}] [expr {$y_pmos_via + 0.15}]
            via via2 $drain [track $target]
        }
    }
}
rect metal1 [expr {$x_small - 1.15}] [expr {$y_pmos_bottom - 0.5}] [expr {$x_small + 4.95}] [expr {$y_pmos_bottom - 0.14}]

foreach {name dx target} {nmos_inverter 1.6 enb hold 6.4 1 hold 8.0 3 hold 9.6 4} {
    set x [expr {$x_small + $dx}]
    place sg13_lv_nmos $name $x [expr {$y_nmos_top - [finger $name] / 2}] top
    set source [stripe $name $x 0]
    set drain [stripe $name $x 1]
    set middle [expr {$y_nmos_top - [finger $name] / 2}]
    rect metal1 [expr {$source - 0.13}] $y_vss [expr {$source + 0.13}] $middle
    rect metal1 [expr {$drain - 0.13}] [expr {$y_nmos_via - 0.2}] [expr {$drain + 0.13}] $middle
    via via1 $drain $y_nmos_via
    if {$target ne "enb"} {
        rect metal2 [expr {$drain - 0.15}] [expr {$y_nmos_via - 0.15}] [expr {$drain + 0.15}] [expr {[track $target] + 0.15}]
        via via2 $drain [track $target]
        set pad [gate $name $x 0]
        rect metal1 [expr {$pad - 0.13}] [expr {$y_nmos_top + 0.14}] [expr {$pad + 0.13}] [expr {$y_enb_bar + 0.15}]
    }
}

# en to the inverter, and the inverter's output enb to the NMOS holds
set pad [gate nmos_inverter [expr {$x_small + 1.6}] 0]
rect metal1 [expr {$x_small - 1.15}] [expr {$y_nmos_top + 0.14}] [expr {$pad + 0.13}] [expr {$y_nmos_top + 0.5}]
via via1 [expr {$x_small - 1.0}] [expr {$y_nmos_top + 0.32}]
via via1 [expr {$x_small - 1.0}] [expr {$y_pmos_bottom - 0.32}]
rect metal2 [expr {$x_small - 1.15}] [expr {$y_nmos_top + 0.32}] [expr {$x_small - 0.85}] [expr {$y_pmos_bottom - 0.32}]
set enb [stripe nmos_inverter [expr {$x_small + 1.6}] 1]
rect metal1 [expr {$enb - 0.15}] [expr {$y_enb_bar - 0.15}] [expr {$x_small + 9.85}] [expr {$y_enb_bar + 0.15}]
via via1 $enb $y_enb_bar

# Ports, on metal in this cell, in the subcircuit's order
set index 0
foreach {name layer x y} [list \
        avdd metal1 [expr {$left + 0.1}] $y_avdd \
        vss metal1 [expr {$left + 0.1}] $y_vss \
        en metal1 [expr {$x_small + 4.5}] [expr {$y_pmos_bottom - 0.32}] \
        tune metal1 [expr {$first - 2.8}] $y_tune \
        ph0 metal3 [expr {$first - 3.2}] [track 0] \
        ph1 metal3 [expr {$first - 3.2}] [track 1] \
        ph2 metal3 [expr {$first - 3.2}] [track 2] \
        ph3 metal3 [expr {$first - 3.2}] [track 3] \
        ph4 metal3 [expr {$first - 3.2}] [track 4]] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}

select top cell
save tapro_ring.mag
gds write tapro_ring.gds
quit -noprompt
