# Magic drawing of tapro_bands, the static legs, the V-to-I and the fast start

# name kind w l fingers drain gate source, as in spice/tapro_bands.spice
set devices {
    pe   pmos  1      0.13  1   enb    en     avdd
    ne   nmos  0.5    0.13  1   enb    en     vss
    p0   pmos  2      0.13  1   b0b    b0     avdd
    n0   nmos  1      0.13  1   b0b    b0     vss
    p1   pmos  2      0.13  1   b1b    b1     avdd
    n1   nmos  1      0.13  1   b1b    b1     vss
    p2   pmos  2      0.13  1   b2b    b2     avdd
    n2   nmos  1      0.13  1   b2b    b2     vss
    pa   pmos  2      0.13  1   active enb    avdd
    na   nmos  1      0.13  1   active enb    vss
    nb   nmos  14     1     4   pd     vbn    vss
    ds   pmos  16     2     4   pd     pd     sds
    sds  pmos  19.2   0.13  4   sds    enb    avdd
    ct   nmos  6      8     1   vss    timer  vss
    tr   nmos  1      0.13  1   timer  enb    vss
    f1   pmos  2      0.13  1   nf     timer  avdd
    f2   pmos  2      0.13  1   trip   enb    nf
    f3   nmos  0.5    0.13  1   trip   timer  vss
    f4   nmos  0.5    0.13  1   trip   enb    vss
    h1   nmos  1      0.5   1   trip   timer  hold
    h2   nmos  1      0.13  1   hold   tripb  vss
    ti   pmos  2      0.13  1   tripb  trip   avdd
    tn   nmos  1      0.13  1   tripb  trip   vss
    gi   pmos  4      0.13  1   fast   tripb  avdd
    gn   nmos  2      0.13  1   fast   tripb  vss
    fi   pmos  4      0.13  1   fastb  fast   avdd
    fn   nmos  2      0.13  1   fastb  fast   vss
    nbb  nmos  336    1     96  boost  nbg    vss
    gnb  nmos  2      0.13  1   vbn    fast   nbg
    gno  nmos  1      0.13  1   nbg    fastb  vss
    db   pmos  384    2     96  boost  boost  sdb
    sdb  pmos  460.8  0.13  96  sdb    fastb  avdd
    join nmos  48     0.13  12  pd     fast   boost
    park pmos  4      0.13  1   boost  fast   avdd
    byp  nmos  24     0.13  6   pd     fast   ps
    byq  pmos  48     0.13  12  pd     fastb  ps
    nv   nmos  40     0.5   10  pv     vctrl  sv
    nse  nmos  16     0.13  4   sv     active sr
    dv   pmos  144    1     36  pv     pv     sdv
    sdv  pmos  216    0.13  54  sdv    enb    avdd
    pod  pmos  1      0.13  1   pd     active avdd
    pov  pmos  1      0.13  1   pv     active avdd
    nto  nmos  2      0.13  1   tune   enb    vss
    s5   pmos  200    2     50  tune   ps     s5
    ss5  pmos  240    0.13  60  s5     enb    avdd
    v5   pmos  120    1     30  tune   pv     v5
    sv5  pmos  180    0.13  45  v5     enb    avdd
    s0   pmos  40     2     10  d0     ps     s0
    ss0  pmos  48     0.13  12  s0     enb    avdd
    t0   nmos  32     0.13  8   d0     b0     tune
    u0   nmos  4      0.13  1   d0     b0b    vss
    q0   pmos  32     0.13  8   d0     b0b    tune
    v0   pmos  24     1     6   tune   pv     v0
    sv0  pmos  36     0.13  9   v0     b0b    avdd
    s1   pmos  80     2     20  d1     ps     s1
    ss1  pmos  96     0.13  24  s1     enb    avdd
    t1   nmos  64     0.13  16  d1     b1     tune
    u1   nmos  8      0.13  2   d1     b1b    vss
    q1   pmos  64     0.13  16  d1     b1b    tune
    v1   pmos  48     1     12  tune   pv     v1
    sv1  pmos  72     0.13  18  v1     b1b    avdd
    s2   pmos  160    2     40  d2     ps     s2
    ss2  pmos  192    0.13  48  s2     enb    avdd
    t2   nmos  128    0.13  32  d2     b2     tune
    u2   nmos  16     0.13  4   d2     b2b    vss
    q2   pmos  128    0.13  32  d2     b2b    tune
    v2   pmos  96     1     24  tune   pv     v2
    sv2  pmos  144    0.13  36  v2     b2b    avdd
    nt   nmos  124    1     31  tune   tune   vss
}
# name kind w length segments ends, as in spice/tapro_bands.spice
set resistors {
    rf   rhigh  0.5  250  20  pd  ps
    rt   rhigh  0.5  250  20  active  timer
    rv   rppd   4    14   1   sr  vss
}
# MIM side and count a side, for cf between ps (top plate) and avdd
set capacitor {55 2}

