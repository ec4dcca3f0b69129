Tapro oscillator bench: tuning curves, temperature drift and band switching
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_reg.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_taps.spice
.include spice/tapro_lf.spice
.include benches/flop_clock_pin.spice

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func gain(v) {min(0.65 + 0.583*v, 1.0 + 0.25*v)}

* run selection, set from the control section
* set 1: corner sweep, 2: rest of the tuning curve, 3: one plateau at 0.6 V,
* 5 and 6: the lower or upper part of the curve only, out to 0 V or AVDD
.param code=0 code2=0 set=1 fest=300e6 rsrc=1m pulse=0
.param te1=1 te2=2 te3=3 ts1=1 ts2=2

* vctrl plateaus: a settling time that grows with the step, then seven periods at the expected frequency
.param v1={set == 1 ? 0 : set == 2 ? 0.3 : set == 5 ? 0.45 : set == 6 ? 0.75 : 0.6}
.param v2={set == 1 ? 0.55 : set == 2 ? 0.45 : set == 5 ? 0.3 : set == 6 ? 0.9 : 0.6}
.param v3={set == 1 ? 0.6 : set == 2 ? 0.75 : set == 5 ? 0 : set == 6 ? vdd : 0.6}
.param v4={set == 1 ? 0.65 : set == 2 ? 0.9 : set == 5 ? 0 : set == 6 ? vdd : 0.6}
.param v5={set == 1 ? vdd : set == 2 ? 0.9 : set == 5 ? 0 : set == 6 ? vdd : 0.6}
.param levels={set == 1 ? (code == 7 ? 5 : 4) : set == 2 ? 4 : set == 3 ? 1 : 3}
.param s1=3n s2={3n + 20n*abs(v2 - v1)} s3={3n + 20n*abs(v3 - v2)} s4={3n + 20n*abs(v4 - v3)}
+ s5={3n + 20n*abs(v5 - v4)}
.param d1={s1 + 7/(fest*gain(v1))}
.param d2={levels >= 2 ? s2 + 7/(fest*gain(v2)) : 0.4n}
.param d3={levels >= 3 ? s3 + 7/(fest*gain(min(v3, 1.2))) : 0.4n}
.param d4={levels >= 4 ? s4 + 7/(fest*gain(min(v4, 1.2))) : 0.4n}
.param d5={levels >= 5 ? s5 + 7/(fest*gain(min(v5, 1.2))) : 0.4n}
.param t1={d1} t2={t1 + d2} t3={t2 + d3} t4={t3 + d4} t5={t4 + d5}

* supplies, the ring's own through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vring vreg avring 0

* control inputs from the logic, the band code stepping between code and code2 in the switching run
ven en 0 {dvdd}
vb0 b0 0 pwl(0 {dvdd*bit(code, 0)} {te1} {dvdd*bit(code, 0)} {te1 + 50p} {dvdd*bit(code2, 0)}
+ {te2} {dvdd*bit(code2, 0)} {te2 + 50p} {dvdd*bit(code, 0)} {te3} {dvdd*bit(code, 0)} {te3 + 50p} {dvdd*bit(code2, 0)})
vb1 b1 0 pwl(0 {dvdd*bit(code, 1)} {te1} {dvdd*bit(code, 1)} {te1 + 50p} {dvdd*bit(code2, 1)}
+ {te2} {dvdd*bit(code2, 1)} {te2 + 50p} {dvdd*bit(code, 1)} {te3} {dvdd*bit(code, 1)} {te3 + 50p} {dvdd*bit(code2, 1)})
vb2 b2 0 pwl(0 {dvdd*bit(code, 2)} {te1} {dvdd*bit(code, 2)} {te1 + 50p} {dvdd*bit(code2, 2)}
+ {te2} {dvdd*bit(code2, 2)} {te2 + 50p} {dvdd*bit(code, 2)} {te3} {dvdd*bit(code, 2)} {te3 + 50p} {dvdd*bit(code2, 2)})
vmid sel_mid 0 pwl(0 {dvdd*pulse} {ts1} {dvdd*pulse} {ts1 + 50p} 0)
vhi sel_hi 0 pwl(0 0 {ts1} 0 {ts1 + 50p} {dvdd*pulse} {ts2} {dvdd*pulse} {ts2 + 50p} 0)
vlo sel_lo 0 pwl(0 0 {ts2} 0 {ts2 + 50p} {dvdd*pulse})

* vctrl staircase; in the switching run rsrc opens and the taps drive vctrl through the filter
vvctrl vsrc 0 pwl(0 {v1} {t1} {v1} {t1 + 0.2n} {v2} {t2} {v2} {t2 + 0.2n} {v3} {t3} {v3}
+ {t3 + 0.2n} {v4} {t4} {v4} {t4 + 0.2n} {v5} {t5} {v5})
rsrc vsrc vctrl {rsrc}

* oscillator core
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xreg avdd 0 en vreg tapro_reg
xring avring 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer vreg 0 ph4 clkout clkdiv tapro_buffer
xtaps avdd 0 sel_lo sel_mid sel_hi vctrl zero tapro_taps
xlf vctrl zero 0 tapro_lf

* estimated wire loads
cph4 ph4 0 2f
ctune tune 0 10f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvctrl vctrl 0 30f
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

