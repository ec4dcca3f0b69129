* TSPC divide-by-2 clocked by the ring buffer's divider copy
.subckt tapro_div2 avdd vss clk q

* stage 1, p-latch open while clk is low
Xp1 n1 d avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ series pair, twice the nmos to balance
Xp2 a clk n1 avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ series pair, twice the nmos to balance
Xn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ discharges a, light load on d

* stage 2, precharged while clk is low, evaluates on the rising edge
Xp3 b clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ precharge within half a 1.3 GHz cycle
Xn2 b a n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          $ series evaluate pair, sets the edge speed
Xn3 n2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      $ series evaluate pair, sets the edge speed

* stage 3, holds d while clk is low
Xp4 d b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     $ drives d and the output inverter
Xn4 d clk n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u        $ series pair, matches stage 2
Xn5 n3 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u        $ series pair, matches stage 2

* output inverter, the only load on the dynamic node d
Xp5 q d avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ div456 clock input plus 5 fF of wire
Xn6 q d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         $ div456 clock input plus 5 fF of wire
.ends
