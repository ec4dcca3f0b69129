* Static divide-by-4, 5 or 6 that takes a new modulus only at its terminal count
.subckt tapro_div456 avdd vss clk s0 s1 fb

* local clock phases
Xpckb ckb clk avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u               $ twelve clock gates on each phase, edges near 40 ps
Xnckb ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ twelve clock gates on each phase, edges near 40 ps
Xpck ck ckb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                 $ twelve clock gates on each phase, edges near 40 ps
Xnck ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                 $ twelve clock gates on each phase, edges near 40 ps

* flop 0 (stores q0), master open while ck is low
Xnm0 d0 ckb m0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                $ master gate, light load on the logic gate
Xpm0 d0 ck m0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                $ master gate, light load on the logic gate
Xpmi0 mb0 m0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ master inverter, drives the slave gate only
Xnmi0 mb0 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ master inverter, drives the slave gate only
Xpmk0 pk0 mb0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ master keeper, clocked so it never fights the gate
Xpmc0 m0 ckb pk0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, on while ck is high
Xnmc0 m0 ck nk0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master keeper, on while ck is high
Xnmk0 nk0 mb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, clocked so it never fights the gate
* flop 0, slave open while ck is high
Xns0 q0n ck mb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ slave gate, also charges the gates on qn
Xps0 q0n ckb mb0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave gate, also charges the gates on qn
Xpsi0 q0 q0n avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            $ slave inverter, drives up to three gates
Xnsi0 q0 q0n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ slave inverter, drives up to three gates
Xpsk0 qk0 q0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u            $ slave keeper, clocked so it never fights the gate
Xpsc0 q0n ck qk0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave keeper, on while ck is low
Xnsc0 q0n ckb rk0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave keeper, on while ck is low
Xnsk0 rk0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, clocked so it never fights the gate

* flop 1 (stores q1 inverted), master open while ck is low
Xnm1 d1n ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master gate, light load on the logic gate
Xpm1 d1n ck m1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master gate, light load on the logic gate
Xpmi1 mb1 m1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ master inverter, drives the slave gate only
Xnmi1 mb1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ master inverter, drives the slave gate only
Xpmk1 pk1 mb1 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ master keeper, clocked so it never fights the gate
Xpmc1 m1 ckb pk1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, on while ck is high
Xnmc1 m1 ck nk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master keeper, on while ck is high
Xnmk1 nk1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, clocked so it never fights the gate
* flop 1, slave open while ck is high
Xns1 q1 ck mb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                $ slave gate, also charges the gates on qn
Xps1 q1 ckb mb1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave gate, also charges the gates on qn
Xpsi1 q1n q1 avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            $ slave inverter, drives up to three gates
Xnsi1 q1n q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ slave inverter, drives up to three gates
Xpsk1 qk1 q1n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ slave keeper, clocked so it never fights the gate
Xpsc1 q1 ck qk1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsc1 q1 ckb rk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsk1 rk1 q1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave keeper, clocked so it never fights the gate

* flop 2 (stores q2 inverted), master open while ck is low
Xnm2 d2n ckb m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master gate, light load on the logic gate
Xpm2 d2n ck m2 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master gate, light load on the logic gate
Xpmi2 mb2 m2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ master inverter, drives the slave gate only
Xnmi2 mb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ master inverter, drives the slave gate only
Xpmk2 pk2 mb2 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ master keeper, clocked so it never fights the gate
Xpmc2 m2 ckb pk2 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, on while ck is high
Xnmc2 m2 ck nk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u               $ master keeper, on while ck is high
Xnmk2 nk2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ master keeper, clocked so it never fights the gate
* flop 2, slave open while ck is high
Xns2 q2 ck mb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                $ slave gate, also charges the gates on qn
Xps2 q2 ckb mb2 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave gate, also charges the gates on qn
Xpsi2 q2n q2 avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            $ slave inverter, drives up to three gates
Xnsi2 q2n q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ slave inverter, drives up to three gates
Xpsk2 qk2 q2n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ slave keeper, clocked so it never fights the gate
Xpsc2 q2 ck qk2 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsc2 q2 ckb rk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsk2 rk2 q2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave keeper, clocked so it never fights the gate

* The count is a Johnson ring through q0 q1 q2 = 000 100 110 111 011 001. The terminal state 001
* loads 110, 100 or 000 for s1 s0 = 00, 01 or 10, and code 11 divides by 6 as 10 does. s0 and s1
* reach the next state only in state 001, so a change elsewhere in the count has no effect.

* sel4 = not (s0 or s1)
Xpsa sx s0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant
Xpsb sel4 s1 sx avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant
Xnsa sel4 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant
Xnsb sel4 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant

* d0 = not (q2 and (q1 or s1))
Xpg0a d0 q2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ a few fF of load and 3 ns to settle
Xpg0b d0 q1 pg0x avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ a few fF of load and 3 ns to settle
Xpg0c pg0x s1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           $ a few fF of load and 3 ns to settle
Xng0a d0 q2 ng0x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ a few fF of load and 3 ns to settle
Xng0b ng0x q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle
Xng0c ng0x s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle

* d1n = not (q0 or (q2 and q1n and sel4))
Xpg1a pg1x q0 avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u           $ in series with the three below, widened
Xpg1b d1n q2 pg1x avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            $ a few fF of load and 3 ns to settle
Xpg1c d1n q1n pg1x avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u           $ a few fF of load and 3 ns to settle
Xpg1d d1n sel4 pg1x avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u          $ a few fF of load and 3 ns to settle
Xng1a d1n q0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ a few fF of load and 3 ns to settle
Xng1b d1n q2 ng1x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ three in series, widened
Xng1c ng1x q1n ng1y vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           $ three in series, widened
Xng1d ng1y sel4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           $ three in series, widened

* d2n = not (q1 and (q0 or q2))
Xpg2a d2n q1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ a few fF of load and 3 ns to settle
Xpg2b d2n q0 pg2x avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ a few fF of load and 3 ns to settle
Xpg2c pg2x q2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           $ a few fF of load and 3 ns to settle
Xng2a d2n q1 ng2x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle
Xng2b ng2x q0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle
Xng2c ng2x q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle

* fb = q0 or not q2, which rises on entering any loaded state so that every period is whole
Xpf1 fx q0 avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u              $ series pair, widened so fbn rises about as fast as it falls
Xpf2 fbn q2n fx avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u              $ series pair, widened so fbn rises about as fast as it falls
Xnf1 fbn q0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u               $ sets the fb rising edge with the inverter below
Xnf2 fbn q2n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ sets the fb rising edge with the inverter below
Xpf3 fb fbn avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ PFD and logic clock inputs and 20 fF of wire, about 30 fF
Xnf3 fb fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                   $ PFD and logic clock inputs and 20 fF of wire, about 30 fF
.ends