* The control section times each band roughly (five periods at 0.55 V, below every corner's half
* supply) only to size the plateaus and to choose which bands get a full curve. The post measures
* everything again from the tables and fails if a curve it needs is missing.
* Its own values live in the constants plot, because every tran makes a new current plot.
setplot const
let fcorner = vector(8)
let fcold = vector(8)
let fhot = vector(8)
let curved = vector(8)*0
let curvedcold = vector(8)*0
let curvedhot = vector(8)*0
let targets = vector(3)
let targets[0] = 400e6
let targets[1] = 500e6
let targets[2] = 600e6
let fe = 300e6
let best = 0
let gap = 0
let f = 0
let done = 0
let part = 6

* corner sweep: vctrl = 0, 0.55, 0.6, 0.65 in every band, and AVDD in band 7
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  alterparam code2=$c
  alterparam set=1
  alterparam fest=$&const.fe
  reset
  let tstop = @vvctrl[pwl][18]
  tran 40p $&tstop
  wrdata corner_b{$c}.txt v(clkout) v(vctrl) i(vring)
  let td = @vvctrl[pwl][8] + 4n
  meas tran tp trig v(clkout) val=0.55 rise=1 td=$&td targ v(clkout) val=0.55 rise=6 td=$&td
  let const.fcorner[$c] = 5/tp
  let const.fe = 5/tp*(6 + $c)/(5 + $c)*0.93
end

* rest of the tuning curve in the best band for each target
foreach k 0 1 2
  let const.gap = 1e12
  foreach c 0 1 2 3 4 5 6 7
    if abs(const.fcorner[$c] - const.targets[$k]) < const.gap
      let const.gap = abs(const.fcorner[$c] - const.targets[$k])
      let const.best = $c
    end
  end
  let const.done = 0
  foreach c 0 1 2 3 4 5 6 7
    if const.best eq $c
      let const.done = const.curved[$c]
      let const.curved[$c] = 1
      let const.fe = const.fcorner[$c]*0.93
    end
  end
  if const.done < 0.5
    alterparam code=$&const.best
    alterparam code2=$&const.best
    alterparam set=2
    alterparam fest=$&const.fe
    reset
    let tstop = @vvctrl[pwl][18]
    tran 40p $&tstop
    wrdata corner_curve_b{$&const.best}.txt v(clkout) v(vctrl) i(vring)
  end
end

* band code 3 to 4 and back and taps mid, high, low, with vctrl on the filter; the events are
* spread over different phases of the output cycle
alterparam code=3
alterparam code2=4
alterparam set=3
alterparam rsrc=1e12
alterparam pulse=1
alterparam te1=20.37n
alterparam ts1=31.61n
alterparam te2=42.84n
alterparam ts2=54.12n
alterparam te3=65.53n
reset
tran 40p 84n
wrdata switching.txt v(clkout) v(vctrl) v(b2) v(sel_hi)
alterparam rsrc=1m
alterparam pulse=0
alterparam te1=1
alterparam ts1=1
alterparam te2=2
alterparam ts2=2
alterparam te3=3

* drift: every band at 0.6 V at -40 and at 125 C
foreach side 0 1
  if $side eq 0
    set name = cold
    set temperature = -40
  else
    set name = hot
    set temperature = 125
  end
  foreach c 0 1 2 3 4 5 6 7
    let const.fe = const.fcorner[$c]*0.85
    alterparam code=$c
    alterparam code2=$c
    alterparam set=3
    alterparam fest=$&const.fe
    reset
    option temp=$temperature
    let tstop = @vvctrl[pwl][18]
    tran 40p $&tstop
    wrdata {$name}_scan_b{$c}.txt v(clkout) v(vctrl) i(vring)
    meas tran tp trig v(clkout) val=0.55 rise=1 td=3n targ v(clkout) val=0.55 rise=6 td=3n
    if $side eq 0
      let const.fcold[$c] = 5/tp
    else
      let const.fhot[$c] = 5/tp
    end
  end
end

* drift: the tuning curve at one end in the band chosen at the other, on the side of 0.6 V where
* the target lies
foreach k 0 1 2
  foreach side 0 1
    let const.gap = 1e12
    foreach c 0 1 2 3 4 5 6 7
      if $side eq 0
        let const.f = const.fhot[$c]
      else
        let const.f = const.fcold[$c]
      end
      if abs(const.f - const.targets[$k]) < const.gap
        let const.gap = abs(const.f - const.targets[$k])
        let const.best = $c
      end
    end
    foreach c 0 1 2 3 4 5 6 7
      if const.best eq $c
        if $side eq 0
          let const.f = const.fcold[$c]
        else
          let const.f = const.fhot[$c]
        end
        let const.part = 6
        if const.targets[$k] < const.f
          let const.part = 5
        end
        if $side eq 0
          let const.done = const.curvedcold[$c] eq const.part
          let const.curvedcold[$c] = const.part
        else
          let const.done = const.curvedhot[$c] eq const.part
          let const.curvedhot[$c] = const.part
        end
        let const.fe = const.f*0.93
      end
    end
    if $side eq 0
      set name = cold
      set temperature = -40
    else
      set name = hot
      set temperature = 125
    end
    if const.done < 0.5
      alterparam code=$&const.best
      alterparam code2=$&const.best
      alterparam set=$&const.part
      alterparam fest=$&const.fe
      reset
      option temp=$temperature
      let tstop = @vvctrl[pwl][18]
      tran 40p $&tstop
      wrdata {$name}_curve_b{$&const.best}_{$&const.part}.txt v(clkout) v(vctrl) i(vring)
    end
  end
end
.endc
.end
