* Pump bench, with the pulses from the phase detector
.include spice/tapro_refbuf.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice
.include spice/tapro_lf.spice

.param code0=0 code1=0 code2=0 side=0 supply=0 pulses=1
.param dcsupply={supply == 1 ? 1.14 : (supply == 2 ? 1.26 : vdd)}

* supplies, trim code 3 for the pulse runs. The DC runs turn the pulse circuit off, because the
* operating point of its floating vctrl took most of their time.
vavdd avdd 0 {pulses*vdd}
vlogic logic 0 {pulses*dvdd}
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

* a second pump with its inputs held, for the currents. side 0 and 1 turn the up or dn switch
* on, 2 leaves only the bleed, 3 and 4 turn an assist leg on with pump_en low, and 5 leaves
* every switch open with pump_en low. zero follows vctrl.
vdcavdd dcavdd 0 {dcsupply}
vdcup dcup 0 {side == 0 ? 0 : dcsupply}
vdcdn dcdn 0 {side == 1 ? dcsupply : 0}
vdcpe dcpe 0 {side <= 2 ? dcsupply : 0}
vdcau dcau 0 {side == 3 ? dcsupply : 0}
vdcad dcad 0 {side == 4 ? dcsupply : 0}
vdct0 dct0 0 {code0*dcsupply}
vdct1 dct1 0 {code1*dcsupply}
vdct2 dct2 0 {code2*dcsupply}
xdc dcavdd 0 dcavdd dcpe dcup dcdn dcau dcad dct0 dct1 dct2 dcctrl dczero tapro_cp
vdcctrl dcctrl 0 0.6
ezero zeroset 0 dcctrl 0 1
vdczero dczero zeroset 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* pulse runs
tran 1p 924n 0 20p
wrdata pulses.txt v(ref) v(fb) v(up) v(dn) v(pumpen) i(vmeter)

* Icp at the corner's supply and vctrl = 0.6 V, and up and dn over vctrl 0.25 to 0.95 V at AVDD = 1.14 V
alterparam pulses=0
* trim code 0
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up0.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn0.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up0.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn0.txt -i(vdcctrl)
* trim code 1
alterparam code0=1
alterparam code1=0
alterparam code2=0
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up1.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn1.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up1.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn1.txt -i(vdcctrl)
* trim code 2
alterparam code0=0
alterparam code1=1
alterparam code2=0
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up2.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn2.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up2.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn2.txt -i(vdcctrl)
* trim code 3
alterparam code0=1
alterparam code1=1
alterparam code2=0
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up3.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn3.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up3.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn3.txt -i(vdcctrl)
* trim code 4
alterparam code0=0
alterparam code1=0
alterparam code2=1
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up4.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn4.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up4.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn4.txt -i(vdcctrl)
* trim code 5
alterparam code0=1
alterparam code1=0
alterparam code2=1
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up5.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn5.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up5.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn5.txt -i(vdcctrl)
* trim code 6
alterparam code0=0
alterparam code1=1
alterparam code2=1
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up6.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn6.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up6.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn6.txt -i(vdcctrl)
* trim code 7
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam supply=0
alterparam side=0
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_up7.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.55 0.65 0.05
wrdata icp_dn7.txt -i(vdcctrl)
alterparam supply=1
alterparam side=0
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_up7.txt i(vdcctrl)
alterparam side=1
reset
dc vdcctrl 0.25 0.95 0.05
wrdata match_dn7.txt -i(vdcctrl)

* bleed and assist legs at trim code 3 and the corner's supply
alterparam code0=1
alterparam code1=1
alterparam code2=0
alterparam supply=0
alterparam side=2
reset
dc vdcctrl 0.55 0.65 0.05
wrdata bleed.txt -i(vdcctrl)
alterparam side=3
reset
dc vdcctrl 0.55 0.65 0.05
wrdata assist_up.txt i(vdczero)
alterparam side=4
reset
dc vdcctrl 0.55 0.65 0.05
wrdata assist_dn.txt -i(vdczero)

* every switch open and the assists off, vctrl = zero over 0.25 to 0.95 V, every code, at AVDD
* 1.14 and 1.26 V, with pump_en high (open_on) and low (open_off)
foreach level 1 2
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
alterparam supply=$level
alterparam code0=$bit0
alterparam code1=$bit1
alterparam code2=$bit2
alterparam side=2
reset
dc vdcctrl 0.25 0.95 0.05
let code = $bit0 + 2 * $bit1 + 4 * $bit2
set table = open_on{$&code}_{$level}.txt
wrdata $table i(vdcctrl) i(vdczero)
alterparam side=5
reset
dc vdcctrl 0.25 0.95 0.05
let code = $bit0 + 2 * $bit1 + 4 * $bit2
set table = open_off{$&code}_{$level}.txt
wrdata $table i(vdcctrl) i(vdczero)
end
end
end
end
.endc
.end
