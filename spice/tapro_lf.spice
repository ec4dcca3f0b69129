* Passive loop filter, R1 in series with C0, ripple capacitor C2 across
.subckt tapro_lf vctrl zero vss
Xr1 vctrl zero vss rppd w=1u l=77.6u          $ R1 = 20 kohm, the width of the pump's Rref so the ratio tracks
Xc0a zero vss cap_cmim w=55u l=60u            $ C0, eight units of 3300 um2, under the 5625 um2 device limit
Xc0b zero vss cap_cmim w=55u l=60u            $ C0
Xc0c zero vss cap_cmim w=55u l=60u            $ C0
Xc0d zero vss cap_cmim w=55u l=60u            $ C0
Xc0e zero vss cap_cmim w=55u l=60u            $ C0
Xc0f zero vss cap_cmim w=55u l=60u            $ C0
Xc0g zero vss cap_cmim w=55u l=60u            $ C0
Xc0h zero vss cap_cmim w=55u l=60u            $ C0, 26,400 um2 and 39.6 pF in all
Xc2 vctrl vss cap_cmim w=25.8u l=25.8u        $ C2 = 1.0 pF, ripple pole at b = 40
.ends tapro_lf
