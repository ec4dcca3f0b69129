* Tapro five-stage current-starved ring oscillator
.subckt tapro_ring avdd vss en tune ph0 ph1 ph2 ph3 ph4
* PMOS starving bias made here from tune
* The PMOS side is starved lightly, at about four times the NMOS current, so the falling edges set
* the frequency. This keeps the supply term of the ring near the same value at every corner, and the
* reference's own noise reaches the frequency only through the short rising edges.
Xnr vp tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; copy of one NMOS starve, area and a starve's current for low noise
Xpr vp vp avdd avdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; PMOS reference, a quarter of a PMOS starve
* gate line decoupling, each to the rail of its sources
Xct vss tune vss vss sg13_lv_nmos w=48u l=4u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u  ; about 2 pF beside the starves' 4 pF, keeps the ring's tuning pole above 80 MHz at ss
Xcp avdd vp avdd avdd sg13_lv_pmos w=24u l=4u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u  ; about 1 pF beside the PMOS starves' gates, which already hold vp to avdd
* stage 1, ph4 to ph0
Xn1s ns1 tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; starve, about 0.6 mA at 600 MHz, long and wide for low flicker and headroom
Xn1 ph0 ph4 ns1 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; switch at Lmin, its gate sets most of the node load for 600 MHz at the starve current
Xp1 ph0 ph4 ps1 avdd sg13_lv_pmos w=80u l=0.13u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; switch at Lmin, twice the NMOS for mobility
Xp1s ps1 vp avdd avdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; starve, four times the PMOS reference
* stage 2, ph0 to ph1
Xn2s ns2 tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; starve
Xn2 ph1 ph0 ns2 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; switch
Xp2 ph1 ph0 ps2 avdd sg13_lv_pmos w=80u l=0.13u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; switch
Xp2s ps2 vp avdd avdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; starve
* stage 3, ph1 to ph2
Xn3s ns3 tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; starve
Xn3 ph2 ph1 ns3 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; switch
Xp3 ph2 ph1 ps3 avdd sg13_lv_pmos w=80u l=0.13u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; switch
Xp3s ps3 vp avdd avdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; starve
* stage 4, ph2 to ph3
Xn4s ns4 tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; starve
Xn4 ph3 ph2 ns4 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; switch
Xp4 ph3 ph2 ps4 avdd sg13_lv_pmos w=80u l=0.13u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; switch
Xp4s ps4 vp avdd avdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; starve
* stage 5, ph3 to ph4
Xn5s ns5 tune vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; starve
Xn5 ph4 ph3 ns5 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; switch
Xp5 ph4 ph3 ps5 avdd sg13_lv_pmos w=80u l=0.13u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; switch
Xp5s ps5 vp avdd avdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; starve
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
* The gate lines hold about 5 pF each, so these two stop the ring within a few ns of en falling.
Xpvf vp en avdd avdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; empties vp to avdd
Xnto tune enb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; empties tune to vss beside the bands' own pull-down
.ends tapro_ring
