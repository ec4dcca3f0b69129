# Magic drawing of tapro_bias, the beta multiplier and the Vgs/R cell

# name kind w l fingers, as in spice/tapro_bias.spice
set sizes {
    p3   pmos  8     1     2
    p4   pmos  8     1     2
    c3   pmos  8     1     2
    c4   pmos  8     1     2
    oc   pmos  13.2  1     4
    ck   pmos  0.5   1     1
    ps   pmos  0.3   4     1
    cpo  pmos  1     0.13  1
    po   pmos  1     0.13  1
    pi   pmos  1     0.13  1
    n1   nmos  4     1     1
    n2   nmos  16    1     4
    nd   nmos  8     1     2
    c1   nmos  4     1     1
    c2   nmos  8     0.5   2
    od   nmos  4     1     1
    ns   nmos  0.5   1     1
    nk   nmos  0.5   0.13  1
    cno  nmos  1     0.13  1
    no   nmos  1     0.13  1
    ni   nmos  0.5   0.13  1
}
# resistors: w, segment length, segment count and the net at the chain's start (30 um and 173 um)
set resistors {
    r   1  15    2   rs
    rc  1  17.3  10  ca
}

foreach {name kind w l nf} $sizes {set size($name) [list $kind $w $l $nf]}
source [file join [file dirname [info script]] blocks.tcl]
units microns
set cell tapro_bias
file mkdir build/layout

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# via pads of 0.3 um around a 0.2 um cut region
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} {via via1 metal1 metal2 $x $y}
proc via2 {x y} {via via2 metal2 metal3 $x $y}
proc via3 {x y} {via via3 metal3 metal4 $x $y}

# metal1 to metal3, with a larger metal2 landing for its minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
}

# horizontal and vertical wires of width 0.3 um on their centre line
proc hwire {layer y x1 x2} {rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]}
proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Each device is drawn at the origin of its own cell and placed by the centre of
# its channel, with gate contacts on one side only (side 1 top, -1 bottom).
# The finger pitch (l + 0.38 um), the gate contact offset (w/2 + 0.22 um) and the
# 0.095 um shift of a one-sided device follow the kit generator's rules.
proc mos {name x y side} {
    global size dev cell
    lassign $size($name) kind w l nf
    set finger [expr {double($w) / $nf}]
    load ${cell}_$name -force
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $finger l $l nf $nf guard 0 doports 0 viagate 0 \
             topc [expr {$side > 0}] botc [expr {$side < 0}]]]
    load ${cell}_work
    set origin [expr {$y + $side * 0.095}]
    box values $x $origin $x $origin
    getcell ${cell}_$name child 0 0
    set pitch [expr {$l + 0.38}]
    set dev($name,x0) [expr {$x - $nf * $pitch / 2.0}]
    set dev($name,pitch) $pitch
    set dev($name,nf) $nf
    set dev($name,y) $y
    set dev($name,gate) [expr {$finger / 2.0 + 0.22}]

    # A finger under 0.4 um leaves its strips short of the metal1 minimum area,
    # so they are lengthened on the side away from the gate contacts.
    if {$finger < 0.4} {
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [strip $name $k]
            set ends [list [expr {$y + $side * 0.105}] [expr {$y - $side * 0.3}]]
            rect metal1 [expr {$xs - 0.15}] [tcl::mathfunc::min {*}$ends] [expr {$xs + 0.15}] [tcl::mathfunc::max {*}$ends]
        }
    }
}

# x of strip k, drains at even k and sources at odd k
proc strip {name k} {
    global dev
    return [expr {$dev($name,x0) + $k * $dev($name,pitch)}]
}

# strips of one kind carried on metal2 to y, with a via of the given kind there
proc strips {name parity y viaproc} {
    global dev
    for {set k $parity} {$k <= $dev($name,nf)} {incr k 2} {
        set x [strip $name $k]
        vwire metal2 $x $dev($name,y) $y 0.1
        $viaproc $x $y
    }
}

