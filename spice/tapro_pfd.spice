* Reset-free phase detector, up active low, dn active high
.subckt tapro_pfd avdd vss ref fb up dn

* input inverters
Xrefbp refb ref avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ rearms the up window while ref is low
Xrefbn refb ref vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ weak and slow to fall, holds the up window open about 150 ps at ss
Xfbbp fbb fb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ opens the dn window, must fall fast
Xfbbn fbb fb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u            $ opens the dn window, must fall fast
Xfbup fbu fb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ releases the up reset while fb is low
Xfbun fbu fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u            $ weak, so up ends after dn can start and no gap opens near lock
Xfbbbp fbbb fbb avdd avdd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ weak and slow to rise, holds the dn window open
Xfbbbn fbbb fbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ rearms the dn window while fb is low

* up, pulled low in the window after the ref edge, released while fb is high
Xuppass up ref upmid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u        $ starts the up pulse on the ref edge
Xupwin upmid refb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u       $ closes the window one inverter later
Xupreset up fbu avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       $ ends the up pulse, beats the window if fb leads

* dn, pulled high in the window after the fb edge, released while ref is high
Xdnpass dn fbb dnmid avdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u       $ starts the dn pulse on the fb edge
Xdnwin dnmid fbbb avdd avdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ closes the window one inverter later
Xdnreset dn ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ ends the dn pulse, beats the window if ref leads
.ends tapro_pfd
