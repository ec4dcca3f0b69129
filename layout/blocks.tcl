# Drawing procedures for the large devices of the oscillator core

namespace eval blocks {
    # Gate capacitance in fF per um2 of drawn gate at 0.6 V across the oxide, tt, from the
    # extraction of a drawn block at 1 MHz. It falls to 9.2 (NMOS) and 4.5 (PMOS) at 0.3 V.
    variable density
    array set density {nmos 11.8 pmos 11.5}
    variable shape
    array set shape {}
}

# Every coordinate below is in um, whatever the calling script's units are
proc blocks::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc blocks::via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $cut]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc blocks::hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc blocks::vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# substrate or well tap on metal1 along y, from x1 to x2
proc blocks::tap {kind y x1 x2} {
    set diffusion [dict get {nmos psd pmos nsd} $kind]
    set contact [dict get {nmos psc pmos nsc} $kind]
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    hwire metal1 $y [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]
}

proc blocks::microns {} {
    set saved [lindex [units] 0]
    units microns
    return $saved
}

# Cells are named by their sizes, with no dot in the name
proc blocks::name {text} {
    return [string map {. p - m} $text]
}

# The kit's generator draws a device into a cell of its own, once for each size, and the
# device is placed by the centre of its diffusion, since the generator centres its whole
# drawing, contacts included. side 1 puts the gate contacts on top, -1 at the bottom.
# vias 1 leaves the generator's via1 and metal2 on every source and drain stripe.
proc blocks::device {kind w l nf side vias x y} {
    variable shape
    set parent [cellname list window]
    set child [name blocks_${kind}_w${w}_l${l}_f${nf}_s${side}_v$vias]
    if {![info exists shape($child)]} {
        load $child -silent
        box values 0 0 0 0
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
            [list w $w l $l nf $nf guard 0 doports 0 viagate 0 full_metal 1 \
                 viasrc $vias viadrn $vias topc [expr {$side > 0}] botc [expr {$side < 0}]]]
        set type [string index $kind 0]
        box values -5000um -5000um 5000um 5000um
        select area ${type}diff,${type}diffc,${type}mos
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set shape($child) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        load $parent
    }
    lassign $shape($child) cx cy
    set px [snap [expr {$x - $cx}]]
    set py [snap [expr {$y - $cy}]]
    box values ${px}um ${py}um ${px}um ${py}um
    getcell $child child 0 0
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$px + $cx - $nf * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x0 + $k * $pitch}]}
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [expr {$x0 + ($k + 0.5) * $pitch}]}
    set yc [expr {$py + $cy}]
    return [dict create strips $strips gates $gates bottom [expr {$yc - $w / 2.0}] top [expr {$yc + $w / 2.0}] \
        contact [expr {$yc + $side * ($w / 2.0 + 0.22)}]]
}

proc blocks::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# MOS capacitor of rows of one device, with source, drain and bulk on the tap rail and the gate
# on a metal2 riser at the right. Rows alternate their gate contacts, so two rows share one gate
# bar and two rows share one tap, and every source and drain stripe runs straight on metal1
# into its tap. An NMOS sits on the substrate tap (vss), a PMOS in a well on its tap (avdd).
# The stripes carry no metal2, which leaves metal2 and above free over the block.
# Returns the block's box, the rail's x on metal1 at the left and the gate's x on metal2.
proc blocks::capacitor {kind w l nf rows x y} {
    set units [microns]
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set tapgap 0.55
    set contactgap 0.6
    # rail at the left edge, gate riser at the right
    set xl [expr {$x + 0.3}]
    set xc [expr {$xl + 0.5 + $width / 2.0}]
    set xr [expr {$xc + $width / 2.0 + 0.6}]
    set ytap [expr {$y + 0.15}]
    set taps [list $ytap]
    set bars {}
    for {set row 0} {$row < $rows} {incr row} {
        set side [expr {$row % 2 ? -1 : 1}]
        if {$side > 0} {
            set yc [expr {$ytap + 0.15 + $tapgap + $w / 2.0}]
        } else {
            set yc [expr {$bar + $contactgap / 2.0 + 0.22 + $w / 2.0}]
        }
        set yc [snap $yc]
        set d [device $kind $w $l $nf $side 0 $xc $yc]
        if {$side > 0} {
            # stripes down to the tap below, gate bar above
            foreach xs [dict get $d strips] {vwire metal1 $xs $ytap [expr {[dict get $d bottom] + 0.1}]}
            set bar [expr {[dict get $d contact] + $contactgap / 2.0}]
            set low [expr {[dict get $d contact] - 0.08}]
            lappend bars [list $low $bar]
        } else {
            set ytap [snap [expr {[dict get $d top] + $tapgap + 0.15}]]
            foreach xs [dict get $d strips] {vwire metal1 $xs [expr {[dict get $d top] - 0.1}] $ytap}
            lappend taps $ytap
            lset bars end 1 [expr {[dict get $d contact] + 0.08}]
        }
    }
    # an odd last row has its gate bar alone at the top
    if {$rows % 2} {
        lset bars end 1 [expr {[lindex $bars end 1] + 0.08 - $contactgap / 2.0}]
    }
    foreach span $bars {
        lassign $span low high
        rect metal1 [expr {$xl + 0.6}] $low [expr {$xr + 0.15}] $high
        via via1 $xr [expr {($low + $high) / 2.0}]
    }
    vwire metal2 $xr [expr {[lindex $bars 0 0] + 0.1}] [expr {[lindex $bars end 1] - 0.1}]
    foreach yt $taps {tap $kind $yt $x [expr {$xr - 0.6}]}
    vwire metal1 $xl [lindex $taps 0] [lindex $taps end]
    set top [expr {max([lindex $taps end] + 0.15, [lindex $bars end 1])}]
    if {$kind eq "pmos"} {rect nwell [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$xr - 0.2}] [expr {$top + 0.4}]}
    units $units
    return [dict create box [list $x $y [expr {$xr + 0.15}] $top] rail $xl gate $xr taps $taps bars $bars]
}

