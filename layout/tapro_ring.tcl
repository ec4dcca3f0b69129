# Tapro ring oscillator layout, drawn from the kit's device generators

# Device sizes, as in spice/tapro_ring.spice: total width, length and fingers in um
array set size {
    nmos_starve     {64   1     16}
    nmos_switch     {40   0.13  10}
    pmos_switch     {80   0.13  20}
    pmos_starve     {128  0.5   32}
    nmos_reference  {64   1     16}
    pmos_reference  {32   0.5    8}
    tune_capacitor  {48   4     12}
    vp_capacitor    {24   4      6}
    pmos_inverter   {1    0.13   1}
    nmos_inverter   {0.5  0.13   1}
    vp_pullup       {1    0.13   1}
    hold            {0.3  0.13   1}
    vp_discharge    {8    0.13   2}
    tune_discharge  {8    0.13   2}
}

# Floor plan in um
set stages 5
set gap 7.6
set track_pitch 1.2
set track_width 0.3
set capacitor_rows 2

set root [file normalize [file dirname [info script]]/..]
source $root/layout/blocks.tcl
file mkdir $root/build/layout
cd $root/build/layout
file delete -force tapro_ring.mag tapro_ring.gds

drc off
units microns
load tapro_ring_work -silent
box values 0 0 0 0

proc width {name} {global size; return [lindex $size($name) 0]}
proc length {name} {global size; return [lindex $size($name) 1]}
proc fingers {name} {global size; return [lindex $size($name) 2]}
proc finger {name} {return [expr {double([width $name]) / [fingers $name]}]}
proc pitch {name} {return [expr {[length $name] + 0.38}]}
proc half {name} {return [expr {[pitch $name] * [fingers $name] / 2.0}]}

# x of source or drain stripe i of a device centred on x
proc stripe {name x i} {
    return [expr {$x + ($i - [fingers $name] / 2.0) * [pitch $name]}]
}

# x of gate finger i of a device centred on x
proc gate {name x i} {
    return [expr {$x + ($i + 0.5 - [fingers $name] / 2.0) * [pitch $name]}]
}

interp alias {} rect {} blocks::rect
interp alias {} via {} blocks::via