# Rows from the top, each with the net of its tap, which is also its devices' body. A device
# named in two rows is split between them, half its fingers in each.
set rows {
    pmos avdd {s5}
    pmos avdd {s2 s0}
    pmos avdd {s1 ds dv}
    pmos avdd {v5 v0 v1 v2}
    pmos avdd {ss5 ss2 ss1 ss0 sds sdv}
    pmos avdd {sv5 sv0 sv1 sv2 sdb}
    pmos avdd {db}
    pmos avdd {db}
    pmos avdd {q0 q1 q2 park pod pov pe pa p0 p1 p2 f1 f2 ti gi fi}
    pmos pd {byq}
    nmos vss {t0 t1 t2 u0 u1 u2 byp join nto ne na n0 n1 n2 tr f3 f4 h1 h2 tn gn fn gnb gno}
    nmos vss {nbb nv nse nb}
    nmos vss {nbb nt}
    nmos vss {rf rt rv ct}
}

source [file join [file dirname [info script]] blocks.tcl]
foreach name {rect via hwire vwire} {interp alias {} $name {} blocks::$name}
units microns
set cell tapro_bands
file mkdir build/layout
# a failed run must leave no old cell behind for make to find
file delete -force build/layout/$cell.mag build/layout/$cell.gds

foreach {name kind w l nf drain gate source} $devices {
    set size($name) [list $kind $w $l $nf]
    set nets($name) [list $drain $gate $source]
}
foreach {name kind w l segments first second} $resistors {
    set size($name) [list $kind $w $l $segments]
    set nets($name) [list $first $second]
}
foreach {kind supply names} $rows {
    foreach name $names {incr parts($name)}
}
# The kit's generator draws no contacts on a finger off the 10 nm grid
foreach name [array names parts] {
    lassign $size($name) kind w l nf
    if {$kind in {rhigh rppd}} continue
    if {$nf % $parts($name)} {error "$name has $nf fingers, which $parts($name) rows can't share"}
    if {abs(100.0 * $w / $nf - round(100.0 * $w / $nf)) > 1e-6} {error "$name has fingers off the 10 nm grid"}
}

# Each connection is a metal2 drop from x y to a track of its row, kept to draw the
# tracks once all rows are placed. A short drop is lengthened for the Metal2 minimum area.
proc drop {net row x y} {
    global tracks track_y
    set target $track_y($row,$net)
    if {abs($target - $y) < 0.6} {
        # a full-width bar, since a narrow wire between two close pads leaves a notch (M2.b)
        vwire metal2 $x [expr {$target > $y ? $target - 0.6 : $target + 0.6}] $target
    } else {
        vwire metal2 $x $y $target 0.1
    }
    via via2 $x $target
    lappend tracks($row,$net) $x
}

# source or drain strips of a device onto the supply rail or a track
proc strips {strips parity net supply row y rail} {
    for {set k $parity} {$k < [llength $strips]} {incr k 2} {
        set x [lindex $strips $k]
        if {$net eq $supply} {
            vwire metal2 $x $y $rail 0.1
            via via1 $x $rail
        } else {
            drop $net $row $x $y
        }
    }
}

load ${cell}_work -force

