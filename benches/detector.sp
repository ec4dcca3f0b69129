* Detector bench: mean pump current with fb 20% fast and 20% slow at each N
.include spice/tapro_refbuf.spice
.include spice/tapro_div456.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice

* The ring clock runs at N x 50 MHz x ratio. fb then slips one whole period against the
* reference every 100 ns, and its edges meet the reference at six (fast) or four (slow) phases
* a beat. Each case is run at four start phases spread across one of those steps.
.param divide=12 ratio=1.2 phase=0
.param ring={divide*50e6*ratio}
.param step={ratio > 1 ? 20n/6 : 20n/4}
.param shift={2n + phase*step/4}

* supplies, trim code 3, pump enabled
vavdd avdd 0 {vdd}
vlogic logic 0 {dvdd}
vzerocode zerocode 0 0
vs0 s0 0 {divide == 10 ? dvdd : 0}
vs1 s1 0 {divide == 12 ? dvdd : 0}

* reference, 50 ohm and 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} 3.95n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* div2's output, 50 ohm and 100 ps edges at half the ring clock, squared by a refbuf copy into
* div456 with its wire load. div2 itself is left out, because its clock at up to 1.44 GHz would
* set the time step of every run, and fb still comes from div456's own output stage.
vclk csrc 0 pulse(0 {vdd} {shift} 100p 100p {1/ring - 100p} {2/ring})
rclk csrc cin 50
xdrive avdd 0 cin half tapro_refbuf
chalf half 0 5f
xdiv456 avdd 0 half s0 s1 fb tapro_div456
cfb fb 0 20f

* detector and pump, vctrl and the zero node held at 0.6 V
xpfd avdd 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcp avdd 0 logic logic up dn zerocode zerocode logic logic zerocode vctrl zero tapro_cp
vhold vctrl 0 0.6
vzero zero 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Each run steps at most 50 ps, 55 steps a period of div456's fastest clock (360 MHz). Against
* 25 ps it moved the mean currents at tt by 4.5% at most, the fast case at N = 12. A 100 ps step
* moved that case by 14% from the 25 ps run, more than a tenth of its distance from zero, so it
* was not taken (at 25 ps a plain ngspice run of the deck that signoff sim wrote on commit
* e4f28a3, at 50 and 100 ps signoff sim on copies of that commit).
alterparam divide=8
alterparam ratio=1.2
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n8_fast_0.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=1.2
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n8_fast_1.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=1.2
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n8_fast_2.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=1.2
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n8_fast_3.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=0.8
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n8_slow_0.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=0.8
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n8_slow_1.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=0.8
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n8_slow_2.txt v(ref) v(fb) i(vhold)
alterparam divide=8
alterparam ratio=0.8
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n8_slow_3.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=1.2
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n10_fast_0.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=1.2
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n10_fast_1.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=1.2
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n10_fast_2.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=1.2
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n10_fast_3.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=0.8
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n10_slow_0.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=0.8
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n10_slow_1.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=0.8
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n10_slow_2.txt v(ref) v(fb) i(vhold)
alterparam divide=10
alterparam ratio=0.8
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n10_slow_3.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=1.2
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n12_fast_0.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=1.2
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n12_fast_1.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=1.2
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n12_fast_2.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=1.2
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n12_fast_3.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=0.8
alterparam phase=0
reset
tran 1p 130n 0 50p
wrdata fd_n12_slow_0.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=0.8
alterparam phase=1
reset
tran 1p 130n 0 50p
wrdata fd_n12_slow_1.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=0.8
alterparam phase=2
reset
tran 1p 130n 0 50p
wrdata fd_n12_slow_2.txt v(ref) v(fb) i(vhold)
alterparam divide=12
alterparam ratio=0.8
alterparam phase=3
reset
tran 1p 130n 0 50p
wrdata fd_n12_slow_3.txt v(ref) v(fb) i(vhold)
.endc
.end
