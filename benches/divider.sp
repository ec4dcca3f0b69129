Tapro divider bench: buffer, div2, div456 and refbuf at one corner
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_div456.spice
.include spice/tapro_refbuf.spice
.include spice/tapro_pfd.spice
.include sg13g2_stdcell.spice
.include benches/flop_clock_pin.spice

* per is the ring period, c = 2 per is the div456 clock period
.param per=769.23p
.param c={2*per}

* The ring's ph4 has 10 to 90% edges of about a fifth of its period, so the source ramps over
* 0.28 of the period instead of a fixed 100 ps. At 150 MHz that is a 1.9 ns edge into the buffer.
.param ramp={0.28*per}

* supplies, dividers alone on vdiv so that their current can be read
vdiv avdd 0 pwl(0 0 1n {vdd})
vbuf avbuf 0 {vdd}
vrb avref 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ring phase into the buffer through 50 ohm
vph4 psrc 0 pulse(0 {vdd} 2n {ramp} {ramp} {per/2-ramp} {per})
rph4 psrc ph4 50
cph4 ph4 0 2f
xbuffer avbuf 0 ph4 clkout clkdiv tapro_buffer

* serializer load on clkout, the clock pins of eight flops and 20 fF
cclkout clkout 0 20f
xf1 clkout dvdd 0 flop_clock_pin
xf2 clkout dvdd 0 flop_clock_pin
xf3 clkout dvdd 0 flop_clock_pin
xf4 clkout dvdd 0 flop_clock_pin
xf5 clkout dvdd 0 flop_clock_pin
xf6 clkout dvdd 0 flop_clock_pin
xf7 clkout dvdd 0 flop_clock_pin
xf8 clkout dvdd 0 flop_clock_pin

* dividers with their wire loads
cclkdiv clkdiv 0 5f
xdiv2 avdd 0 clkdiv q tapro_div2
cq q 0 5f
xdiv456 avdd 0 q s0 s1 fb tapro_div456

* fb loads, the PFD and one logic clock pin that toggles as a counter bit
cfb fb 0 20f
xpfd avref 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcount count countn fb countn dvdd dvdd 0 sg13g2_dfrbp_1

* modulus code, N = 12 from power-up for hold div456 clocks, then every change between N = 8, 10 and
* 12 mid-count. The supply run holds N = 12 by moving the changes past its end.
.param hold=18.4
vs0 s0 0 pwl(0 0 {(hold+17.6)*c} 0 {(hold+17.6)*c+100p} {vdd} {(hold+39.1)*c} {vdd} {(hold+39.1)*c+100p} 0
+ {(hold+64.3)*c} 0 {(hold+64.3)*c+100p} {vdd} {(hold+85.8)*c} {vdd} {(hold+85.8)*c+100p} 0)
vs1 s1 0 pwl(0 {vdd} {hold*c} {vdd} {hold*c+100p} 0 {(hold+39.1)*c} 0 {(hold+39.1)*c+100p} {vdd}
+ {(hold+64.3)*c} {vdd} {(hold+64.3)*c+100p} 0 {(hold+103.4)*c} 0 {(hold+103.4)*c+100p} {vdd})

* reference, 50 MHz through 50 ohm with 100 ps edges
vref rsrc 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
rref rsrc refin 50
xrefbuf avref 0 refin ref tapro_refbuf
cref ref 0 10f
creflogic ref 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* div456 with the ring at 1.3 GHz through every modulus change, stopped two N = 12 periods after
* the last. Its first 17.4 ns from power-up also judge div2 at 1.3 GHz, 6% above the ring's top at
* ff. There the worst high and low levels of q lie within 0.5 mV of a run with a 3.5 ps step at tt,
* ss and ff.
tran 15p 213n 0 15p
wrdata div456.txt v(ph4) v(clkdiv) v(q) v(fb) v(s0) v(s1)

* div2 at the lowest ring frequency, 150 MHz, at about 48 steps a cycle for seven q periods. Over
* eleven periods the worst levels of q lay within 1 mV of a run with a 35 ps step at tt, ss and ff,
* and within 0.2 mV of those over the first seven.
alterparam per=6.6667n
reset
tran 140p 110n 0 140p
wrdata div2_low.txt v(clkdiv) v(q)

* supply current with the ring at 600 MHz and N = 12, and the reference delay
alterparam per=1.6667n
alterparam hold=24.4
reset
tran 20p 80n 0 20p
wrdata power.txt v(q) v(fb) i(vdiv) v(refin) v(ref)
.endc
.end
