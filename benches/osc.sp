Tapro drawn oscillator core: control voltage for 600 MHz in the band nearest it at 0.6 V
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include benches/flop_clock_pin.spice

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func gain(v) {min(0.65 + 0.583*v, 1.0 + 0.25*v)}

* set 1: one plateau at 0.6 V, set 2: 0.75 and 0.9 V, set 3: 0.45 and 0.3 V
.param code=3 set=1 fest=500e6
.param v1={set == 1 ? 0.6 : set == 2 ? 0.75 : 0.45} v2={set == 1 ? 0.6 : set == 2 ? 0.9 : 0.3}
.param s1=3n s2={3n + 20n*abs(v2 - v1)}
.param d1={s1 + 7/(fest*gain(v1))} d2={set == 1 ? 0.4n : s2 + 7/(fest*gain(v2))}
.param t1={d1} t2={t1 + d2}

* supplies, the ring's own through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vring avdd avring 0

* logic inputs
ven en 0 {dvdd}
vb0 b0 0 {dvdd*bit(code, 0)}
vb1 b1 0 {dvdd*bit(code, 1)}
vb2 b2 0 {dvdd*bit(code, 2)}

* vctrl through 1 kohm, which charges the V-to-I gate and its wire in well under the 3 ns that a plateau settles
vvctrl vsrc 0 pwl(0 {v1} {t1} {v1} {t1 + 0.2n} {v2} {t2} {v2})
rsrc vsrc vctrl 1k

* drawn core
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xring avring 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring

* estimated wire loads between the cells and to the buffer
ctune tune 0 10f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvctrl vctrl 0 30f
cph4 ph4 0 2f

* buffer with its divider, and the clock pins of the serializer's eight flops
xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer
cclkdiv clkdiv 0 5f
cdiv2 div2q 0 5f
cclkout clkout 0 20f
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

* Walk from band 3 toward 600 MHz at 0.6 V until a band lies farther from it than the last, since the
* bands rise with the code. The deck times each band only to choose the next; the post measures again.
setplot const
let fmid = vector(8)*0
let fe = 500e6
let code = 3
let step = 0
let best = -1
let done = 0
while const.done < 0.5
  set c = $&const.code
  alterparam code=$c
  alterparam set=1
  alterparam fest=$&const.fe
  reset
  let tstop = @vvctrl[pwl][6]
  tran 40p $&tstop
  wrdata scan_b{$c}.txt v(clkout) v(vctrl) i(vring)
  meas tran tp trig v(clkout) val=0.55 rise=1 td=4n targ v(clkout) val=0.55 rise=4 td=4n
  let const.fmid[$c] = 3/tp
  if const.step eq 0
    let const.step = 1
    if const.fmid[$c] > 600e6
      let const.step = -1
    end
    let const.best = const.code
  else
    set b = $&const.best
    if abs(const.fmid[$c] - 600e6) < abs(const.fmid[$b] - 600e6)
      let const.best = const.code
    else
      let const.done = 1
    end
  end
  let const.code = const.code + const.step
  if const.code < 0
    let const.done = 1
  end
  if const.code > 7
    let const.done = 1
  end
  let const.fe = 3/tp*(5 + const.code)/(5 + $c)*0.93
end

* the band's curve on the side of 0.6 V where 600 MHz lies
set b = $&const.best
alterparam code=$b
alterparam set=2
if const.fmid[$b] > 600e6
  alterparam set=3
end
let const.fe = const.fmid[$b]*0.93
alterparam fest=$&const.fe
reset
let tstop = @vvctrl[pwl][6]
tran 40p $&tstop
wrdata curve_b{$b}.txt v(clkout) v(vctrl) i(vring)
.endc
.end
