* Static divide-by-4, 5 or 6 with fb high for half its period, new modulus only at its terminal count
.subckt tapro_div456 avdd vss clk s0 s1 fb

* local clock phases
Xpckb ckb clk avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u               $ fourteen clock gates on each phase, edges near 40 ps
Xnckb ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ fourteen clock gates on each phase, edges near 40 ps
Xpck ck ckb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                 $ fourteen clock gates on each phase, edges near 40 ps
Xnck ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                 $ fourteen clock gates on each phase, edges near 40 ps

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
Xpsi2 q2n q2 avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u            $ slave inverter, q2n drives four gates and the fb stack
Xnsi2 q2n q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u              $ slave inverter, q2n drives four gates and the fb stack
Xpsk2 qk2 q2n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ slave keeper, clocked so it never fights the gate
Xpsc2 q2 ck qk2 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsc2 q2 ckb rk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ slave keeper, on while ck is low
Xnsk2 rk2 q2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u             $ slave keeper, clocked so it never fights the gate

* modulus register, clocked as q1 falls on entering the terminal state 001
Xpclk1 modeckb q1n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ eight clock gates, edges fast enough that no flop races through
Xnclk1 modeckb q1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ eight clock gates, edges fast enough that no flop races through
Xpclk2 modeck modeckb avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ eight clock gates, edges fast enough that no flop races through
Xnclk2 modeck modeckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ eight clock gates, edges fast enough that no flop races through

* s0 and s1 enter through inverters, so the register's transmission gates never kick the logic's wires
Xpin0 s0n s0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ static control input, speed unimportant
Xnin0 s0n s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant
Xpin1 s1n s1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u            $ static control input, speed unimportant
Xnin1 s1n s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              $ static control input, speed unimportant

* register bit 0 (mode0 follows s0), master open while modeck is low
Xnrm0 s0n modeckb rm0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ master gate, minimum size
Xprm0 s0n modeck rm0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ master gate, minimum size
Xprmi0 rmb0 rm0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u         $ master inverter, drives the slave gate only
Xnrmi0 rmb0 rm0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ master inverter, drives the slave gate only
Xprmk0 rpk0 rmb0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ master keeper, clocked so it never fights the gate
Xprmc0 rm0 modeckb rpk0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ master keeper, on while modeck is high
Xnrmc0 rm0 modeck rnk0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ master keeper, on while modeck is high
Xnrmk0 rnk0 rmb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ master keeper, clocked so it never fights the gate
* register bit 0, slave open while modeck is high
Xnrs0 mode0 modeck rmb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ slave gate, also charges the gates on mode0
Xprs0 mode0 modeckb rmb0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave gate, also charges the gates on mode0
Xprsi0 mode0n mode0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     $ slave inverter, drives one gate pair and the keeper
Xnrsi0 mode0n mode0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ slave inverter, drives one gate pair and the keeper
Xprsk0 rqk0 mode0n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ slave keeper, clocked so it never fights the gate
Xprsc0 mode0 modeck rqk0 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave keeper, on while modeck is low
Xnrsc0 mode0 modeckb rrk0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave keeper, on while modeck is low
Xnrsk0 rrk0 mode0n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ slave keeper, clocked so it never fights the gate

* register bit 1 (mode1 follows s1), master open while modeck is low
Xnrm1 s1n modeckb rm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ master gate, minimum size
Xprm1 s1n modeck rm1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u         $ master gate, minimum size
Xprmi1 rmb1 rm1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u         $ master inverter, drives the slave gate only
Xnrmi1 rmb1 rm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ master inverter, drives the slave gate only
Xprmk1 rpk1 rmb1 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ master keeper, clocked so it never fights the gate
Xprmc1 rm1 modeckb rpk1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ master keeper, on while modeck is high
Xnrmc1 rm1 modeck rnk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ master keeper, on while modeck is high
Xnrmk1 rnk1 rmb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ master keeper, clocked so it never fights the gate
* register bit 1, slave open while modeck is high
Xnrs1 mode1 modeck rmb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ slave gate, also charges the gates on mode1
Xprs1 mode1 modeckb rmb1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave gate, also charges the gates on mode1
Xprsi1 mode1n mode1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     $ slave inverter, drives one gate pair and the keeper
Xnrsi1 mode1n mode1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ slave inverter, drives one gate pair and the keeper
Xprsk1 rqk1 mode1n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ slave keeper, clocked so it never fights the gate
Xprsc1 mode1 modeck rqk1 avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave keeper, on while modeck is low
Xnrsc1 mode1 modeckb rrk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ slave keeper, on while modeck is low
Xnrsk1 rrk1 mode1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ slave keeper, clocked so it never fights the gate

