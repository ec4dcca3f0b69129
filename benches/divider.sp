Tapro divider bench: div2, div456 and refbuf at one corner
.include spice/tapro_refbuf.spice
.include spice/tapro_div2.spice
.include spice/tapro_div456.spice

* per is the ring period, c = 2 per is the div456 clock period
.param per=1.5385n
.param c={2*per}

* supplies, dividers alone on vdiv so that their current can be read
Vdiv avdd 0 pwl(0 0 1n {vdd})
Vdrv vdrv 0 pwl(0 0 1n {vdd})
Vrb vrb 0 {vdd}

* ring clock, 50 ohm and 100 ps edges, squared by a refbuf copy as clkdiv
Vclk csrc 0 pulse(0 {vdd} 2n 100p 100p {per/2-100p} {per})
Rclk csrc cin 50
Xdrive vdrv 0 cin clkdiv tapro_refbuf
Cclkdiv clkdiv 0 5f

* dividers with their wire loads, fb loaded by the PFD and logic clock inputs
Xdiv2 avdd 0 clkdiv q tapro_div2
Cq q 0 5f
Xdiv456 avdd 0 q s0 s1 fb tapro_div456
Cfbwire fb 0 20f
Cfbpfd fb 0 5f
Cfblogic fb 0 5f

* modulus code, N = 12 from power-up, then every change between N = 8, 10 and 12 mid-count
Vs0 s0 0 pwl(0 0 {42.0*c} 0 {42.0*c+100p} {vdd} {63.5*c} {vdd} {63.5*c+100p} 0
+ {88.7*c} 0 {88.7*c+100p} {vdd} {110.2*c} {vdd} {110.2*c+100p} 0)
Vs1 s1 0 pwl(0 {vdd} {24.4*c} {vdd} {24.4*c+100p} 0 {63.5*c} 0 {63.5*c+100p} {vdd}
+ {88.7*c} {vdd} {88.7*c+100p} 0 {127.8*c} 0 {127.8*c+100p} {vdd})

* reference, 50 MHz through 50 ohm with 100 ps edges
Vref rsrc 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
Rref rsrc refin 50
Xrefbuf vrb 0 refin ref tapro_refbuf
Crefwire ref 0 10f
Crefpfd ref 0 5f
Creflogic ref 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* div2 at 1.3 GHz from power-up
alterparam per=769.23p
reset
tran 15p 17.4n 0 15p
wrdata div2_1300.txt v(clkdiv) v(q)

* div2 at the lowest ring frequency, 150 MHz
alterparam per=6.6667n
reset
tran 130p 148.7n 0 130p
wrdata div2_low.txt v(clkdiv) v(q)

* div456 at 325 MHz through every modulus change
alterparam per=1.5385n
reset
tran 30p 476n 0 30p
wrdata div456.txt v(q) v(fb) v(s0) v(s1)

* supply current at a 600 MHz ring and N = 12, and the reference delay
alterparam per=1.6667n
reset
tran 30p 80n 0 30p
wrdata power.txt v(q) v(fb) i(vdiv) v(refin) v(ref)
.endc
.end
