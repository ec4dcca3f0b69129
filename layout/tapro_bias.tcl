# Magic drawing of tapro_bias, the beta multiplier, the Vgs/R cell and the output diode

# PMOS row from the left: name, w, l and fingers as in spice/tapro_bias.spice, then drain, gate and source
set pmos_row {
    p3   8    1     2   vbp   vbp  avdd
    p4   8    1     2   core  vbp  avdd
    ob   4    1     1   vbn   vbp  avdd
    ck   1    1     1   cb    vbp  avdd
    c3   16   1     4   cc    cc   avdd
    c4   16   1     4   cb    cc   avdd
    oc   40   1     10  vbn   cc   avdd
    tail 16   1     4   tail  cc   avdd
    m    56   1     14  vbn   vg   tail
    dump 56   1     14  vss   core tail
    ps   0.3  4     1   sn    enb  avdd
    cpo  1    0.13  1   cc    en   avdd
    po   1    0.13  1   vbp   en   avdd
    pi   1    0.13  1   enb   en   avdd
}
# NMOS row from the left, in the same form
set nmos_row {
    n1   4    1     1   core  core vss
    n2   16   1     4   vbp   core rs
    nd   8    1     2   sn    core vss
    ns   0.5  1     1   vbp   sn   vss
    nk   0.5  0.13  1   sn    enb  vss
    c1   8    1     2   cb    ca   vss
    c2   16   0.5   4   cc    cb   ca
    od   16   1     4   vbn   vbn  vss
    rs   0.5  0.13  1   vgs   en   vss
    cno  1    0.13  1   cb    enb  vss
    no   1    0.13  1   vbn   enb  vss
    ni   0.5  0.13  1   enb   en   vss
}
# resistors from the left: kind, w, length, segments, and the nets at the first and last end
# The divider runs from rp up to rt. The fewest segments that split rp's 651 um on the 10 nm grid
# and stay below the well tap are 28 of 23.25 um, and rb takes two segments, as one would short.
set resistors {
    r    rppd   1    30    2   rs   vss
    rc   rppd   1    86.5  5   ca   vss
    rp   rppd   0.5  651   28  vgs  vgp
    rb   rhigh  0.5  18    2   vgp  vg
    rt   rhigh  0.5  299   13  vg   avdd
}

# Nets of the two track channels in the order first met, the supplies aside. The upper channel
# serves the PMOS row, the lower one the NMOS row and the resistors' ends.
proc channel_nets {rows resistors} {
    set found {}
    foreach row $rows {
        foreach {name w l nf drain gate source} $row {lappend found $drain $gate $source}
    }
    foreach {name kind w length segments first last} $resistors {lappend found $first $last}
    set nets {}
    foreach net $found {
        if {$net ni {avdd vss} && $net ni $nets} {lappend nets $net}
    }
    return $nets
}
set upper_nets [channel_nets [list $pmos_row] {}]
set lower_nets [channel_nets [list $nmos_row] $resistors]
set shared_nets [lmap net $upper_nets {expr {$net in $lower_nets ? $net : [continue]}}]

proc widest {row} {
    set widest 0.0
    foreach {name w l nf drain gate source} $row {set widest [expr {max($widest, double($w) / $nf)}]}
    return $widest
}

# rows, taps, tracks and the resistors' lower ends by centre y in um, from the widest finger of each row
set pmos_y 0.0
set pmos_half [expr {[widest $pmos_row] / 2}]
set well_tap [expr {$pmos_y + $pmos_half + 1.0}]
set upper_track [expr {$pmos_y - $pmos_half - 1.0}]
set middle_tap [expr {$upper_track - 0.6 * ([llength $upper_nets] - 1) - 0.9}]
set nmos_half [expr {[widest $nmos_row] / 2}]
set nmos_y [expr {$middle_tap - 0.7 - $nmos_half}]
set lower_track [expr {$nmos_y - $nmos_half - 0.8}]
set resistor_end [expr {$lower_track - 0.6 * ([llength $lower_nets] - 1) - 0.1}]
set bottom_tap [expr {$resistor_end - 1.3}]
set left [expr {-1.2 - 0.8 * [llength $shared_nets]}]

source [file join [file dirname [info script]] blocks.tcl]
units microns
set cell tapro_bias
file mkdir build/layout
file delete -force build/layout/$cell.mag build/layout/$cell.gds

set i 0
foreach net $upper_nets {
    set tracky($net,1) [expr {$upper_track - 0.6 * $i}]
    incr i
}
set i 0
foreach net $lower_nets {
    set tracky($net,2) [expr {$lower_track - 0.6 * $i}]
    incr i
}
set i 0
foreach net $shared_nets {
    set riser($net) [expr {-1.0 - 0.8 * $i}]
    incr i
}

# via to a track, whose extent is kept to paint it at the end
proc track {net channel x} {
    global trackx tracky
    lappend trackx($net,$channel) $x
    blocks::via via2 $x $tracky($net,$channel)
}

# metal2 from a device's stripe to a track, or by via1 to the tap of its supply. A PMOS drain on
# vss crosses the upper channel to the middle tap.
proc stripe_to {x y net channel} {
    global tracky well_tap middle_tap
    if {$net in {avdd vss}} {
        set tap [expr {$net eq "avdd" ? $well_tap : $middle_tap}]
        blocks::vwire metal2 $x $y $tap 0.1
        blocks::via via1 $x $tap
    } else {
        blocks::vwire metal2 $x $y $tracky($net,$channel) 0.1
        track $net $channel $x
    }
}