# Rows and their channels
set tap_gap 0.55
set track_pitch 0.6
set ytap 0
set right 0
set row 0
set rails {}
foreach {kind supply names} $rows {
    set top [expr {$ytap - 0.15 - $tap_gap}]
    # one track for each net of the row but the supply, in the order met
    set row_nets {}
    if {$supply ni {avdd vss}} {lappend row_nets $supply}
    foreach name $names {
        foreach net $nets($name) {
            if {$net ne $supply && $net ni $row_nets} {lappend row_nets $net}
        }
    }
    set k 0
    foreach net $row_nets {
        set track_y($row,$net) [expr {$ytap - 0.6 - $track_pitch * $k}]
        lappend channels($net) $row
        incr k
    }
    set bottom [expr {$ytap - 0.6 - $track_pitch * ($k - 1) - 0.15}]

    set x 0.3
    foreach name $names {
        lassign $size($name) type w l nf
        if {$type in {rhigh rppd}} {
            # resistor bodies hang 1.5 um under the tap, their pSD clear of its diffusion
            lassign $nets($name) first second
            set pitch [expr {$w + 0.3}]
            set ybody [expr {$ytap - 1.65 - double($l) / $nf}]
            set ends [blocks::resistor $type $w $l $nf $x $ybody]
            foreach end $ends net [list $first $second] {
                lassign $end xe ye
                if {$net eq $supply} {
                    vwire metal1 $xe $ye $ytap
                } else {
                    via via1 $xe $ye
                    drop $net $row $xe $ye
                }
                set bottom [expr {min($bottom, $ye - 0.3)}]
            }
            set x [expr {$x + $nf * $pitch - 0.3 + 1.2}]
            continue
        }
        set fingers [expr {$nf / $parts($name)}]
        set finger [expr {round(1000.0 * $w / $nf) / 1000.0}]
        set pitch [expr {$l + 0.38}]
        lassign $nets($name) drain gate source
        set yc [expr {$top - $finger / 2.0}]
        set d [blocks::device $type $finger $l $fingers -1 1 [expr {$x + $fingers * $pitch / 2.0}] $yc]
        set strips [dict get $d strips]
        strips $strips 0 $drain $supply $row $yc $ytap
        strips $strips 1 $source $supply $row $yc $ytap
        # gate bar to a drop right of the last strip
        set bar [dict get $d contact]
        set xg [expr {[lindex $strips end] + 0.6}]
        rect metal1 [expr {[lindex [dict get $d gates] 0] - 0.125}] [expr {$bar - 0.08}] [expr {$xg + 0.15}] [expr {$bar + 0.08}]
        via via1 $xg $bar
        drop $gate $row $xg $bar
        set bottom [expr {min($bottom, $bar - 0.3)}]
        set x [expr {[lindex $strips end] + 1.2}]
    }
    set row_right($row) [expr {$x - 0.9}]
    set right [expr {max($right, $row_right($row))}]
    blocks::tap $kind $ytap -0.3 $row_right($row)
    if {$supply in {avdd vss}} {
        lappend rails $supply $ytap $row_right($row)
    } else {
        # a tap on a signal net drops to its track left of the row
        hwire metal1 $ytap -0.6 0
        via via1 -0.6 $ytap
        drop $supply $row -0.6 $ytap
    }
    set row_top($row) [expr {$ytap + 0.15}]
    set row_bottom($row) $bottom
    set row_kind($row) $kind
    set row_well($row) $supply
    incr row
    set ytap [expr {$bottom - 0.75}]
    # wells apart from substrate taps, and wells on two nets 1.8 um apart (NW.b1)
    lassign [lrange $rows [expr {3 * $row}] [expr {3 * $row + 1}]] next_kind next_supply
    if {$kind eq "pmos" && $next_kind eq "nmos"} {
        set ytap [expr {$ytap - 1.2}]
    } elseif {$kind eq "pmos" && $next_supply ne $supply} {
        set ytap [expr {$ytap - 2.0}]
    }
}
set rows_bottom $bottom

# One n-well over the PMOS rows on avdd and their well taps, which come first, and one for
# each PMOS row on another net
set pmos_rows {}
for {set r 0} {$r < $row} {incr r} {
    if {$row_kind($r) ne "pmos"} continue
    if {$row_well($r) eq "avdd"} {
        lappend pmos_rows $r
    } else {
        rect nwell -0.9 [expr {$row_bottom($r) - 0.3}] [expr {$row_right($r) + 0.6}] [expr {$row_top($r) + 0.4}]
    }
}
rect nwell -0.9 [expr {$row_bottom([lindex $pmos_rows end]) - 0.3}] [expr {$right + 0.6}] [expr {$row_top(0) + 0.4}]

