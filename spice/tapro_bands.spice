* Tapro band legs: vctrl to tuning current, mirrored 5 + 1, 2, 4 into tune
.subckt tapro_bands avdd vss en vctrl vbn b0 b1 b2 tune
* enable and code inverters
Xpe enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic, minimum
Xne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic, minimum
Xp0 b0b b0 avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic, minimum
Xn0 b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic, minimum
Xp1 b1b b1 avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic, minimum
Xn1 b1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic, minimum
Xp2 b2b b2 avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic, minimum
Xn2 b2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic, minimum
* degenerated V-to-I
Xnv pt vctrl sv vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; small gate, so the source node settles in about 2 ns on the 83 kohm
Xnse sv en sr vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; cuts the V-to-I with en low, under 1 kohm on
Xrv sr vss vss rppd w=0.5u l=160u  ; slope of the V-to-I, sets Kvco/f near 0.6 /V with the offset current
* offset current from the bias
Xnb pt vbn vss vss sg13_lv_nmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; 0.625 of the bias diode, about 8 uA of offset at tt
* tuning current diode and its legs, one unit is 8 um of PMOS at L = 0.5 um
Xpd pt pt sd avdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; one unit, wide for a low Vsg and headroom above the V-to-I
Xsd sd enb avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches the leg switches
Xpo pt en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the mirror off with en low
Xpl5 tune pt sl5 avdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; base leg, five units
Xsl5 sl5 enb avdd avdd sg13_lv_pmos w=20u l=0.13u ng=5 ad=4.08p as=4.08p pd=26.04u ps=26.04u  ; on with en, half the leg width
Xpl0 tune pt sl0 avdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; b0 leg, one unit
Xsl0 sl0 b0b avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; b0 switch, half the leg width
Xpl1 tune pt sl1 avdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; b1 leg, two units
Xsl1 sl1 b1b avdd avdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; b1 switch, half the leg width
Xpl2 tune pt sl2 avdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; b2 leg, four units
Xsl2 sl2 b2b avdd avdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; b2 switch, half the leg width
* summing diode
Xnt tune tune vss vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; a quarter of one ring starve device
Xnto tune enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; stops the ring with en low
.ends tapro_bands
