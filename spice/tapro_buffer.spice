* Tapro output buffer: full swing from ph4 to the serializer and to the divider
.subckt tapro_buffer avdd vss ph4 clkout clkdiv
* input stage, shared
* Its PMOS runs from a filtered supply, quiet against vss at 100 MHz. ph4 falls slowly near the
* threshold, so an input stage on avdd moved the clkout edges by about 7 ps for 10 mV of ripple,
* and the filter turns most of what is left into an in-phase term that offsets the ring's own.
Xni a ph4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small, about 3 fF on ph4
Xpi a ph4 vin vin sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u  ; twelve times the NMOS, so the stage switches near 0.68 V at tt, where ph4 is high for half its period, in its own well on vin
Xrin avdd vin vss rppd w=2u l=18u  ; about 2.9 kohm, with Xcin a corner near 20 MHz, which centres the in-phase term between ss and ff
Xcin vss vin vss vss sg13_lv_nmos w=64u l=4u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u  ; about 2.7 pF, sets the corner with Xrin and holds the stage's own pulses to about 12 mV on vin
* clkout chain, fan-out of about four per stage
Xno1 b a vss vss sg13_lv_nmos w=1.75u l=0.13u ad=0.595p as=0.595p pd=4.18u ps=4.18u  ; second stage, near balance, so b's edges add little fixed time to clkout's high time
Xpo1 b a avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; second stage
Xno2 clkout b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  ; drives eight flop clock pins and 20 fF
Xpo2 clkout b avdd avdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u  ; drives eight flop clock pins and 20 fF
* clkdiv chain, a separate copy so the divider does not load clkout
Xnd1 c a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; second stage
Xpd1 c a avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; second stage
Xnd2 clkdiv c vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives div2 and 5 fF of wire
Xpd2 clkdiv c avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; drives div2 and 5 fF of wire
.ends tapro_buffer