# A row of devices side by side with their gate contacts below. Sources sit at the even stripes
# and drains at the odd ones, as the schematic's junction areas assume. Each gate bar runs to a
# drop 0.6 um right of the device's last stripe. Returns the row's right edge.
proc row {kind devices y channel} {
    set x 0
    foreach {name w l nf drain gate source} $devices {
        set finger [expr {double($w) / $nf}]
        set pitch [expr {$l + 0.38}]
        set d [blocks::device $kind $finger $l $nf -1 100 [expr {$x + $nf * $pitch / 2.0}] $y]
        set stripes [dict get $d strips]

        # A finger under 0.4 um leaves its stripes short of the metal1 minimum area,
        # so they are lengthened on the side away from the gate contacts.
        if {$finger < 0.4} {
            foreach xs $stripes {blocks::vwire metal1 $xs [expr {$y - 0.105}] [expr {$y + 0.3}]}
        }

        # sources and drains
        set k 0
        foreach xs $stripes {
            if {$k % 2} {
                stripe_to $xs $y $drain $channel
            } else {
                stripe_to $xs $y $source $channel
            }
            incr k
        }

        # gate bar and drop
        set last [lindex $stripes end]
        set drop [expr {$last + 0.6}]
        set yc [dict get $d contact]
        blocks::rect metal1 [expr {[lindex [dict get $d gates] 0] - 0.125}] [expr {$yc - 0.08}] [expr {$drop + 0.15}] [expr {$yc + 0.08}]
        blocks::via via1 $drop $yc
        stripe_to $drop $yc $gate $channel
        set x [expr {$last + 1.2}]
    }
    return $x
}

load ${cell}_work -force

set pmos_right [row pmos $pmos_row $pmos_y 1]
set nmos_right [row nmos $nmos_row $nmos_y 2]

# resistor chains standing on the bottom tap, to the right of both rows
set x [expr {max($pmos_right, $nmos_right) + 1.0}]
set body [expr {$resistor_end + 0.28}]
foreach {name kind w length segments first last} $resistors {
    if {$body + double($length) / $segments + 0.4 > $well_tap - 0.35} {
        error "the segments of resistor $name reach the well tap"
    }
    # Both ends of a single segment lie at one x, where their drops to the tracks would meet.
    if {$segments == 1 && $first ni {avdd vss} && $last ni {avdd vss}} {
        error "resistor $name needs two segments or more"
    }
    set ends [blocks::resistor $kind $w $length $segments $x $body]
    set right [lindex $ends 1 0]
    foreach end $ends net [list $first $last] {
        lassign $end xe ye
        if {$net in {avdd vss}} {
            # supply ends go to their tap on metal1, along the chain's right side when they must pass it
            set target [expr {$net eq "vss" ? $bottom_tap : $well_tap}]
            if {($net eq "vss") != ($ye > $resistor_end + 1.0)} {
                blocks::vwire metal1 $xe $ye $target
            } else {
                set side [expr {$right + $w / 2.0 + 0.4}]
                blocks::hwire metal1 $ye $xe $side
                blocks::vwire metal1 $side $ye $target
                set right $side
            }
        } else {
            blocks::rect metal2 [expr {$xe - 0.2}] [expr {$ye - 0.2}] [expr {$xe + 0.2}] [expr {$ye + 0.2}]
            blocks::via via1 $xe $ye
            blocks::vwire metal2 $xe $ye $tracky($net,2) 0.15
            track $net 2 $xe
        }
    }
    set x [expr {$right + 1.0}]
}
set right [expr {$x - 0.6}]

# tracks, and risers on metal4 that join the two channels
foreach net $shared_nets {
    set xr $riser($net)
    foreach channel {1 2} {
        set y $tracky($net,$channel)
        blocks::via via3 $xr $y
        blocks::hwire metal3 $y $xr [tcl::mathfunc::max {*}$trackx($net,$channel)]
    }
    blocks::vwire metal4 $xr $tracky($net,1) $tracky($net,2)
}
foreach net [concat $upper_nets $lower_nets] {
    if {$net in $shared_nets} continue
    set channel [expr {$net in $upper_nets ? 1 : 2}]
    set xs [lsort -real $trackx($net,$channel)]
    blocks::hwire metal3 $tracky($net,$channel) [lindex $xs 0] [lindex $xs end]
}

# well tap for avdd, substrate taps for vss joined down the left side
blocks::rect nwell [expr {$left - 0.4}] [expr {$pmos_y - $pmos_half - 0.5}] [expr {$pmos_right - 0.5}] [expr {$well_tap + 0.5}]
blocks::tap pmos $well_tap $left [expr {$pmos_right - 0.9}]
blocks::hwire metal1 $well_tap [expr {$left + 0.15}] [expr {$right - 0.15}]
blocks::tap nmos $middle_tap $left [expr {max($pmos_right, $nmos_right) - 0.9}]
blocks::tap nmos $bottom_tap $left $right
blocks::vwire metal1 [expr {$left + 0.15}] $middle_tap $bottom_tap

# flat cell for extraction and GDS, with its ports labelled on its own metal
flatten $cell
load $cell
interp alias {} pin {} blocks::pin
pin avdd metal1 0 $well_tap
pin vss metal1 0 $middle_tap
foreach net {en vbn vbp} {
    pin $net metal3 [expr {$riser($net) + 0.5}] $tracky($net,1)
}

select top cell
puts "$cell bounding box [box values]"
cd build/layout
save $cell
gds write $cell
quit -noprompt
