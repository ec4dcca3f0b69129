* Tapro band legs: static legs on a filtered line and a band-switched V-to-I, summed into tune
.subckt tapro_bands avdd vss en vctrl vbn b0 b1 b2 tune
* enable and code inverters
Xpe enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic, minimum
Xne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic, minimum
Xp0 b0b b0 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice minimum, drives the leg switches' gates
Xn0 b0b b0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice minimum
Xp1 b1b b1 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice minimum, drives the leg switches' gates
Xn1 b1b b1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice minimum
Xp2 b2b b2 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice minimum, drives the leg switches' gates
Xn2 b2b b2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice minimum
* en arrives at DVDD level, so it is inverted twice here and only the AVDD-level copy, active,
* gates the devices on pd, pv and tune. With DVDD 0.12 V below AVDD an en-driven PMOS on the line
* leaked about 170 nA into it.
Xpa active enb avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice minimum, drives nse's gate and the timer
Xna active enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice minimum

* static reference
* The diode is the last one of the static path. Everything before it, the bias included, reaches
* the legs only through the filter below.
Xnb pd vbn vss vss sg13_lv_nmos w=14u l=1u ng=4 ad=2.38p as=3.57p pd=15.36u ps=23.04u  ; 0.875 of the bias diode, about 48 uA, so the diode's own noise stays small
Xds pd pd sds avdd sg13_lv_pmos w=16u l=2u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; 0.4 of a leg unit at the same current density
Xsds sds enb avdd avdd sg13_lv_pmos w=19.2u l=0.13u ng=4 ad=3.264p as=4.896p pd=20.56u ps=30.84u  ; matches the leg switches' drop
* filter, about 8 kHz with the legs' gates and the capacitor
* The legs' gate leakage flows through the resistor, so its drop is in the line's DC value but not in
* the value that the fast start leaves behind. The resistor is kept low to hold that difference near
* 5 mV at ff and 125 C, and the line then moves by that much over the filter's 20 us.
Xrf pd ps vss rhigh w=0.5u l=250u  ; about 750 kohm, the legs' gate leakage of up to 7 nA drops about 5 mV on it
* about 18 pF in all, MIM because MOS capacitance here leaked and added its gate noise
* Four squares of 55 um, because a single 110 um plate fails the kit's MIM.g rule in DRC.
Xcf1 ps avdd cap_cmim w=55u l=55u  ; a quarter
Xcf2 ps avdd cap_cmim w=55u l=55u  ; a quarter
Xcf3 ps avdd cap_cmim w=55u l=55u  ; a quarter
Xcf4 ps avdd cap_cmim w=55u l=55u  ; a quarter