# Risers on metal4 left of the rows join a net's tracks in its rows. Nets share a column
# where their spans leave 1 um between them. ps runs on to the MIM's top plate above the rows.
set columns {}
set column_x {}
foreach net [lsort [array names channels]] {
    set ys {}
    foreach r $channels($net) {lappend ys $track_y($r,$net)}
    if {[llength $ys] < 2 && $net ne "ps"} continue
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net eq "ps"} {set high 1e9}
    set placed -1
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set free 1
        foreach span [lindex $columns $c] {
            lassign $span a b
            if {$low < $b + 1.0 && $a < $high + 1.0} {set free 0}
        }
        if {$free} {set placed $c; break}
    }
    if {$placed < 0} {
        lappend columns {}
        set placed [expr {[llength $columns] - 1}]
    }
    lset columns $placed [concat [lindex $columns $placed] [list [list $low $high]]]
    set riser($net) [expr {-1.2 - 0.6 * $placed}]
    set riser_span($net) [list $low $high]
}
set left [expr {-1.2 - 0.6 * ([llength $columns] - 1) - 0.6}]

# Tracks, each from its riser to its last drop
foreach key [array names tracks] {
    lassign [split $key ,] r net
    set xs $tracks($key)
    set y $track_y($r,$net)
    if {[info exists riser($net)]} {
        lappend xs $riser($net)
        via via3 $riser($net) $y
    }
    # a track with one drop still needs the Metal3 minimum area (M3.d)
    set x1 [tcl::mathfunc::min {*}$xs]
    hwire metal3 $y $x1 [tcl::mathfunc::max [expr {$x1 + 0.3}] {*}$xs]
}
foreach net [array names riser] {
    lassign $riser_span($net) low high
    if {$net ne "ps"} {vwire metal4 $riser($net) $low $high}
}

# Supply straps on metal2 right of the rows, tied to every rail
set strap(vss) [expr {$right + 1.2}]
set strap(avdd) [expr {$right + 1.8}]
foreach {supply y x} $rails {
    hwire metal1 $y $x $strap($supply)
    via via1 $strap($supply) $y
    lappend strap_y($supply) $y
}
foreach supply {vss avdd} {
    vwire metal2 $strap($supply) [tcl::mathfunc::min {*}$strap_y($supply)] [tcl::mathfunc::max {*}$strap_y($supply)]
}

# MIM over the rows, its Metal5 sheet on avdd through stacks at every well tap
lassign $capacitor side count
set span [expr {$count * ($side + 0.6) + 0.6}]
set xm [expr {$strap(avdd) + 1.0 - $span / 2.0}]
set ym [expr {($row_top(0) + $rows_bottom) / 2.0}]
set plates [blocks::mim $side $count $xm $ym]
foreach y $strap_y(avdd) {
    via via2 $strap(avdd) $y
    rect metal3 [expr {$strap(avdd) - 0.2}] [expr {$y - 0.2}] [expr {$strap(avdd) + 0.2}] [expr {$y + 0.2}]
    via via3 $strap(avdd) $y
    blocks::upper_via via4 $strap(avdd) $y
}

# ps up its riser to a Metal5 island above the MIM, and over on TopMetal1 to the top plate
set xp $riser(ps)
set yp [expr {[lindex [dict get $plates bottom] 3] + 1.5}]
vwire metal4 $xp [lindex $riser_span(ps) 0] $yp
blocks::upper_via via4 $xp $yp
blocks::upper_via via5 $xp $yp
# flush with the plate's left edge, which leaves no TopMetal1 notch (TM1.b)
set xt [expr {max($xp, [lindex [dict get $plates top] 0] + 0.82)}]
hwire metal6 $yp $xp $xt 0.82
vwire metal6 $xt [lindex [dict get $plates top] 3] $yp 0.82

# flat cell for extraction and GDS, with the ports labelled on its own metal
flatten $cell
load $cell
interp alias {} pin {} blocks::pin
foreach supply {avdd vss} {pin $supply metal2 $strap($supply) [lindex $strap_y($supply) 0]}
foreach net {en vctrl vbn b0 b1 b2 tune} {
    set r [lindex $channels($net) 0]
    set x [tcl::mathfunc::max {*}$tracks($r,$net)]
    pin $net metal3 $x $track_y($r,$net)
}

select top cell
puts "$cell bounding box [box values]"
cd build/layout
save $cell
gds write $cell
quit -noprompt
