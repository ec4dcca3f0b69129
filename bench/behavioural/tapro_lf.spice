* Behavioural loop filter: ideal R1, C0 and C2 at their nominal values
.subckt tapro_lf vctrl zero vss
r1 vctrl zero 20k
c0 zero vss 39.6p
c2 vctrl vss 1p
.ends tapro_lf
