* Tapro five-stage current-starved ring oscillator
.subckt tapro_ring avdd vss en tune ph0 ph1 ph2 ph3 ph4
* PMOS starving bias made here from tune
Xnr vp tune vss vss sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half the tune diode, so the reference costs half its current
Xpr vp vp avdd avdd sg13_lv_pmos w=12u l=0.26u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u  ; PMOS reference, three times the NMOS for mobility
* stage 1, ph4 to ph0
Xn1s ns1 tune vss vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; starve, 8x the ring reference and 4x the tune diode
Xn1 ph0 ph4 ns1 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; switch at Lmin, strong enough to leave the starve device in control
Xp1 ph0 ph4 ps1 avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; switch at Lmin, twice the NMOS for mobility
Xp1s ps1 vp avdd avdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; starve, 8x the PMOS reference, three times the NMOS starve for mobility
* stage 2, ph0 to ph1
Xn2s ns2 tune vss vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; starve
Xn2 ph1 ph0 ns2 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; switch
Xp2 ph1 ph0 ps2 avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; switch
Xp2s ps2 vp avdd avdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; starve
* stage 3, ph1 to ph2
Xn3s ns3 tune vss vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; starve
Xn3 ph2 ph1 ns3 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; switch
Xp3 ph2 ph1 ps3 avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; switch
Xp3s ps3 vp avdd avdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; starve
* stage 4, ph2 to ph3
Xn4s ns4 tune vss vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; starve
Xn4 ph3 ph2 ns4 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; switch
Xp4 ph3 ph2 ps4 avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; switch
Xp4s ps4 vp avdd avdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; starve
* stage 5, ph3 to ph4
Xn5s ns5 tune vss vss sg13_lv_nmos w=32u l=0.26u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; starve
Xn5 ph4 ph3 ns5 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; switch
Xp5 ph4 ph3 ps5 avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; switch
Xp5s ps5 vp avdd avdd sg13_lv_pmos w=96u l=0.26u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; starve
* power-down
* With en low the bands pull tune to vss, and these hold vp at avdd and each phase at the rail
* that its neighbours agree on, so the ring stops and the buffer sees no mid-rail input.
Xpi enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; en inverter
Xni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; en inverter
Xpv vp en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; turns the PMOS starves off
Xh0 ph0 en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ph0 high, minimum, holds against leakage only
Xh1 ph1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ph1 low
Xh2 ph2 en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ph2 high
Xh3 ph3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ph3 low
Xh4 ph4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ph4 low, against stage 5, whose starves are off
.ends tapro_ring
