* Tapro beta-multiplier bias with start-up and power-down
.subckt tapro_bias avdd vss en vbn vbp
* beta multiplier
Xn1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; diode of the core, long to match the band mirror
Xn2 vbp vbn rs vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; four times n1, so K = 4
Xr rs vss vss rppd w=1u l=30u  ; sets the core current, about 10 uA at tt
Xp3 vbp vbp avdd avdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; PMOS diode, long for output resistance
Xp4 vbn vbp avdd avdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; copies p3 into n1
* start-up
Xns vbp sn vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; kick, pulls vbp low while the core is off
Xps sn enb avdd avdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak and long, under 1 uA once the core runs
Xnd sn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; twice n1 at the same length, turns the kick off as vbn rises
Xnk sn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds the kick off with en low
* power-down
Xpo vbp en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pulls vbp to avdd
Xno vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pulls vbn to vss
Xpi enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; en inverter
Xni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; en inverter
.ends tapro_bias