# MOS capacitor of about pF at most height um tall, in rows of fingers w um wide and l long,
# drawn as blocks::capacitor. The fingers of a row follow from the estimated density. Returns
# what blocks::capacitor does, with the finger count and rows, which the netlist must carry
# as one device of w times fingers times rows in all, with fingers times rows for ng.
proc blocks::capacitor_for {kind pF height w l x y} {
    variable density
    # a pair of rows with its tap and gate bar takes 2 w + 2.44 um
    set rows [expr {int(floor(($height - 0.3) / ($w + 1.22)))}]
    if {$rows < 1} {error "a capacitor row of $w um fingers is taller than $height um"}
    set nf [expr {int(ceil($pF * 1000.0 / $density($kind) / ($w * $l) / $rows))}]
    set result [capacitor $kind $w $l $nf $rows $x $y]
    return [dict merge $result [dict create fingers $nf rows $rows]]
}

# Mirror row of devices of one finger width and length side by side, drawn as the band legs are.
# The gate contacts lie on top and one metal1 bar joins them. Sources drop on metal2 to a rail
# on metal1 at y rail, over a tap when tap is 1. Drains rise on metal2 to a metal3 track for
# each net, the first at y track and the others above it in the order met.
# devices holds name, fingers and drain net for each device from the left. A device whose
# drain is the net gate is a diode. Returns the strips of each device, the gate bar's y,
# each net's track and the row's right edge.
proc blocks::mirror {kind w l devices gate x y rail track {tap 1} {gap 1.2}} {
    set units [microns]
    set result [dict create]
    set nets {}
    set pitch [expr {$l + 0.38}]
    set left $x
    foreach {name nf drain} $devices {
        set width [expr {$nf * $pitch + 0.3}]
        set d [device $kind $w $l $nf 1 1 [expr {$x + $width / 2.0}] $y]
        dict set result $name $d
        if {$drain ni $nets} {lappend nets $drain}
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {$x - $gap}]
    set k 0
    foreach net $nets {
        dict set result track $net [expr {$track + 0.6 * $k}]
        incr k
    }
    set bar [dict get [dict get $result [lindex $devices 0]] contact]
    rect metal1 [expr {$left + 0.15}] [expr {$bar - 0.08}] [expr {$right - 0.15}] [expr {$bar + 0.08}]
    dict set result bar $bar
    set span [dict create]
    foreach {name nf drain} $devices {
        set strips [dict get $result $name strips]
        set ytrack [dict get $result track $drain]
        foreach {xd xs} $strips {
            vwire metal2 $xd $y $ytrack 0.1
            via via2 $xd $ytrack
            dict lappend span $drain $xd
            if {$xs ne ""} {
                vwire metal2 $xs $y $rail 0.1
                via via1 $xs $rail
            }
        }
        if {$drain eq $gate} {
            set x0 [lindex $strips 0]
            rect metal1 [expr {$x0 - 0.15}] [expr {[dict get $result $name top] - 0.1}] [expr {$x0 + 0.15}] [expr {$bar + 0.08}]
        }
    }
    dict for {net xs} $span {
        hwire metal3 [dict get $result track $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    if {$tap} {
        tap $kind $rail [expr {$left - 0.3}] [expr {$right + 0.3}]
    } else {
        hwire metal1 $rail $left $right
    }
    if {$kind eq "pmos"} {
        set low [expr {min($rail - 0.5, $y - $w / 2.0 - 0.5)}]
        rect nwell [expr {$left - 0.6}] $low [expr {$right + 0.6}] [expr {$y + $w / 2.0 + 0.6}]
    }
    dict set result right $right
    units $units
    return $result
}

# High-ohmic resistor of segments of the kit's rhigh or rppd side by side from x, their bodies
# from y up, joined at alternate ends on metal1. The total length is split evenly and must
# give a segment on the 10 nm grid. Returns the two ends on metal1 as x y pairs, the first
# at the bottom of the first segment.
proc blocks::resistor {kind w total segments x y {space 0.3}} {
    variable shape
    set units [microns]
    set l [expr {double($total) / $segments}]
    if {abs($l * 100.0 - round($l * 100.0)) > 1e-6} {
        error "resistor segment of $l um is off the 10 nm grid"
    }
    set l [expr {round($l * 100.0) / 100.0}]
    set parent [cellname list window]
    set child [name blocks_${kind}_w${w}_l$l]
    if {![info exists shape($child)]} {
        load $child -silent
        box values 0 0 0 0
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [list w $w l $l guard 0 bar 0 vias 0 doports 0]]
        set shape($child) $l
        load $parent
    }
    set pitch [expr {$w + $space}]
    set head [expr {$l / 2.0 + 0.28}]
    set yc [expr {$y + $l / 2.0}]
    set half [expr {$w / 2.0 - 0.02}]
    for {set i 0} {$i < $segments} {incr i} {
        set xs [expr {$x + $w / 2.0 + $i * $pitch}]
        box values ${xs}um ${yc}um ${xs}um ${yc}um
        getcell $child child 0 0
        if {$i > 0} {
            set yj [expr {$yc + ($i % 2 ? 1 : -1) * $head}]
            rect metal1 [expr {$xs - $pitch - $half}] [expr {$yj - 0.12}] [expr {$xs + $half}] [expr {$yj + 0.12}]
        }
    }
    # the two ends get metal1 of the joins' size, for its minimum area
    set ends [list [list [expr {$x + $w / 2.0}] [expr {$yc - $head}]] \
        [list $xs [expr {$yc + ($segments % 2 ? 1 : -1) * $head}]]]
    foreach end $ends {
        lassign $end xe ye
        rect metal1 [expr {$xe - $half}] [expr {$ye - 0.12}] [expr {$xe + $half}] [expr {$ye + 0.12}]
    }
    units $units
    return $ends
}

# via4 or TopVia1 (via5) on its own pads, from metal4 up
proc blocks::upper_via {cut x y} {
    if {$cut eq "via4"} {
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } elseif {$cut eq "via5"} {
        rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    } else {
        error "no upper via $cut"
    }
}

# MIM capacitor of count by count cap_cmim devices, each side um square, centred on x y.
# The bottom plates share one Metal5 sheet and the top plates one TopMetal1 sheet, so the
# array has two terminals. The kit allows at most 5625 um2 of MIM in one device (MIM.g).
# Returns the Metal5 and TopMetal1 boxes.
proc blocks::mim {side count x y} {
    variable shape
    set units [microns]
    set parent [cellname list window]
    set child [name blocks_cmim_w$side]
    if {![info exists shape($child)]} {
        load $child -silent
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
        set shape($child) $side
        load $parent
    }
    # MIM.b spacing between devices, and the generator's 0.6 um of Metal5 and 0.2 um of contact margin
    set pitch [expr {$side + 0.6}]
    set first [expr {-($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set xc [expr {$x + $first + $i * $pitch}]
            set yc [expr {$y + $first + $j * $pitch}]
            box values ${xc}um ${yc}um ${xc}um ${yc}um
            getcell $child child 0 0
        }
    }
    set half [expr {($count - 1) * $pitch / 2.0 + $side / 2.0}]
    set bottom [list [expr {$x - $half - 0.6}] [expr {$y - $half - 0.6}] [expr {$x + $half + 0.6}] [expr {$y + $half + 0.6}]]
    set top [list [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]]
    rect metal5 {*}$bottom
    rect metal6 {*}$top
    units $units
    return [dict create bottom $bottom top $top]
}

# port label at one point, for the flattened cell
proc blocks::pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}
