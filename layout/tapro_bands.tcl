# Magic drawing of tapro_bands, the V-to-I and the binary band legs

# name kind w l fingers, as in spice/tapro_bands.spice
set sizes {
    pd   pmos  8    0.5   2
    pl0  pmos  8    0.5   2
    pl1  pmos  16   0.5   4
    pl2  pmos  32   0.5   8
    pl5  pmos  40   0.5   10
    sd   pmos  4    0.13  1
    sl0  pmos  4    0.13  1
    sl1  pmos  8    0.13  2
    sl2  pmos  16   0.13  4
    sl5  pmos  20   0.13  5
    pe   pmos  1    0.13  1
    p0   pmos  1    0.13  1
    p1   pmos  1    0.13  1
    p2   pmos  1    0.13  1
    po   pmos  1    0.13  1
    ne   nmos  0.5  0.13  1
    n0   nmos  0.5  0.13  1
    n1   nmos  0.5  0.13  1
    n2   nmos  0.5  0.13  1
    nto  nmos  1    0.13  1
    nse  nmos  2    0.13  1
    nv   nmos  4    0.5   1
    nb   nmos  2.5  1     1
    nt   nmos  8    0.26  2
}
# resistor w, segment length and segment count (160 um in all)
set resistor {0.5 20 8}

foreach {name kind w l nf} $sizes {set size($name) [list $kind $w $l $nf]}
source [file join [file dirname [info script]] blocks.tcl]
units microns
set cell tapro_bands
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

load ${cell}_work -force

# rows of centre y
set top_track 3.3
set mirror_row 0
set plate_up -2.9
set plate_down -3.7
set switch_row -6.4
set enb_track -9.5
set b0b_track -10.1
set b1b_track -10.7
set b2b_track -11.3
set ntap_y -12.2
set inverter_row -14.2
set pt_track -15.6
set tune_track -16.2
set enb_low_track -16.8
set en_track -17.4
set nmos_row -20
set sv_track -23.0
set sr_track -23.6
set ptap_y -24.4

# mirror row, the legs in order of size beside the diode
set x 0
foreach name {pd pl0 pl1 pl2 pl5} {
    set nf [lindex $size($name) 3]
    mos $name [expr {$x + $nf * 0.44}] $mirror_row 1
    set x [expr {$x + $nf * 0.88 + 1.2}]
}

# each switch under its leg
foreach {name leg} {sd pd sl0 pl0 sl1 pl1 sl2 pl2 sl5 pl5} {
    mos $name [expr {$dev($leg,x0) + $dev($leg,nf) * $dev($leg,pitch) / 2.0}] $switch_row -1
}

# inverters, po, and the NMOS row
foreach {p n x} {pe ne 2.9 p0 n0 5.9 p1 n1 11.5 p2 n2 18.0} {
    mos $p $x $inverter_row -1
    mos $n $x $nmos_row 1
}
mos po 20.0 $inverter_row -1
foreach {name x} {nto 21.5 nse 24.0 nv 26.5 nb 29.5 nt 33.0} {mos $name $x $nmos_row 1}

# mirror gates and the diode
set last [expr {$dev(pl5,nf) - 1}]
gatebar pd 1 [expr {[strip pd 0] - 0.15}] [expr {[gatex pl5 $last] + 0.125}]
rect metal1 [expr {[strip pd 0] - 0.15}] 1.8 [expr {[strip pd 0] + 0.15}] [expr {$dev(pd,gate) + 0.08}]

# mirror drains to pt and tune
strips pd 0 $top_track via2
foreach name {pl0 pl1 pl2 pl5} {strips $name 0 $top_track via2}
hwire metal3 $top_track -2.0 [strip pd 2]
hwire metal3 $top_track [strip pl0 0] 28.9

# leg sources to switch drains
foreach {name leg} {sd pd sl0 pl0 sl1 pl1 sl2 pl2 sl5 pl5} {
    strips $leg 1 $plate_up via2
    strips $name 0 $plate_down via2
    set x1 [expr {min([strip $leg 1], [strip $name 0]) - 0.15}]
    set x2 [expr {max([strip $leg [expr {$dev($leg,nf) - 1}]], [strip $name [expr {$dev($name,nf) - $dev($name,nf) % 2}]]) + 0.15}]
    rect metal3 $x1 [expr {$plate_down - 0.15}] $x2 [expr {$plate_up + 0.15}]
}

# switch sources to the well tap, which is avdd
foreach name {sd sl0 sl1 sl2 sl5} {strips $name 1 $ntap_y via1}

# switch gates down to their tracks
foreach {name drop track} [list sd 2.0 $enb_track sl0 5.0 $b0b_track sl1 10.5 $b1b_track sl2 17.0 $b2b_track sl5 26.0 $enb_track] {
    set yc [gatebar $name -1 [expr {min($drop, [gatex $name 0]) - 0.15}] [expr {max($drop, [gatex $name [expr {$dev($name,nf) - 1}]]) + 0.15}]]
    via1 $drop $yc
    vwire metal2 $drop $yc $track 0.1
    via2 $drop $track
}

# inverters: outputs up to the switch gate tracks and down to the NMOS drain
foreach {p n track} [list pe ne $enb_track p0 n0 $b0b_track p1 n1 $b1b_track p2 n2 $b2b_track] {
    set x [strip $p 0]
    vwire metal2 $x $nmos_row $track 0.1
    via2 $x $track
    strips $p 1 $ntap_y via1
    strips $n 1 $ptap_y via1
    set gx [gatex $p 0]
    vwire metal1 $gx [expr {$inverter_row - $dev($p,gate) + 0.08}] [expr {$nmos_row + $dev($n,gate) - 0.08}] 0.125
}
hwire metal3 $enb_track 2.0 26.0
hwire metal3 $b0b_track 5.0 [strip p0 0]
hwire metal3 $b1b_track 10.5 [strip p1 0]
hwire metal3 $b2b_track 17.0 [strip p2 0]