* fast start
* For about 250 ns after en rises a diode 24 times the reference, fed by 24 times its current,
* drives the line with the filter shorted, because the reference alone would take several
* microseconds to pull the legs' gates down. Both run at the reference's current density, so
* the line is already at its value when the switches open.
Xrt active timer vss rhigh w=0.5u l=250u  ; about 750 kohm, with the capacitor below about 250 ns to the NOR's threshold, long enough for the bias to start and the filter to charge
Xct vss timer vss vss sg13_lv_nmos w=6u l=8u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; about 0.5 pF
Xtr timer enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; empties the timer with en low
Xf1 nf timer avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; NOR of timer and enb, so fast is high only while en is high and the timer runs
Xf2 trip enb nf avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; NOR
Xf3 trip timer vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; NOR
Xf4 trip enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; NOR
* The timer crosses the NOR's threshold at only about 1.3 mV/ns, so supply ripple could make fast
* pulse again. Once the NOR has fallen a second pull-down lowers its threshold by 70 to 90 mV. Its
* feedback comes through one lightly loaded inverter, so the NOR snaps over within a few ns.
Xh1 trip timer hold vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; hysteresis, long so it holds 70 to 90 mV over the corners
Xh2 hold tripb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; enables it once the NOR has fallen
Xti tripb trip avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; inverter, only the hysteresis and the next stage on it
Xtn tripb trip vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; inverter
Xgi fast tripb avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; drives the switches on fast, about 80 um of gate
Xgn fast tripb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; driver
Xfi fastb fast avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; drives the switches on fastb, about 500 um of gate
Xfn fastb fast vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; driver
* boost pair
* The boost pair sits on its own node, joined to pd only while fast is high and parked at avdd
* after it. On pd its off devices leaked up to a third of the reference's current at ff and 125 C.
Xnbb boost nbg vss vss sg13_lv_nmos w=336u l=1u ng=96 ad=57.12p as=58.31p pd=368.6u ps=376.3u  ; 24 times nb, switched at its gate so that no switch drop spoils the ratio
Xgnb vbn fast nbg vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; passes vbn to the boost's gate during the fast start
Xgno nbg fastb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the boost off otherwise
Xdb boost boost sdb avdd sg13_lv_pmos w=384u l=2u ng=96 ad=65.28p as=66.64p pd=416.6u ps=425.3u  ; 24 times the reference diode, so the line settles within the fast start at ss
Xsdb sdb fastb avdd avdd sg13_lv_pmos w=460.8u l=0.13u ng=96 ad=78.34p as=79.97p pd=493.4u ps=503.7u  ; the reference's switch, 24 times
Xjoin pd fast boost vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u  ; joins the boost node to pd, NMOS alone because off it sees its gate 0.5 V below both sides and leaks nothing
Xpark boost fast avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; parks the boost node at avdd, carrying the off boost's leakage of up to about 20 uA
Xbyp pd fast ps vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u  ; shorts the filter during the fast start
* Byq's well is tied to pd, so its junctions on the line see only the few mV across the filter.
* With its well at avdd they leaked 3 nA into the line at 125 C.
Xbyq pd fastb ps pd sg13_lv_pmos w=48u l=0.13u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u  ; with byp a transmission gate, because the NMOS alone barely conducts while the line is still near avdd

* degenerated V-to-I
* The PMOS diode and its legs are three times as wide as at first, at the same length, so pv sits
* 0.1 to 0.19 V higher. With AVDD at 1.14 V nv then stays saturated up to about 0.8 V of vctrl at
* 125 C and 0.9 V at -40 C, where pv one PMOS Vgs below AVDD had let it leave saturation near 0.65 V.
Xnv pv vctrl sv vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; wide, so most of the slope comes from the resistor, and 20 um2 of gate on vctrl
Xnse sv active sr vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; cuts the V-to-I with en low, about 100 ohm on at AVDD level whatever DVDD is
Xrv sr vss vss rppd w=4u l=14u  ; about 1 kohm, sets Kvco/f near 0.6 /V, and its noise at vctrl is 4 nV/sqrt(Hz)
Xdv pv pv sdv avdd sg13_lv_pmos w=144u l=1u ng=36 ad=24.48p as=25.84p pd=156.2u ps=164.9u  ; 6 V-to-I units, so the mirror into the legs is 1:0.8 to 1:2
Xsdv sdv enb avdd avdd sg13_lv_pmos w=216u l=0.13u ng=54 ad=36.72p as=38.08p pd=234.4u ps=243u  ; matches the leg switches' drop

* power-down
* The line itself has no pull-up, because that device's leakage flowed through the filter's
* resistor. With en low it reaches avdd through the resistor from pd.
Xpod pd active avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the reference off with en low
Xpov pv active avdd avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the V-to-I mirror off with en low
Xnto tune enb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; stops the ring with en low