# gate bar on metal1 over the top or bottom gate contacts, from x1 to x2
proc gatebar {name side x1 x2} {
    global dev
    set yc [expr {$dev($name,y) + $side * $dev($name,gate)}]
    rect metal1 $x1 [expr {$yc - 0.08}] $x2 [expr {$yc + 0.08}]
    return $yc
}
proc gatex {name k} {
    global dev
    return [expr {$dev($name,x0) + ($k + 0.5) * $dev($name,pitch)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# connection to a track, whose extent is kept to paint it at the end
proc track {net channel x} {
    global trackx tracky
    lappend trackx($net,$channel) $x
    via2 $x $tracky($net,$channel)
}

# strips of one kind carried on metal2 down to a track
proc strips_to {name parity net channel} {
    global dev tracky
    for {set k $parity} {$k <= $dev($name,nf)} {incr k 2} {
        set x [strip $name $k]
        vwire metal2 $x $dev($name,y) $tracky($net,$channel) 0.1
        track $net $channel $x
    }
}

load ${cell}_work -force

# rows and tracks of centre y
set ntap_y 3.0
set pmos_row 0
set ptap_y -8.1
set nmos_row -10.8
set ptap_low_y -19.9
set nets {vbp core cc cb vbn sn enb en rs ca}
set i 0
foreach net [lrange $nets 0 7] {
    set tracky($net,1) [expr {-3.0 - 0.6 * $i}]
    set riser($net) [expr {-1.0 - 0.8 * $i}]
    incr i
}
set i 0
foreach net $nets {
    set tracky($net,2) [expr {-13.6 - 0.6 * $i}]
    incr i
}

# PMOS row: drains and gates down to the upper tracks, sources up to the well tap.
# Each gate bar runs to a drop 0.6 um right of the device's last strip.
set x 0
foreach {name drain gate} {
    p3 vbp vbp  p4 core vbp  c3 cc cc  c4 cb cc  oc vbn cc
    ck cb vbp  ps sn enb  cpo cc en  po vbp en  pi enb en
} {
    lassign $size($name) kind w l nf
    set pitch [expr {$l + 0.38}]
    mos $name [expr {$x + $nf * $pitch / 2.0}] $pmos_row -1
    strips_to $name 0 $drain 1
    strips $name 1 $ntap_y via1
    set drop [expr {[strip $name $nf] + 0.6}]
    set yc [gatebar $name -1 [expr {[gatex $name 0] - 0.125}] [expr {$drop + 0.15}]]
    via1 $drop $yc
    vwire metal2 $drop $yc $tracky($gate,1) 0.1
    track $gate 1 $drop
    set x [expr {[strip $name $nf] + 1.2}]
}
set pmos_right $x

# NMOS row: drains, gates, and the sources of n2 and c2 down to the lower tracks,
# other sources up to the substrate tap
set x 0
foreach {name drain gate source} {
    n1 core core vss  n2 vbp core rs  nd sn core vss  c1 cb ca vss  c2 cc cb ca
    od vbn vbn vss  ns vbp sn vss  nk sn enb vss  cno cb enb vss  no vbn enb vss
    ni enb en vss
} {
    lassign $size($name) kind w l nf
    set pitch [expr {$l + 0.38}]
    mos $name [expr {$x + $nf * $pitch / 2.0}] $nmos_row -1
    strips_to $name 0 $drain 2
    if {$source eq "vss"} {
        strips $name 1 $ptap_y via1
    } else {
        strips_to $name 1 $source 2
    }
    set drop [expr {[strip $name $nf] + 0.6}]
    set yc [gatebar $name -1 [expr {[gatex $name 0] - 0.125}] [expr {$drop + 0.15}]]
    via1 $drop $yc
    vwire metal2 $drop $yc $tracky($gate,2) 0.1
    track $gate 2 $drop
    set x [expr {[strip $name $nf] + 1.2}]
}

# resistors as series segments, joined at alternate ends, both ends at the bottom
set x [expr {max($pmos_right, $x) + 1.0}]
set right $x
foreach {name w l count net} $resistors {
    load ${cell}_$name -force
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 vias 0 doports 0]]
    load ${cell}_work
    set head [expr {$l / 2.0 + 0.28}]
    set y [expr {$tracky($net,2) + $head}]
    for {set i 0} {$i < $count} {incr i} {
        set xs [expr {$x + $i * 1.6}]
        box values $xs $y $xs $y
        getcell ${cell}_$name child 0 0
        if {$i > 0} {
            set yj [expr {$y + ($i % 2 ? 1 : -1) * $head}]
            rect metal1 [expr {$xs - 2.08}] [expr {$yj - 0.12}] [expr {$xs + 0.48}] [expr {$yj + 0.12}]
        }
    }
    stack $x $tracky($net,2)
    lappend trackx($net,2) $x
    set xs [expr {$x + ($count - 1) * 1.6}]
    vwire metal1 $xs $tracky($net,2) $ptap_low_y
    set right [expr {$xs + 0.8}]
    set x [expr {$xs + 2.0}]
}

# tracks, and risers on metal4 that join the two channels
foreach net [lrange $nets 0 7] {
    set x $riser($net)
    foreach channel {1 2} {
        set y $tracky($net,$channel)
        via3 $x $y
        hwire metal3 $y $x [tcl::mathfunc::max {*}$trackx($net,$channel)]
    }
    vwire metal4 $x $tracky($net,1) $tracky($net,2)
}
foreach net {rs ca} {
    set xs [lsort -real $trackx($net,2)]
    hwire metal3 $tracky($net,2) [lindex $xs 0] [lindex $xs end]
}

# well tap for avdd, substrate taps for vss joined down the left side
set left -7.6
rect nwell [expr {$left - 0.4}] -2.5 [expr {$pmos_right - 0.5}] [expr {$ntap_y + 0.5}]
foreach {y type contact x2} [list $ntap_y nsd nsc [expr {$pmos_right - 0.9}] \
        $ptap_y psd psc [expr {$pmos_right - 0.9}] $ptap_low_y psd psc $right] {
    rect $type $left [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$left + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    hwire metal1 $y [expr {$left + 0.15}] [expr {$x2 - 0.15}]
}
vwire metal1 [expr {$left + 0.15}] $ptap_y $ptap_low_y

# ports
pin avdd metal1 0 [expr {$ntap_y - 0.1}] 0 [expr {$ntap_y + 0.1}]
pin vss metal1 0 [expr {$ptap_y - 0.1}] 0 [expr {$ptap_y + 0.1}]
foreach net {en vbn vbp} {
    set x [expr {$riser($net) + 0.5}]
    pin $net metal3 $x $tracky($net,1) $x $tracky($net,1)
}

# flat cell for extraction and GDS
flatten $cell
load $cell
select top cell
puts "$cell bounding box [box values]"
cd build/layout
save $cell
gds write $cell
quit -noprompt
