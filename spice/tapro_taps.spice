* Resistor taps that force vctrl to 1/4, 1/2 or 3/4 of AVDD
.subckt tapro_taps avdd vss sel_lo sel_mid sel_hi vctrl

* select inverters
Xlobp lob sel_lo avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       $ logic
Xlobn lob sel_lo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ logic
Xmidbp midb sel_mid avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ logic
Xmidbn midb sel_mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ logic
Xhibp hib sel_hi avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u       $ logic
Xhibn hib sel_hi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ logic

* divider of four 11 kohm units, powered only while a tap is selected, about 27 uA
Xtoplo top lob avdd avdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.4u ps=38.0u        $ about 100 ohm, 0.2% of the string
Xtopmid top midb avdd avdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.4u ps=38.0u        $ about 100 ohm, 0.2% of the string
Xtophi top hib avdd avdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.4u ps=38.0u        $ about 100 ohm, 0.2% of the string
Xbotlo bot sel_lo vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=11.4u ps=22.7u      $ matches the header so the mid tap stays centred
Xbotmid bot sel_mid vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=11.4u ps=22.7u      $ matches the header so the mid tap stays centred
Xbothi bot sel_hi vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=11.4u ps=22.7u      $ matches the header so the mid tap stays centred
Xr3 top tap3 vss rppd w=1u l=42.5u                                                                     $ 11 kohm, sets the forcing current and the source resistance
Xr2 tap3 tap2 vss rppd w=1u l=42.5u                                                                    $ 11 kohm
Xr1 tap2 tap1 vss rppd w=1u l=42.5u                                                                    $ 11 kohm
Xr0 tap1 bot vss rppd w=1u l=42.5u                                                                     $ 11 kohm

* transmission gates onto vctrl
Xlon vctrl sel_lo tap1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          $ low tap, nmos half does most of the work
Xlop vctrl lob tap1 avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          $ low tap, pmos half kept small
Xmidn vctrl sel_mid tap2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        $ mid tap, both halves conduct
Xmidp vctrl midb tap2 avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ mid tap, pmos half
Xhin vctrl sel_hi tap3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          $ high tap, pmos does most of the work
Xhip vctrl hib tap3 avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          $ high tap, pmos half
.ends tapro_taps
