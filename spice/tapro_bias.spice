* Tapro bias: beta multiplier and a Vgs/R cell with start-up and power-down
.subckt tapro_bias avdd vss en vbn vbp
* beta multiplier
Xn1 core core vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; diode of the core, long for matching
Xn2 vbp core rs vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; four times n1, so K = 4
Xr rs vss vss rppd w=1u l=30u  ; sets the core current, about 11 uA at tt
Xp3 vbp vbp avdd avdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; PMOS diode, long for output resistance
Xp4 core vbp avdd avdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; copies p3 into n1
* start-up of the beta multiplier
Xns vbp sn vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; kick, pulls vbp low while the core is off
Xps sn enb avdd avdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak and long, under 1 uA once the core runs
Xnd sn core vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; twice n1 at the same length, turns the kick off as the core starts
Xnk sn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds the kick off with en low

* Vgs/R cell
* Its current falls with temperature as Vgs does, and it is the whole offset current of the band
* legs, because a current that rises with temperature made the ring run 59% faster from -40 to 125 C.
Xc1 cb ca vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; Vgs across the resistor, twice n1 at n1's current density
Xrc ca vss vss rppd w=1u l=86.5u  ; Vgs/R, about 14 uA at tt, so the cell and the gates on cc start within the fast start at ss
Xc2 cc cb ca vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; follower, wide for a low Vgs so cb stays below AVDD less 0.3 V
Xc3 cc cc avdd avdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; PMOS diode of the cell
Xc4 cb cc avdd avdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; loads c1 with the cell current
Xck cb vbp avdd avdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; start-up, about 1.4 uA from the beta multiplier into cb, a tenth of the cell
Xcpo cc en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the cell off with en low
Xcno cb enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the cell off with en low

* output diode
* The band legs' static current is mostly Vgs/R with a little beta multiplier, and the lightly
* starved ring runs about 14% faster at 125 C than at -40 C for the same tuning current at ss,
* and only about 2% at ff. A PMOS pair therefore splits a second copy of the cell's current
* between vbn and vss. Its vbn side sits on a divider from AVDD and its other side on the beta
* multiplier's diode n1, whose Vgs is high at ss and falls a little when hot, so vbn gets the
* larger share at ss and cold. Apart
* from the small beta multiplier copy, every current into vbn is a copy of the cell, so the
* reference follows the resistor at the crossings of passives against transistors too.
* The divider's lower part is mostly rppd, so its tap rises where the resistors are fast. That
* steers more of the pair to vss there and offsets the rise of the cell's Vgs with its current.
* The tap also rises when hot, which with n1's falling Vgs gives the static current its fall.
Xoc vbn cc avdd avdd sg13_lv_pmos w=40u l=1u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; 2.5 times the cell, the fixed part of vbn
Xob vbn vbp avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half of p3, about 5 uA of beta multiplier current at tt
Xtail tail cc avdd avdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; one cell current, about 16 uA for the pair at tt
Xm vbn vg tail avdd sg13_lv_pmos w=56u l=1u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u  ; vbn side of the pair, wide for a sharp split and 0.27 V of headroom for the tail at 1.14 V
Xdump vss core tail avdd sg13_lv_pmos w=56u l=1u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u  ; vss side, on n1's Vgs, same size as m
Xrt avdd vg vss rhigh w=0.5u l=299u  ; divider to about 0.3 of AVDD, about 1.2 Mohm in all, so it draws about 1 uA
Xrb vg vgp vss rhigh w=0.5u l=18u  ; lower part, rhigh
Xrp vgp vgs vss rppd w=0.5u l=651u  ; lower part, mostly rppd, sized so vbn moves about as the band legs' V-to-I with the resistor corner and falls hot about as before
Xrs vgs en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; cuts the divider with en low
Xod vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; diode that the band legs' reference copies, sized for the 50 uA and a fast start
* power-down
Xpo vbp en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pulls vbp to avdd
Xno vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pulls vbn to vss
Xpi enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; en inverter
Xni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; en inverter
.ends tapro_bias
