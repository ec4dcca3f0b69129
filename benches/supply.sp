Tapro supply bench: clkout edge deviation for 10 mV peak at 100 MHz on AVDD, vctrl held on the filter
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_lf.spice
.include benches/flop_clock_pin.spice

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* run selection, set from the control section
.param band=3 vset=0.6 ripple=0

* AVDD pin, its ripple starting at 20 ns, a whole number of its periods
vavdd avdd_pin 0 sin({vdd} {ripple} 100meg 20n 0 0)
vdvdd dvdd 0 {dvdd}

* Supply network of the oscillator as planned. The AVDD strap from the pad to the oscillator is
* taken as 1 ohm, an estimate of the same kind as the wire loads in tapro_pll.spice, and the drawn
* oscillator is to hold one cap_cmim unit of the filter's C0 size across its own avdd and vss.
* Their corner is near 30 GHz, so the ripple reaches the block whole and the pair only smooths the
* ring's own current pulses.
rrail avdd_pin avdd 1
xdecouple avdd 0 cap_cmim w=55u l=60u

* control inputs from the logic
ven en 0 {dvdd}
vb0 b0 0 {dvdd*bit(band, 0)}
vb1 b1 0 {dvdd*bit(band, 1)}
vb2 b2 0 {dvdd*bit(band, 2)}

* vctrl on the loop filter
* The operating point sets vctrl and the filter's zero node to vset through rhold. Its 100 Mohm
* against C2 and C0 leaves vctrl free at 100 MHz, where only the filter holds it as in the loop.
vset vhold 0 {vset}
rhold vhold vctrl 100meg
xlf vctrl zero 0 tapro_lf

* oscillator core and buffer
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xring avdd 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer

* wire loads of tapro_pll.spice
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

* a kick on the phases starts the ring at once
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save clkout vctrl b0 b1 b2

* The search values live in the constants plot, because every tran makes a new current plot.
setplot const
let target = 600e6
let best = 0
let v0 = 0.6
let f0 = 0
let v1 = 0
let f1 = 0
let v2 = 0

* The band nearest 600 MHz at vctrl = 0.6 V is taken from band 3 by the frequency plan's
* f = (5 + code) u, and the secant search then finds vctrl in that band. Each short run takes
* 50 steps a cycle. The first run is the deck's own, band 3 at 0.6 V, and needs no reset.
tran 33p 20n 0 33p
meas tran tp trig v(clkout) val=0.55 rise=1 td=8n targ v(clkout) val=0.55 rise=6 td=8n
let const.best = floor(const.target*tp/5*8 - 4.5)
let const.f0 = 5/tp
if const.best < 0
  let const.best = 0
end
if const.best > 7
  let const.best = 7
end
alterparam band=$&const.best
if const.best ne 3
  reset
  tran 33p 20n 0 33p
  meas tran tp trig v(clkout) val=0.55 rise=1 td=8n targ v(clkout) val=0.55 rise=6 td=8n
  let const.f0 = 5/tp
end

* secant search on vctrl, the first step from Kvco/f of about 0.6 /V
let const.v1 = const.v0 + (const.target - const.f0)/(0.6*const.f0)
alterparam vset=$&const.v1
reset
tran 33p 20n 0 33p
meas tran tp trig v(clkout) val=0.55 rise=1 td=8n targ v(clkout) val=0.55 rise=6 td=8n
let const.f1 = 5/tp
let const.v2 = const.v1
if abs(const.f1 - const.f0) > 1e5
  let const.v2 = const.v1 + (const.target - const.f1)*(const.v1 - const.v0)/(const.f1 - const.f0)
end

* One run at 200 steps a 600 MHz cycle. Up to 20 ns it runs without ripple, and its edges
* from 10 to 20 ns give the measurement's own floor, which must be near zero. A large value
* there means the operating point drifts or the step is too coarse. The ripple then gets one
* period to settle and eight to be measured.
alterparam vset=$&const.v2
alterparam ripple=10m
reset
tran 8.33p 110n 0 8.33p
wrdata ripple.txt v(clkout) v(vctrl) v(b0) v(b1) v(b2)
.endc
.end