* legs, one unit being a static leg of 40u/2u and a V-to-I leg of 24u/1u
* The static legs always conduct, and the band code steers each one's drain to tune or to vss.
* The path to tune is a transmission gate. At ss and -40 C the NMOS alone dropped about 0.3 V with
* its gate only about 0.6 V above tune, so the legs left saturation as vctrl rose and the cold
* tuning curve flattened.
* A switch at a leg's source moved the filtered line by about 10 mV a unit at every band change,
* through the leg's gate-source capacitance, and the filter kept that error for tens of microseconds.
Xs5 tune ps s5 avdd sg13_lv_pmos w=200u l=2u ng=50 ad=34p as=35.36p pd=217u ps=225.7u  ; static leg, base, five units, long for low gm/I and flicker
Xss5 s5 enb avdd avdd sg13_lv_pmos w=240u l=0.13u ng=60 ad=40.8p as=42.16p pd=260.4u ps=269.1u  ; its switch, wide for a drop of a few mV
Xv5 tune pv v5 avdd sg13_lv_pmos w=120u l=1u ng=30 ad=20.4p as=21.76p pd=130.2u ps=138.9u  ; V-to-I leg, base, five units
Xsv5 v5 enb avdd avdd sg13_lv_pmos w=180u l=0.13u ng=45 ad=31.28p as=31.28p pd=199.6u ps=199.6u  ; its switch
Xs0 d0 ps s0 avdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u  ; static leg, b0, one unit, long for low gm/I and flicker
Xss0 s0 enb avdd avdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u  ; its switch, opened only by en, wide for a drop of a few mV
Xt0 d0 b0 tune vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u  ; steers the leg into tune, wide because its gate sits only about 0.6 V above tune
Xu0 d0 b0b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; steers it to vss, where the full supply drives its gate
Xq0 d0 b0b tune avdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=34.72u ps=34.72u  ; PMOS half of the steering switch, as wide as t0, because the NMOS alone left the leg near triode at ss and -40 C
Xv0 tune pv v0 avdd sg13_lv_pmos w=24u l=1u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u  ; V-to-I leg, b0, one unit
Xsv0 v0 b0b avdd avdd sg13_lv_pmos w=36u l=0.13u ng=9 ad=6.8p as=6.8p pd=43.4u ps=43.4u  ; its switch
Xs1 d1 ps s1 avdd sg13_lv_pmos w=80u l=2u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  ; static leg, b1, two units, long for low gm/I and flicker
Xss1 s1 enb avdd avdd sg13_lv_pmos w=96u l=0.13u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; its switch, opened only by en, wide for a drop of a few mV
Xt1 d1 b1 tune vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; steers the leg into tune, two units
Xu1 d1 b1b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; steers it to vss
Xq1 d1 b1b tune avdd sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.88p as=10.88p pd=69.44u ps=69.44u  ; PMOS half of the steering switch, two units
Xv1 tune pv v1 avdd sg13_lv_pmos w=48u l=1u ng=12 ad=8.16p as=9.52p pd=52.08u ps=60.76u  ; V-to-I leg, b1, two units
Xsv1 v1 b1b avdd avdd sg13_lv_pmos w=72u l=0.13u ng=18 ad=12.24p as=13.6p pd=78.12u ps=86.8u  ; its switch
Xs2 d2 ps s2 avdd sg13_lv_pmos w=160u l=2u ng=40 ad=27.2p as=28.56p pd=173.6u ps=182.3u  ; static leg, b2, four units, long for low gm/I and flicker
Xss2 s2 enb avdd avdd sg13_lv_pmos w=192u l=0.13u ng=48 ad=32.64p as=34p pd=208.3u ps=217u  ; its switch, opened only by en, wide for a drop of a few mV
Xt2 d2 b2 tune vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u  ; steers the leg into tune, four units
Xu2 d2 b2b vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  ; steers it to vss
Xq2 d2 b2b tune avdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=21.76p as=21.76p pd=138.9u ps=138.9u  ; PMOS half of the steering switch, four units
Xv2 tune pv v2 avdd sg13_lv_pmos w=96u l=1u ng=24 ad=16.32p as=17.68p pd=104.2u ps=112.8u  ; V-to-I leg, b2, four units
Xsv2 v2 b2b avdd avdd sg13_lv_pmos w=144u l=0.13u ng=36 ad=24.48p as=25.84p pd=156.2u ps=164.9u  ; its switch

* tune diode
Xnt tune tune vss vss sg13_lv_nmos w=124u l=1u ng=31 ad=21.08p as=21.08p pd=134.6u ps=134.6u  ; the ring's NMOS starve finger and length, about two starves wide, so the legs' currents need no halving and the tune pole stays high
.ends tapro_bands
