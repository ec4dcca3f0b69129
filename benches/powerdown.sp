Tapro power-down bench: off current, phase levels and start-up of the oscillator core
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_reg.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_taps.spice
.include spice/tapro_lf.spice
.include sg13g2_stdcell.spice
.include benches/flop_clock_pin.spice

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* The band each corner uses for about 600 MHz at vctrl = 0.6 V in the vco bench (3 at tt,
* 4 at ss, 2 at ff). The corners are told apart by their supply, the only corner value a deck sees.
.param band={vdd < 1.17 ? 4 : vdd > 1.23 ? 2 : 3}

* en low from the start, high at 10 ns for 190 ns, then low again to the end of the run at 225 ns.
* The drawn core at ss runs its first period about 55 ns after en and comes within 1% of its
* period about 100 ns after en, so 190 ns leaves 20 settled cycles with margin. Every nanosecond
* of the run costs about 0.4 CPU seconds, so it is kept this short.
.param ton=10n toff=200n

* supplies, the core and buffer through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcore avdd avcore 0

* en from the logic, a DVDD buffer behind a 50 ohm source with 100 ps edges
vensrc ensrc 0 pwl(0 0 {ton} 0 {ton + 100p} {dvdd} {toff} {dvdd} {toff + 100p} 0)
rensrc ensrc enin 50
xendrive en enin dvdd 0 sg13g2_buf_1

* band code and taps, static
vb0 b0 0 {dvdd*bit(band, 0)}
vb1 b1 0 {dvdd*bit(band, 1)}
vb2 b2 0 {dvdd*bit(band, 2)}
vlo sel_lo 0 0
vmid sel_mid 0 0
vhi sel_hi 0 0

* oscillator core and buffer
xbias avcore 0 en vbn vbp tapro_bias
xbands avcore 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xreg avcore 0 en vring tapro_reg
xring vring 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer vring 0 ph4 clkout clkdiv tapro_buffer

* vctrl held at 0.6 V by the charge on the loop filter, taps released
xtaps avdd 0 sel_lo sel_mid sel_hi vctrl zero tapro_taps
xlf vctrl zero 0 tapro_lf
.ic v(vctrl)=0.6 v(zero)=0.6

* wire loads as in tapro_pll
cph4 ph4 0 2f
ctune tune 0 10f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvctrl vctrl 0 30f
czero zero 0 20f
cclkdiv clkdiv 0 5f
cdiv2 div2q 0 5f
cclkout clkout 0 20f

* divider input, and the clock pins of the serializer's eight flops
xdiv2 avdd 0 clkdiv div2q tapro_div2
xf1 clkout dvdd 0 flop_clock_pin
xf2 clkout dvdd 0 flop_clock_pin
xf3 clkout dvdd 0 flop_clock_pin
xf4 clkout dvdd 0 flop_clock_pin
xf5 clkout dvdd 0 flop_clock_pin
xf6 clkout dvdd 0 flop_clock_pin
xf7 clkout dvdd 0 flop_clock_pin
xf8 clkout dvdd 0 flop_clock_pin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* The run starts from the operating point with en low, so the ring must leave the power-down
* state by itself. There is no kick on the phases.
tran 30p 225n
wrdata powerdown.txt v(en) v(clkout) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(xbuffer.a) i(vcore)
.endc
.end
