Tapro taps bench: vctrl settling from 0 V and between taps, with the filter and the blocks on vctrl
.include spice/tapro_taps.spice
.include spice/tapro_lf.spice
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_cp.spice

* run 1 steps through every tap-to-tap change from 0 V by way of the low tap,
* runs 2 and 3 go from 0 V to the mid and the high tap. Each hold lasts 2.5 us.
.param run=1 hold=2.5u edge=100p
.param t1=0.2u t2={t1+hold} t3={t2+hold} t4={t3+hold} t5={t4+hold} t6={t5+hold} t7={t6+hold} t8={t7+hold}
.param one={run == 1 ? 1 : 0} two={run == 2 ? 1 : 0} three={run == 3 ? 1 : 0}

* supplies, the taps alone on vtaps so that their current can be read
vavdd avdd 0 {vdd}
vtaps avtaps 0 {vdd}

* tap selects from the logic, 0 lo mid hi lo hi mid lo and release in run 1
vlo sel_lo 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd*one} {t2} {dvdd*one} {t2+edge} 0 {t4} 0 {t4+edge} {dvdd*one}
+ {t5} {dvdd*one} {t5+edge} 0 {t7} 0 {t7+edge} {dvdd*one} {t8} {dvdd*one} {t8+edge} 0)
vmida midx 0 pwl(0 0 {t2} 0 {t2+edge} {dvdd*one} {t3} {dvdd*one} {t3+edge} 0 {t6} 0 {t6+edge} {dvdd*one}
+ {t7} {dvdd*one} {t7+edge} 0)
vmidb sel_mid midx pwl(0 0 {t1} 0 {t1+edge} {dvdd*two} {t2} {dvdd*two} {t2+edge} 0)
vhia hix 0 pwl(0 0 {t3} 0 {t3+edge} {dvdd*one} {t4} {dvdd*one} {t4+edge} 0 {t5} 0 {t5+edge} {dvdd*one}
+ {t6} {dvdd*one} {t6+edge} 0)
vhib sel_hi hix pwl(0 0 {t1} 0 {t1+edge} {dvdd*three} {t2} {dvdd*three} {t2+edge} 0)
csello sel_lo 0 10f
cselmid sel_mid 0 10f
cselhi sel_hi 0 10f

* taps and filter
xtaps avtaps 0 sel_lo sel_mid sel_hi vctrl zero tapro_taps
xlf vctrl zero 0 tapro_lf
cvctrl vctrl 0 30f
czero zero 0 20f

* neighbours on vctrl and zero as in calibration, the bands' V-to-I and the pump with its switches off
ven en 0 {dvdd}
vb0 b0 0 {dvdd}
vb1 b1 0 {dvdd}
vb2 b2 0 0
vt0 t0 0 {dvdd}
vt1 t1 0 {dvdd}
vt2 t2 0 0
vpumpen pump_en 0 0
vup up 0 {vdd}
vdn dn 0 0
vassistup assist_up 0 0
vassistdn assist_dn 0 0
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xcp avdd 0 en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp
cvbn vbn 0 10f
cvbp vbp 0 10f
ctune tune 0 10f

* every run starts from a discharged filter
.ic v(vctrl)=0 v(zero)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* vctrl settles over hundreds of ns, so the step is held to 8 ns at most. Against runs held to
* 2 ns at tt, ss and ff, the settling times moved by under 0.4 ns, the forcing currents by under
* 0.1 uA and the mV figures by under 1.1 uV.
* The first run is the deck's own, run 1, and needs no reset.
tran 1n 18.2u 0 8n
wrdata taps_sequence.txt v(vctrl) v(zero) v(sel_lo) v(sel_mid) v(sel_hi) i(vtaps)

alterparam run=2
reset
tran 1n 3.2u 0 8n
wrdata taps_mid.txt v(vctrl) v(zero) v(sel_lo) v(sel_mid) v(sel_hi) i(vtaps)

alterparam run=3
reset
tran 1n 3.2u 0 8n
wrdata taps_hi.txt v(vctrl) v(zero) v(sel_lo) v(sel_mid) v(sel_hi) i(vtaps)
.endc
.end
