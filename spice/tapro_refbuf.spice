* Reference squarer, two inverters between the 50 ohm input and the PFD
.subckt tapro_refbuf avdd vss refin ref

* Both stages are skewed towards the rising edge of ref, the one the PFD times, which
* shortens its delay by about a third at the cost of a falling edge twice as slow.
Xp1 mid refin avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        $ weak, puts the threshold low on the 100 ps input edge
Xn1 mid refin vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ pulls mid down early in the rising input edge, 12 fF on 50 ohm
Xp2 ref mid avdd avdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ raises 20 fF of PFD, logic clock and wire
Xn2 ref mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ weak, the falling edge of ref is not timed
.ends
