* Pump bench, with the pulses from the phase detector
.include spice/tapro_refbuf.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice
.include spice/tapro_lf.spice

* The pulse circuit and the DC copy are never in one matrix. The deck is read with pulses=1 for
* the transient, then reset once with pulses=0 for the DC sweeps, which alter sets one by one.
.param pulses=1
.if (pulses == 1)

* supplies, trim code 3 for the pulse runs
vavdd avdd 0 {vdd}
vlogic logic 0 {dvdd}
vzerocode zerocode 0 0

* pump_en rises 0.5 ns after the third reference edge, as the logic clocked by ref raises it
vpumpen pumpen 0 pwl(0 0 44.45n 0 44.55n {dvdd})

* reference, 50 ohm and 100 ps edges, crossing half supply at 4 ns and every 20 ns after
vrefsrc refsrc 0 pulse(0 {vdd} 3.95n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* fb, driven and squared the same way. Ten cycles with the reference 100 ps ahead, then two
* cycles each of 10, 20, 40, 70, 100, 150, 200, 300 and 400 ps with the reference leading,
* then the same with fb leading.
vfbsrc fbsrc 0 pwl(0 0 4.050n 0 4.150n {vdd} 14.050n {vdd} 14.150n 0
+ 24.050n 0 24.150n {vdd} 34.050n {vdd} 34.150n 0 44.050n 0 44.150n {vdd} 54.050n {vdd} 54.150n 0
+ 64.050n 0 64.150n {vdd} 74.050n {vdd} 74.150n 0 84.050n 0 84.150n {vdd} 94.050n {vdd} 94.150n 0
+ 104.050n 0 104.150n {vdd} 114.050n {vdd} 114.150n 0 124.050n 0 124.150n {vdd} 134.050n {vdd} 134.150n 0
+ 144.050n 0 144.150n {vdd} 154.050n {vdd} 154.150n 0 164.050n 0 164.150n {vdd} 174.050n {vdd} 174.150n 0
+ 184.050n 0 184.150n {vdd} 194.050n {vdd} 194.150n 0 203.960n 0 204.060n {vdd} 213.960n {vdd} 214.060n 0
+ 223.960n 0 224.060n {vdd} 233.960n {vdd} 234.060n 0 243.970n 0 244.070n {vdd} 253.970n {vdd} 254.070n 0
+ 263.970n 0 264.070n {vdd} 273.970n {vdd} 274.070n 0 283.990n 0 284.090n {vdd} 293.990n {vdd} 294.090n 0
+ 303.990n 0 304.090n {vdd} 313.990n {vdd} 314.090n 0 324.020n 0 324.120n {vdd} 334.020n {vdd} 334.120n 0
+ 344.020n 0 344.120n {vdd} 354.020n {vdd} 354.120n 0 364.050n 0 364.150n {vdd} 374.050n {vdd} 374.150n 0
+ 384.050n 0 384.150n {vdd} 394.050n {vdd} 394.150n 0 404.100n 0 404.200n {vdd} 414.100n {vdd} 414.200n 0
+ 424.100n 0 424.200n {vdd} 434.100n {vdd} 434.200n 0 444.150n 0 444.250n {vdd} 454.150n {vdd} 454.250n 0
+ 464.150n 0 464.250n {vdd} 474.150n {vdd} 474.250n 0 484.250n 0 484.350n {vdd} 494.250n {vdd} 494.350n 0
+ 504.250n 0 504.350n {vdd} 514.250n {vdd} 514.350n 0 524.350n 0 524.450n {vdd} 534.350n {vdd} 534.450n 0
+ 544.350n 0 544.450n {vdd} 554.350n {vdd} 554.450n 0 563.940n 0 564.040n {vdd} 573.940n {vdd} 574.040n 0
+ 583.940n 0 584.040n {vdd} 593.940n {vdd} 594.040n 0 603.930n 0 604.030n {vdd} 613.930n {vdd} 614.030n 0
+ 623.930n 0 624.030n {vdd} 633.930n {vdd} 634.030n 0 643.910n 0 644.010n {vdd} 653.910n {vdd} 654.010n 0
+ 663.910n 0 664.010n {vdd} 673.910n {vdd} 674.010n 0 683.880n 0 683.980n {vdd} 693.880n {vdd} 693.980n 0
+ 703.880n 0 703.980n {vdd} 713.880n {vdd} 713.980n 0 723.850n 0 723.950n {vdd} 733.850n {vdd} 733.950n 0
+ 743.850n 0 743.950n {vdd} 753.850n {vdd} 753.950n 0 763.800n 0 763.900n {vdd} 773.800n {vdd} 773.900n 0
+ 783.800n 0 783.900n {vdd} 793.800n {vdd} 793.900n 0 803.750n 0 803.850n {vdd} 813.750n {vdd} 813.850n 0
+ 823.750n 0 823.850n {vdd} 833.750n {vdd} 833.850n 0 843.650n 0 843.750n {vdd} 853.650n {vdd} 853.750n 0
+ 863.650n 0 863.750n {vdd} 873.650n {vdd} 873.750n 0 883.550n 0 883.650n {vdd} 893.550n {vdd} 893.650n 0
+ 903.550n 0 903.650n {vdd} 913.550n {vdd} 913.650n 0)

rfbsrc fbsrc fbin 50
xfbbuf avdd 0 fbin fb tapro_refbuf
cfb fb 0 20f

* detector and pump, the pump's output through an ammeter into the filter and wire of vctrl
xpfd avdd 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcp avdd 0 logic pumpen up dn zerocode zerocode logic logic zerocode vpump zero tapro_cp
vmeter vpump vctrl 0
xlf vctrl zero 0 tapro_lf
cvctrl vctrl 0 30f
czero zero 0 20f
.ic v(vctrl)=0.6 v(zero)=0.6

.else

* a second pump with its inputs held, for the currents. The control block sets each source to
* its share of the sweep's supply. zero follows vctrl.
vdcavdd dcavdd 0 {vdd}
vdcup dcup 0 0
vdcdn dcdn 0 0
vdcpe dcpe 0 0
vdcau dcau 0 0
vdcad dcad 0 0
vdct0 dct0 0 0
vdct1 dct1 0 0
vdct2 dct2 0 0
xdc dcavdd 0 dcavdd dcpe dcup dcdn dcau dcad dct0 dct1 dct2 dcctrl dczero tapro_cp
vdcctrl dcctrl 0 0.6
ezero zeroset 0 dcctrl 0 1
vdczero dczero zeroset 0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* pulse runs, keeping only the vectors that the figures read
save v(ref) v(fb) v(up) v(dn) v(pumpen) i(vmeter)
tran 1p 924n 0 20p
wrdata pulses.txt v(ref) v(fb) v(up) v(dn) v(pumpen) i(vmeter)

* the DC copy alone from here. Its settings live in the const plot, which every later plot sees.
alterparam pulses=0
reset
setplot const
delete all

* Every sweep starts from a fresh operating point. Its first Newton attempt always failed and
* took 100 iterations before gmin stepping found the point, so gmin stepping starts at once.
option noopiter

* Sources of each side as fractions of the supply. Side 0 and 1 turn the up or dn switch on,
* 2 leaves only the bleed, 3 and 4 turn an assist leg on with pump_en low, and 5 leaves every
* switch open with pump_en low. up is active low.
compose upoff values 0 1 1 1 1 1
compose dnon values 0 1 0 0 0 0
compose enable values 1 1 1 0 0 0
compose assistup values 0 0 0 1 0 0
compose assistdn values 0 0 0 0 1 0
* AVDD at the corner (level 0) and at 1.14 and 1.26 V
let levels = vector(3)
let levels[0] = @vdcavdd[dc]
let levels[1] = 1.14
let levels[2] = 1.26

* Icp at the corner's supply and vctrl = 0.6 V, and up and dn over vctrl 0.25 to 0.95 V at AVDD = 1.14 V
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
let code = $bit0 + 2 * $bit1 + 4 * $bit2
foreach level 0 1
foreach side 0 1
let supply = levels[$level]
alter vdcavdd dc = supply
alter vdct0 dc = supply * $bit0
alter vdct1 dc = supply * $bit1
alter vdct2 dc = supply * $bit2
alter vdcup dc = supply * upoff[$side]
alter vdcdn dc = supply * dnon[$side]
alter vdcpe dc = supply * enable[$side]
alter vdcau dc = supply * assistup[$side]
alter vdcad dc = supply * assistdn[$side]
if $level = 0
dc vdcctrl 0.55 0.65 0.05
if $side = 0
set table = icp_up{$&code}.txt
wrdata $table i(vdcctrl)
else
set table = icp_dn{$&code}.txt
wrdata $table -i(vdcctrl)
end
else
dc vdcctrl 0.25 0.95 0.05
if $side = 0
set table = match_up{$&code}.txt
wrdata $table i(vdcctrl)
else
set table = match_dn{$&code}.txt
wrdata $table -i(vdcctrl)
end
end
end
end
end
end
end

* bleed and assist legs at trim code 3 and the corner's supply
foreach side 2 3 4
let supply = levels[0]
alter vdcavdd dc = supply
alter vdct0 dc = supply
alter vdct1 dc = supply
alter vdct2 dc = 0
alter vdcup dc = supply * upoff[$side]
alter vdcdn dc = supply * dnon[$side]
alter vdcpe dc = supply * enable[$side]
alter vdcau dc = supply * assistup[$side]
alter vdcad dc = supply * assistdn[$side]
dc vdcctrl 0.55 0.65 0.05
if $side = 2
wrdata bleed.txt -i(vdcctrl)
end
if $side = 3
wrdata assist_up.txt i(vdczero)
end
if $side = 4
wrdata assist_dn.txt -i(vdczero)
end
end

* every switch open and the assists off, vctrl = zero over 0.25 to 0.95 V, every code, at AVDD
* 1.14 and 1.26 V, with pump_en high (open_on) and low (open_off)
foreach level 1 2
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
let code = $bit0 + 2 * $bit1 + 4 * $bit2
foreach side 2 5
let supply = levels[$level]
alter vdcavdd dc = supply
alter vdct0 dc = supply * $bit0
alter vdct1 dc = supply * $bit1
alter vdct2 dc = supply * $bit2
alter vdcup dc = supply * upoff[$side]
alter vdcdn dc = supply * dnon[$side]
alter vdcpe dc = supply * enable[$side]
alter vdcau dc = supply * assistup[$side]
alter vdcad dc = supply * assistdn[$side]
dc vdcctrl 0.25 0.95 0.05
if $side = 2
set table = open_on{$&code}_{$level}.txt
else
set table = open_off{$&code}_{$level}.txt
end
wrdata $table i(vdcctrl) i(vdczero)
end
end
end
end
end
.endc
.end
