* Detector bench: mean pump current with fb 20% fast and 20% slow at each N
.include spice/tapro_refbuf.spice
.include spice/tapro_div456.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice

* supplies, trim code 3, pump enabled, N = 8 until the control block sets it
vavdd avdd 0 {vdd}
vlogic logic 0 {dvdd}
vzerocode zerocode 0 0
vs0 s0 0 0
vs1 s1 0 0

* reference, 50 ohm and 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} 3.95n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* div2's output, 50 ohm and 100 ps edges at half the ring clock, squared by a refbuf copy into
* div456 with its wire load. div2 itself is left out, because its clock at up to 1.44 GHz would
* set the time step of every run, and fb still comes from div456's own output stage. The control
* block sets the clock's timing, and s0 and s1, for each case.
vclk csrc 0 pulse(0 {vdd} 2n 100p 100p 1n 2n)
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
save v(ref) v(fb) i(vhold)

* The ring clock runs at N x 50 MHz x ratio, the ratio 1.2 (fast) or 0.8 (slow). fb then slips
* one whole period against the reference every 100 ns, and its edges meet the reference at six
* (fast) or four (slow) phases a beat, a step of 20 ns / 6 or 20 ns / 4 apart. Each case is run at
* four start phases spread across one step, so the clock starts 2 ns + phase x step / 4 in, and
* runs high for 1 / ring - 100 ps of its period of 2 / ring.
*
* The cases differ only in s0, s1 and the clock, so alter sets those sources and no run needs the
* reset that alterparam would, about 1 CPU s each. Each run still finds its own operating point.
* It stops at 125 ns, just after the beat that the figures take ends near 124 ns.
*
* Each run steps at most 50 ps, 55 steps a period of div456's fastest clock (360 MHz). Against
* 25 ps it moved the mean currents at tt by 4.5% at most, the fast case at N = 12. A 100 ps step
* moved that case by 14% from the 25 ps run, more than a tenth of its distance from zero, so it
* was not taken (at 25 ps a plain ngspice run of the deck that signoff sim wrote on commit
* e4f28a3, at 50 and 100 ps signoff sim on copies of that commit).
let vdd = @vavdd[dc]
let dvdd = @vlogic[dc]

* N = 8
alter vs0 dc = 0
alter vs1 dc = 0
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n8_fast_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2.83333333333n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n8_fast_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.66666666667n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n8_fast_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n8_fast_3.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 3.025n 6.25n ]
tran 1p 125n 0 50p
wrdata fd_n8_slow_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.25n 100p 100p 3.025n 6.25n ]
tran 1p 125n 0 50p
wrdata fd_n8_slow_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 3.025n 6.25n ]
tran 1p 125n 0 50p
wrdata fd_n8_slow_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 5.75n 100p 100p 3.025n 6.25n ]
tran 1p 125n 0 50p
wrdata fd_n8_slow_3.txt v(ref) v(fb) i(vhold)
destroy all

* N = 10
alter vs0 dc = dvdd
alter vs1 dc = 0
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 1.56666666667n 3.33333333333n ]
tran 1p 125n 0 50p
wrdata fd_n10_fast_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2.83333333333n 100p 100p 1.56666666667n 3.33333333333n ]
tran 1p 125n 0 50p
wrdata fd_n10_fast_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.66666666667n 100p 100p 1.56666666667n 3.33333333333n ]
tran 1p 125n 0 50p
wrdata fd_n10_fast_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 1.56666666667n 3.33333333333n ]
tran 1p 125n 0 50p
wrdata fd_n10_fast_3.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 2.4n 5n ]
tran 1p 125n 0 50p
wrdata fd_n10_slow_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.25n 100p 100p 2.4n 5n ]
tran 1p 125n 0 50p
wrdata fd_n10_slow_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 2.4n 5n ]
tran 1p 125n 0 50p
wrdata fd_n10_slow_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 5.75n 100p 100p 2.4n 5n ]
tran 1p 125n 0 50p
wrdata fd_n10_slow_3.txt v(ref) v(fb) i(vhold)
destroy all

* N = 12
alter vs0 dc = 0
alter vs1 dc = dvdd
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 1.28888888889n 2.77777777778n ]
tran 1p 125n 0 50p
wrdata fd_n12_fast_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2.83333333333n 100p 100p 1.28888888889n 2.77777777778n ]
tran 1p 125n 0 50p
wrdata fd_n12_fast_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.66666666667n 100p 100p 1.28888888889n 2.77777777778n ]
tran 1p 125n 0 50p
wrdata fd_n12_fast_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 1.28888888889n 2.77777777778n ]
tran 1p 125n 0 50p
wrdata fd_n12_fast_3.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 2n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n12_slow_0.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 3.25n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n12_slow_1.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 4.5n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n12_slow_2.txt v(ref) v(fb) i(vhold)
destroy all
alter @vclk[pulse] = [ 0 $&vdd 5.75n 100p 100p 1.98333333333n 4.16666666667n ]
tran 1p 125n 0 50p
wrdata fd_n12_slow_3.txt v(ref) v(fb) i(vhold)
destroy all
.endc
.end
