* Resistor taps that force vctrl and the filter's zero node to 1/4, 1/2 or 3/4 of AVDD
.subckt tapro_taps avdd vss sel_lo sel_mid sel_hi vctrl zero

* select inverters
Xlobp lob sel_lo avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ logic, drives about 80 fF of header and switch gates
Xlobn lob sel_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ logic, drives about 80 fF of header and switch gates
Xmidbp midb sel_mid avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ logic, drives about 80 fF of header and switch gates
Xmidbn midb sel_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         $ logic, drives about 80 fF of header and switch gates
Xhibp hib sel_hi avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ logic, drives about 80 fF of header and switch gates
Xhibn hib sel_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ logic, drives about 80 fF of header and switch gates

* The tap drives C0 directly, so the settling is C0 times the tap's source resistance and
* the zero switch. Units of 2 kohm give 1.5 and 2 kohm at the taps and about 100 ns at ss,
* within 3 mV of a 0.9 V step in 0.6 us. The string draws about 150 uA, only while a tap is selected.
Xtoplo top lob avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u            $ about 50 ohm at ss, so the taps move only a few mV towards the middle
Xtopmid top midb avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u          $ about 50 ohm at ss, so the taps move only a few mV towards the middle
Xtophi top hib avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u            $ about 50 ohm at ss, so the taps move only a few mV towards the middle
Xbotlo bot sel_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u            $ matches the header so the mid tap stays centred
Xbotmid bot sel_mid vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u          $ matches the header so the mid tap stays centred
Xbothi bot sel_hi vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u            $ matches the header so the mid tap stays centred
Xr3 top tap3 vss rppd w=2u l=15.2u                                                                       $ 2 kohm, sets the source resistance and the forcing current
Xr2 tap3 tap2 vss rppd w=2u l=15.2u                                                                      $ 2 kohm, 2 um wide for matching
Xr1 tap2 tap1 vss rppd w=2u l=15.2u                                                                      $ 2 kohm
Xr0 tap1 bot vss rppd w=2u l=15.2u                                                                       $ 2 kohm

* switches onto zero, which carry the current that charges C0
Xzlon zero sel_lo tap1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u            $ low tap, the nmos half does most of the work, about 150 ohm
Xzlop zero lob tap1 avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ low tap, pmos half kept small
Xzmidn zero sel_mid tap2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          $ mid tap, both halves conduct, about 300 ohm at ss
Xzmidp zero midb tap2 avdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u          $ mid tap, pmos half
Xzhin zero sel_hi tap3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ high tap, nmos half kept small
Xzhip zero hib tap3 avdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u            $ high tap, the pmos half does most of the work, about 200 ohm

* Switches onto vctrl carry only the small current of C2 and the wire, so they stay small and kick
* little charge into C2 when released.
Xlon vctrl sel_lo tap1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ low tap, a few kohm against 1 pF
Xlop vctrl lob tap1 avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u              $ low tap, pmos half
Xmidn vctrl sel_mid tap2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ mid tap, a few kohm against 1 pF
Xmidp vctrl midb tap2 avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ mid tap, pmos half
Xhin vctrl sel_hi tap3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ high tap, nmos half
Xhip vctrl hib tap3 avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              $ high tap, a few kohm against 1 pF
.ends tapro_taps