* The count is a Johnson ring through q0 q1 q2 = 000 100 110 111 011 001. The terminal state 001
* loads 110, 100 or 000 for s1 s0 = 00, 01 or 10, and code 11 divides by 6 as 10 does. The register
* takes s0 and s1 on entering 001 and holds them for the whole next count, so a change of code
* anywhere else has no effect and the load and the fb decode always agree on the modulus.

* sel4 = not (mode0 or mode1)
Xpsa sx mode0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant
Xpsb sel4 mode1 sx avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant
Xnsa sel4 mode0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant
Xnsb sel4 mode1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant

* sel5 = not (mode0n or mode1)
Xpsc sy mode0n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ static within a count, speed unimportant
Xpsd sel5 mode1 sy avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant
Xnsc sel5 mode0n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ static within a count, speed unimportant
Xnsd sel5 mode1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u           $ static within a count, speed unimportant

* d0 = not (q2 and (q1 or mode1))
Xpg0a d0 q2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ a few fF of load and 3 ns to settle
Xpg0b d0 q1 pg0x avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ a few fF of load and 3 ns to settle
Xpg0c pg0x mode1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u           $ a few fF of load and 3 ns to settle
Xng0a d0 q2 ng0x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ a few fF of load and 3 ns to settle
Xng0b ng0x q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle
Xng0c ng0x mode1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ a few fF of load and 3 ns to settle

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

* The divide-by-5 stretches fb by half an input cycle. A latch open while ck is low copies the
* high phase of not q2 half a cycle late, and fb is the OR of the two. In the other moduli sel5
* holds the latch low.

* stretchdn = not (q2n and sel5)
Xpla stretchdn q2n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ light load on q2n, half a cycle to settle
Xplb stretchdn sel5 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ light load on q2n, half a cycle to settle
Xnla stretchdn q2n nlx vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u        $ series pair, widened
Xnlb nlx sel5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u             $ series pair, widened

* stretch latch, open while ck is low
Xnl stretchdn ckb stretchn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ latch gate, closes on the rising ck edge before q2n moves
Xpl stretchdn ck stretchn avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ latch gate, closes on the rising ck edge before q2n moves
Xpli stretch stretchn avdd avdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u   $ latch inverter, drives the fb gate and the keeper
Xnli stretch stretchn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     $ latch inverter, drives the fb gate and the keeper
Xplk lpk stretch avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ latch keeper, clocked so it never fights the gate
Xplc stretchn ckb lpk avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        $ latch keeper, on while ck is high
Xnlc stretchn ck lnk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ latch keeper, on while ck is high
Xnlk lnk stretch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u          $ latch keeper, clocked so it never fights the gate

* fb = not q2 or (sel4 and q0) or stretch. fb rises on entering any loaded state whatever the
* modulus, so every period is whole. Each input moves one way at each edge, so the decode has no
* glitch. High states are 110 111 for N = 8, 100 110 and half of 111 for N = 10, 000 100 110 for N = 12.
Xpf1 pfx q0 avdd avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u             $ three in series, widened so fbn rises about as fast as it falls
Xpf2 pfx sel4 avdd avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u           $ three in series, widened so fbn rises about as fast as it falls
Xpf3 pfy stretch pfx avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u         $ three in series, widened so fbn rises about as fast as it falls
Xpf4 fbn q2n pfy avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u             $ three in series, q2n nearest fbn because it switches at N = 12
Xnf1 fbn q2n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u              $ sets the fb rising edge with the inverter below
Xnf2 fbn q0 nfx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u               $ series pair, holds fb high through 111 at N = 8
Xnf3 nfx sel4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u             $ series pair, holds fb high through 111 at N = 8
Xnf4 fbn stretch vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u          $ holds fbn low through the stretched half cycle
Xpfo fb fbn avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                 $ PFD and logic clock inputs and 20 fF of wire, about 30 fF
Xnfo fb fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                   $ PFD and logic clock inputs and 20 fF of wire, about 30 fF
.ends