# Each device is a subcell of the kit's generator, centred on its diffusion, so the cell is flattened at the end
proc place {kind name x y pads} {
    blocks::device $kind [finger $name] [length $name] [fingers $name] [expr {$pads eq "top" ? 1 : -1}] 0 $x $y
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

# Gate line capacitors at the left end, where tune and vp begin. The tune capacitor's lower tap is
# the substrate tie row and the vp capacitor's upper tap the well tie row.
set x_capacitor [expr {$left + 0.4}]
set per_row [expr {[fingers tune_capacitor] / $capacitor_rows}]
set tune_capacitor [blocks::capacitor nmos [finger tune_capacitor] [length tune_capacitor] $per_row $capacitor_rows \
    $x_capacitor [expr {$y_vss - 0.15}]]
set pair [expr {2 * [finger vp_capacitor] + 2.44}]
set per_row [expr {[fingers vp_capacitor] / $capacitor_rows}]
set vp_capacitor [blocks::capacitor pmos [finger vp_capacitor] [length vp_capacitor] $per_row $capacitor_rows \
    $x_capacitor [expr {$y_avdd - 0.15 - $capacitor_rows / 2 * $pair}]]
if {abs([lindex [dict get $vp_capacitor taps] end] - $y_avdd) > 0.001} {
    error "vp capacitor's upper tap is off the well tie row"
}
set x_tune_riser [dict get $tune_capacitor gate]
set x_vp_riser [dict get $vp_capacitor gate]

# Stage columns, then the reference pair and the power-down devices to the right
set x_vss_plate [expr {$x_tune_riser + 0.6}]
set x_avdd_plate [expr {$x_vp_riser + 0.6}]
set first [blocks::snap [expr {max($x_vss_plate + 0.3 + [half nmos_starve], $x_avdd_plate + 0.3 + [half pmos_starve])}]]
set column [expr {[pitch pmos_starve] * [fingers pmos_starve] + 1.24}]
set reach [expr {max([half nmos_switch], [half pmos_switch]) + 0.96}]
set x_tracks [expr {$first - $reach - 0.4}]
set x_last [expr {$first + ($stages - 1) * $column}]
set x_reference [blocks::snap [expr {$x_last + 1.24 + max([half nmos_starve] + [half nmos_reference], \
    [half pmos_starve] + [half pmos_reference])}]]
set x_vss_end [expr {$x_reference + [half nmos_reference] + 0.3}]
set x_avdd_end [expr {$x_reference + [half pmos_reference] + 0.3}]
set x_vp [expr {$x_avdd_end + 0.6}]
set x_tune_link [expr {$x_vss_end + 0.5}]
set x_discharge [expr {$x_tune_link + 1.2}]
set x_small [expr {$x_discharge + 3.0}]
set right [expr {$x_small + 10.6}]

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
rect metal2 $x_vss_plate [expr {$y_vss - 0.25}] $x_vss_end [expr {$y_nmos_starve - $nmos_starve_finger / 2 + 1.1}]
rect metal2 $x_avdd_plate [expr {$y_pmos_starve + $pmos_starve_finger / 2 - 1.1}] $x_avdd_end [expr {$y_avdd + 0.25}]
for {set x [expr {$x_vss_plate + 0.6}]} {$x < $x_vss_end - 0.3} {set x [expr {$x + 2.0}]} {
    via via1 $x $y_vss
}
for {set x [expr {$x_avdd_plate + 0.6}]} {$x < $x_avdd_end - 0.3} {set x [expr {$x + 2.0}]} {
    via via1 $x $y_avdd
}

# Tuning and PMOS bias gate lines across every stage, from their capacitors' risers
rect metal1 $x_tune_riser [expr {$y_tune - 0.08}] $x_tune_link [expr {$y_tune + 0.08}]
rect metal1 $x_vp_riser [expr {$y_vp - 0.08}] $x_vp [expr {$y_vp + 0.08}]
blocks::vwire metal2 $x_tune_riser $y_tune [tcl::mathfunc::max {*}[lindex [dict get $tune_capacitor bars] 0]]
via via1 $x_tune_riser $y_tune
blocks::vwire metal2 $x_vp_riser [tcl::mathfunc::min {*}[lindex [dict get $vp_capacitor bars] end]] $y_vp
via via1 $x_vp_riser $y_vp

# Phase tracks in metal3, one for each phase and all of one length, so every phase sees the same wire
for {set k 0} {$k < $stages} {incr k} {
    set y [track $k]
    rect metal3 $x_tracks [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
}

# A shield on avdd above and below the tracks gives the outer phases the same neighbours as the inner ones
set x_shield [expr {$x_tracks - 1.2}]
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

    place nmos nmos_starve $x $y_nmos_starve bottom
    place nmos nmos_switch $x $y_nmos_switch top
    place pmos pmos_switch $x $y_pmos_switch bottom
    place pmos pmos_starve $x $y_pmos_starve top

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

# Reference pair, PMOS diode over the NMOS that copies tune, with their drains joined on metal2 in the middle
place nmos nmos_reference $x_reference $y_nmos_starve bottom
place pmos pmos_reference $x_reference $y_pmos_starve top
set y_vp_low [expr {$y_nmos_starve + $nmos_starve_finger / 2 - 0.8}]
set y_vp_bar [expr {$y_pmos_starve - $pmos_starve_finger / 2 + 0.8}]
strap nmos_reference $x_reference 0 [expr {$y_nmos_starve - $nmos_starve_finger / 2 + 0.8}] \
    [stripe nmos_reference $x_reference 0] [stripe nmos_reference $x_reference [fingers nmos_reference]]
strap nmos_reference $x_reference 1 $y_vp_low \
    [stripe nmos_reference $x_reference 0] [stripe nmos_reference $x_reference [fingers nmos_reference]]
strap pmos_reference $x_reference 0 [expr {$y_pmos_starve + $pmos_starve_finger / 2 - 0.8}] \
    [stripe pmos_reference $x_reference 0] [stripe pmos_reference $x_reference [fingers pmos_reference]]
strap pmos_reference $x_reference 1 $y_vp_bar [stripe pmos_reference $x_reference 0] [expr {$x_vp + 0.15}]
rect metal2 [expr {$x_reference - 0.35}] $y_vp_low [expr {$x_reference + 0.35}] $y_vp_bar

# diode, vp bar to the drains on a riser past the well plate
rect metal1 [expr {$x_vp - 0.15}] [expr {$y_vp - 0.18}] [expr {$x_vp + 0.15}] [expr {$y_vp + 0.18}]
via via1 $x_vp $y_vp
rect metal2 [expr {$x_vp - 0.15}] [expr {$y_vp_bar - 0.3}] [expr {$x_vp + 0.15}] [expr {$y_vp + 0.15}]

# Power-down devices: PMOS on en below the well ties, NMOS above the substrate ties
set y_pmos_bottom [expr {$y_pmos_starve - 0.5}]
set y_nmos_top [expr {$y_nmos_starve - 0.5}]
set y_pmos_via [expr {$y_avdd - 0.25 - 0.55}]
set y_nmos_via [expr {$y_vss + 0.25 + 0.55}]
set y_enb_bar [expr {$y_nmos_top + 0.95}]

foreach {name dx target} {vp_pullup 0.0 vp pmos_inverter 1.6 enb hold 3.2 0 hold 4.8 2} {
    set x [expr {$x_small + $dx}]
    place pmos $name $x [expr {$y_pmos_bottom + [finger $name] / 2}] bottom
    set source [stripe $name $x 0]
    set drain [stripe $name $x 1]
    set middle [expr {$y_pmos_bottom + [finger $name] / 2}]
    rect metal1 [expr {$source - 0.13}] $middle [expr {$source + 0.13}] $y_avdd
    rect metal1 [expr {$drain - 0.13}] $middle [expr {$drain + 0.13}] [expr {$y_pmos_via + 0.2}]
    via via1 $drain $y_pmos_via
    switch $target {
        vp  {rect metal2 [expr {$x_discharge - 0.15}] [expr {$y_pmos_via - 0.15}] [expr {$drain + 0.15}] [expr {$y_pmos_via + 0.15}]}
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
    place nmos $name $x [expr {$y_nmos_top - [finger $name] / 2}] top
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

# Gate line discharge pair, vp to avdd on en over tune to vss on enb
place pmos vp_discharge $x_discharge $y_pmos_starve bottom
place nmos tune_discharge $x_discharge $y_nmos_starve top
foreach i {0 2} {
    set x [stripe vp_discharge $x_discharge $i]
    rect metal1 [expr {$x - 0.13}] $y_pmos_starve [expr {$x + 0.13}] $y_avdd
    set x [stripe tune_discharge $x_discharge $i]
    rect metal1 [expr {$x - 0.13}] $y_vss [expr {$x + 0.13}] $y_nmos_starve
}
set drain [stripe vp_discharge $x_discharge 1]
rect metal1 [expr {$drain - 0.13}] $y_pmos_starve [expr {$drain + 0.13}] [expr {$y_pmos_via + 0.2}]
via via1 $drain $y_pmos_via
rect metal2 [expr {$x_vp - 0.15}] [expr {$y_pmos_via - 0.15}] [expr {$drain + 0.15}] [expr {$y_pmos_via + 0.15}]
set drain [stripe tune_discharge $x_discharge 1]
rect metal1 [expr {$drain - 0.13}] [expr {$y_tune - 0.2}] [expr {$drain + 0.13}] $y_nmos_starve
via via1 $drain $y_tune
via via1 $x_tune_link $y_tune
blocks::hwire metal2 $y_tune $x_tune_link $drain

# their gates, the PMOS pads below it to the en bar and the NMOS pads above it down to enb
set y_pad [expr {$y_pmos_starve - [finger vp_discharge] / 2 - 0.22}]
rect metal1 [expr {[gate vp_discharge $x_discharge 0] - 0.13}] [expr {$y_pad - 0.08}] [expr {$x_small - 0.85}] [expr {$y_pad + 0.08}]
rect metal1 [expr {$x_small - 1.15}] [expr {$y_pad - 0.08}] [expr {$x_small - 0.85}] [expr {$y_pmos_bottom - 0.14}]
set y_pad [expr {$y_nmos_starve + [finger tune_discharge] / 2 + 0.22}]
set x_link [expr {[stripe tune_discharge $x_discharge 2] + 0.6}]
rect metal1 [expr {[gate tune_discharge $x_discharge 0] - 0.13}] [expr {$y_pad - 0.08}] [expr {$x_link + 0.15}] [expr {$y_pad + 0.08}]
rect metal1 [expr {$x_link - 0.15}] [expr {$y_enb_bar - 0.15}] [expr {$x_link + 0.15}] [expr {$y_pad + 0.08}]

# en to the inverter, and the inverter's output enb to the NMOS holds and the tune discharge
set pad [gate nmos_inverter [expr {$x_small + 1.6}] 0]
rect metal1 [expr {$x_small - 1.15}] [expr {$y_nmos_top + 0.14}] [expr {$pad + 0.13}] [expr {$y_nmos_top + 0.5}]
via via1 [expr {$x_small - 1.0}] [expr {$y_nmos_top + 0.32}]
via via1 [expr {$x_small - 1.0}] [expr {$y_pmos_bottom - 0.32}]
rect metal2 [expr {$x_small - 1.15}] [expr {$y_nmos_top + 0.32}] [expr {$x_small - 0.85}] [expr {$y_pmos_bottom - 0.32}]
set enb [stripe nmos_inverter [expr {$x_small + 1.6}] 1]
rect metal1 [expr {$x_link - 0.15}] [expr {$y_enb_bar - 0.15}] [expr {$x_small + 9.85}] [expr {$y_enb_bar + 0.15}]
via via1 $enb $y_enb_bar

# Flat cell, with the ports on its own metal in the subcircuit's order
flatten tapro_ring
load tapro_ring
set index 0
foreach {name layer x y} [list \
        avdd metal1 [expr {$left + 0.1}] $y_avdd \
        vss metal1 [expr {$left + 0.1}] $y_vss \
        en metal1 [expr {$x_small + 4.5}] [expr {$y_pmos_bottom - 0.32}] \
        tune metal1 [expr {$x_tune_riser + 0.5}] $y_tune \
        ph0 metal3 [expr {$x_tracks + 0.2}] [track 0] \
        ph1 metal3 [expr {$x_tracks + 0.2}] [track 1] \
        ph2 metal3 [expr {$x_tracks + 0.2}] [track 2] \
        ph3 metal3 [expr {$x_tracks + 0.2}] [track 3] \
        ph4 metal3 [expr {$x_tracks + 0.2}] [track 4]] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}

select top cell
puts "tapro_ring bounding box [box values]"
save tapro_ring.mag
gds write tapro_ring.gds
quit -noprompt