# en to the inverter, po and the V-to-I switch
set x [expr {[gatex pe 0] + 0.5}]
rect metal1 [expr {[gatex pe 0] - 0.125}] [expr {$en_track - 0.15}] [expr {$x + 0.15}] [expr {$en_track + 0.15}]
stack $x $en_track
set gx [gatex po 0]
vwire metal1 $gx [expr {$inverter_row - $dev(po,gate) + 0.08}] $en_track 0.125
stack $gx $en_track
set gx [gatex nse 0]
vwire metal1 $gx [expr {$nmos_row + $dev(nse,gate) - 0.08}] $en_track 0.125
stack $gx $en_track
hwire metal3 $en_track $x $gx

# po: pt held off with en low
strips po 0 $pt_track via2
strips po 1 $ntap_y via1

# nto: tune held low with en low, its gate from enb
strips nto 0 $tune_track via2
strips nto 1 $ptap_y via1
set gx [gatex nto 0]
set y [expr {$nmos_row + $dev(nto,gate)}]
rect metal1 [expr {$gx - 0.125}] [expr {$y - 0.08}] 22.45 [expr {$y + 0.08}]
vwire metal1 22.3 $y $enb_low_track
stack 22.3 $enb_low_track
hwire metal3 $enb_low_track 22.3 25.5
vwire metal4 25.5 $enb_track $enb_low_track
via3 25.5 $enb_track
via3 25.5 $enb_low_track

# V-to-I, its switch and the offset device
strips nv 0 $pt_track via2
strips nv 1 $sv_track via2
strips nse 0 $sv_track via2
strips nse 1 $sr_track via2
strips nb 0 $pt_track via2
strips nb 1 $ptap_y via1
hwire metal3 $sv_track [strip nse 0] [strip nv 1]

# tuning diode
strips nt 0 $tune_track via2
strips nt 1 $ptap_y via1
gatebar nt 1 [expr {[strip nt 0] - 0.15}] [expr {[gatex nt 1] + 0.125}]
rect metal1 [expr {[strip nt 0] - 0.15}] [expr {$nmos_row + 1.8}] [expr {[strip nt 0] + 0.15}] [expr {$nmos_row + $dev(nt,gate) + 0.08}]

# pt and tune down the sides on metal4
hwire metal3 $pt_track -2.0 [strip nb 0]
vwire metal4 -2.0 $top_track $pt_track
via3 -2.0 $top_track
via3 -2.0 $pt_track
hwire metal3 $tune_track [strip nto 0] [strip nt 2]
vwire metal4 28.9 $top_track $tune_track
via3 28.9 $top_track
via3 28.9 $tune_track

# V-to-I resistor as series segments, joined at alternate ends
lassign $resistor rw rl rn
set rx0 36.0
set ry -12.0
load ${cell}_rv -force
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $rw l $rl guard 0 bar 0 vias 0 doports 0]]
load ${cell}_work
set head [expr {$rl / 2.0 + 0.28}]
for {set i 0} {$i < $rn} {incr i} {
    set x [expr {$rx0 + $i * 1.0}]
    box values $x $ry $x $ry
    getcell ${cell}_rv child 0 0
    if {$i > 0} {
        set side [expr {$i % 2 ? 1 : -1}]
        set y [expr {$ry + $side * $head}]
        rect metal1 [expr {$x - 1.23}] [expr {$y - 0.12}] [expr {$x + 0.23}] [expr {$y + 0.12}]
    }
}
set y [expr {$ry - $head}]
via1 $rx0 $y
vwire metal2 $rx0 $y $sr_track 0.1
via2 $rx0 $sr_track
hwire metal3 $sr_track [strip nse 1] $rx0
set x [expr {$rx0 + ($rn - 1) * 1.0}]
vwire metal1 $x $y $ptap_y

# well tap for avdd and substrate tap for vss
set right [expr {$x + 0.6}]
rect nwell -3.0 -15.2 28.2 2.6
rect nsd -2.6 [expr {$ntap_y - 0.15}] 27.8 [expr {$ntap_y + 0.15}]
rect nsc -2.53 [expr {$ntap_y - 0.08}] 27.73 [expr {$ntap_y + 0.08}]
hwire metal1 $ntap_y -2.45 27.65
rect psd -2.6 [expr {$ptap_y - 0.15}] $right [expr {$ptap_y + 0.15}]
rect psc -2.53 [expr {$ptap_y - 0.08}] [expr {$right - 0.07}] [expr {$ptap_y + 0.08}]
hwire metal1 $ptap_y -2.45 [expr {$right - 0.15}]

# ports
pin avdd metal1 0 [expr {$ntap_y - 0.1}] 0 [expr {$ntap_y + 0.1}]
pin vss metal1 0 [expr {$ptap_y - 0.1}] 0 [expr {$ptap_y + 0.1}]
pin en metal3 8 $en_track 8 $en_track
foreach {name device} {vctrl nv vbn nb} {
    set x [gatex $device 0]
    set y [expr {$nmos_row + $dev($device,gate)}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.08}] [expr {$x + 0.3}] [expr {$y + 0.08}]
    pin $name metal1 $x $y $x $y
}
foreach {name p} {b0 p0 b1 p1 b2 p2} {
    pin $name metal1 [gatex $p 0] -17.0 [gatex $p 0] -17.0
}
pin tune metal3 31 $tune_track 31 $tune_track

# flat cell for extraction and GDS
flatten $cell
load $cell
select top cell
puts "$cell bounding box [box values]"
cd build/layout
save $cell
gds write $cell
quit -noprompt
