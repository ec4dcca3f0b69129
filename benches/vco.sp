Tapro oscillator bench: tuning curves, temperature drift and band switching
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_taps.spice
.include spice/tapro_lf.spice
.include benches/flop_clock_pin.spice

* supplies, the ring's own through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vring avdd avring 0

* control inputs from the logic and the vctrl staircase, each set for every run from the control
* section; in the switching run rsrc opens and the taps drive vctrl through the filter
ven en 0 {dvdd}
vb0 b0 0 pwl(0 0 1 0)
vb1 b1 0 pwl(0 0 1 0)
vb2 b2 0 pwl(0 0 1 0)
vmid sel_mid 0 pwl(0 0 1 0)
vhi sel_hi 0 pwl(0 0 1 0)
vlo sel_lo 0 pwl(0 0 1 0)
vvctrl vsrc 0 pwl(0 0 1 0)
rsrc vsrc vctrl 1m

* oscillator core
xbias avdd 0 en vbn vbp tapro_bias
xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xring avring 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer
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
save v(clkout) v(vctrl) i(vring) v(b2) v(sel_hi)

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
let part = 6
let k = 0
let side = 0
let go = 1

* Every run sets the band code and the vctrl staircase by alter, which needs no reset, where
* alterparam and a reset took about 0.25 CPU s a run.
* A staircase holds count levels, each for a settling time that grows with the step and then seven
* periods at the expected frequency fest.
* Staircase 1 is the corner sweep, vctrl = 0, 0.55, 0.6 and 0.65 and AVDD in band 7, 2 the rest of
* the tuning curve, 3 one plateau at 0.6 V, and 5 and 6 the lower or upper part of the curve only,
* out to 0 V or AVDD.
let vdd = @vavdd[dc]
let dvdd = @vdvdd[dc]
let code = 0
let stair = 1
let fest = 300e6
let count = 1
let levels = vector(5)
let stairs = vector(20)
let bit = vector(4)
let bit[2] = 1
let t = 0
let v = 0
let gain = 0
let dwell = 0
let tstop = 0

* Runs by phase: 1 the corner sweep of every band, 2 the rest of the tuning curve in the best band
* for each target, 3 the switching run and every band at 0.6 V at -40 and at 125 C, and 4 the tuning
* curve at one end in the band chosen at the other, on the side of 0.6 V where the target lies
foreach phase 1 2 3 4
  if $phase eq 1
    set items = ( 0 1 2 3 4 5 6 7 )
  end
  if $phase eq 2
    set items = ( 0 1 2 )
  end
  if $phase eq 3
    set items = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  end
  if $phase eq 4
    set items = ( 0 1 2 3 4 5 )
  end
  * band code 3 to 4 and back and taps mid, high, low, with vctrl on the filter, at the corner's
  * own temperature before the drift runs; the events are spread over different phases of the
  * output cycle
  if $phase eq 3
    alter @vb0[pwl] = [ 0 $&const.dvdd 20.37n $&const.dvdd 20.42n 0 42.84n 0 42.89n $&const.dvdd 65.53n $&const.dvdd 65.58n 0 ]
    alter @vb1[pwl] = [ 0 $&const.dvdd 20.37n $&const.dvdd 20.42n 0 42.84n 0 42.89n $&const.dvdd 65.53n $&const.dvdd 65.58n 0 ]
    alter @vb2[pwl] = [ 0 0 20.37n 0 20.42n $&const.dvdd 42.84n $&const.dvdd 42.89n 0 65.53n 0 65.58n $&const.dvdd ]
    alter @vmid[pwl] = [ 0 $&const.dvdd 31.61n $&const.dvdd 31.66n 0 ]
    alter @vhi[pwl] = [ 0 0 31.61n 0 31.66n $&const.dvdd 54.12n $&const.dvdd 54.17n 0 ]
    alter @vlo[pwl] = [ 0 0 54.12n 0 54.17n $&const.dvdd ]
    alter @vvctrl[pwl] = [ 0 0.6 1 0.6 ]
    alter rsrc = 1e12
    tran 40p 84n
    wrdata switching.txt v(clkout) v(vctrl) v(b2) v(sel_hi)
    alter rsrc = 1m
    alter @vmid[pwl] = [ 0 0 1 0 ]
    alter @vhi[pwl] = [ 0 0 1 0 ]
    alter @vlo[pwl] = [ 0 0 1 0 ]
  end

  foreach item $items
    let const.go = 1

    * corner sweep of band item
    if $phase eq 1
      let const.code = $item
      let const.stair = 1
      set file = corner_b{$item}
    end

    * curve for target item in the band nearest it at 0.6 V, unless that band has one
    if $phase eq 2
      let const.gap = 1e12
      foreach c 0 1 2 3 4 5 6 7
        if abs(const.fcorner[$c] - const.targets[$item]) < const.gap
          let const.gap = abs(const.fcorner[$c] - const.targets[$item])
          let const.best = $c
        end
      end
      let const.go = const.curved[const.best] lt 0.5
      let const.curved[const.best] = 1
      let const.fe = const.fcorner[const.best]*0.93
      let const.code = const.best
      let const.stair = 2
      set file = corner_curve_b{$&const.best}
    end

    * drift scan of band item at -40 C, or of band item - 8 at 125 C
    if $phase eq 3
      let const.side = $item gt 7
      let const.code = $item - 8*const.side
      let const.fe = const.fcorner[const.code]*0.85
      let const.stair = 3
      set name = cold
      set temperature = -40
      if const.side eq 1
        set name = hot
        set temperature = 125
      end
      set file = {$name}_scan_b{$&const.code}
    end

    * drift curve for target item / 2, at -40 C for even item in the band chosen at 125 C, and at
    * 125 C for odd item in the band chosen at -40 C
    if $phase eq 4
      let const.k = floor($item/2)
      let const.side = $item - 2*const.k
      let const.gap = 1e12
      foreach c 0 1 2 3 4 5 6 7
        let const.f = const.fcold[$c]
        if const.side eq 0
          let const.f = const.fhot[$c]
        end
        if abs(const.f - const.targets[const.k]) < const.gap
          let const.gap = abs(const.f - const.targets[const.k])
          let const.best = $c
        end
      end
      let const.f = const.fhot[const.best]
      set name = hot
      set temperature = 125
      if const.side eq 0
        let const.f = const.fcold[const.best]
        set name = cold
        set temperature = -40
      end
      let const.part = 6
      if const.targets[const.k] < const.f
        let const.part = 5
      end
      if const.side eq 0
        let const.go = const.curvedcold[const.best] ne const.part
        let const.curvedcold[const.best] = const.part
      else
        let const.go = const.curvedhot[const.best] ne const.part
        let const.curvedhot[const.best] = const.part
      end
      let const.fe = const.f*0.93
      let const.code = const.best
      let const.stair = const.part
      set file = {$name}_curve_b{$&const.best}_{$&const.part}
    end

    * ngspice 45 leaves the whole loop at a continue that follows an inner foreach, so a band
    * that already has its curve is skipped by this if instead
    if const.go eq 1

      * band code
      let const.bit[1] = const.dvdd*(const.code - 2*floor(const.code/2))
      let const.bit[3] = const.bit[1]
      alter @vb0[pwl] = const.bit
      let const.bit[1] = const.dvdd*(floor(const.code/2) - 2*floor(const.code/4))
      let const.bit[3] = const.bit[1]
      alter @vb1[pwl] = const.bit
      let const.bit[1] = const.dvdd*floor(const.code/4)
      let const.bit[3] = const.bit[1]
      alter @vb2[pwl] = const.bit

      * vctrl staircase, with fest rounded to six digits as alterparam gave it
      let const.fest = $&const.fe
      let const.levels = vector(5)*0 + 0.6
      let const.count = 1
      if const.stair eq 1
        let const.levels[0] = 0
        let const.levels[1] = 0.55
        let const.levels[2] = 0.6
        let const.levels[3] = 0.65
        let const.levels[4] = const.vdd
        let const.count = 4 + (const.code eq 7)
      end
      if const.stair eq 2
        let const.levels[0] = 0.3
        let const.levels[1] = 0.45
        let const.levels[2] = 0.75
        let const.levels[3] = 0.9
        let const.levels[4] = 0.9
        let const.count = 4
      end
      if const.stair eq 5
        let const.levels = vector(5)*0
        let const.levels[0] = 0.45
        let const.levels[1] = 0.3
        let const.count = 3
      end
      if const.stair eq 6
        let const.levels = vector(5)*0 + const.vdd
        let const.levels[0] = 0.75
        let const.levels[1] = 0.9
        let const.count = 3
      end
      let const.t = 0
      foreach n 0 1 2 3 4
        let const.v = const.levels[$n]
        if const.v > 1.2
          let const.v = 1.2
        end
        let const.gain = 0.65 + 0.583*const.v
        if 1.0 + 0.25*const.v < const.gain
          let const.gain = 1.0 + 0.25*const.v
        end
        if $n eq 0
          let const.dwell = 3n + 7/(const.fest*const.gain)
        else
          let const.dwell = 0.4n
          if const.count > $n
            let const.dwell = 3n + 20n*abs(const.levels[$n] - const.levels[$n - 1]) + 7/(const.fest*const.gain)
          end
          let const.stairs[4*$n] = const.t + 0.2n
        end
        let const.t = const.t + const.dwell
        let const.stairs[4*$n + 1] = const.levels[$n]
        let const.stairs[4*$n + 2] = const.t
        let const.stairs[4*$n + 3] = const.levels[$n]
      end
      alter @vvctrl[pwl] = const.stairs

      if $phase ge 3
        option temp=$temperature
      end
      let const.tstop = const.stairs[18]
      tran 40p $&const.tstop
      wrdata {$file}.txt v(clkout) v(vctrl) i(vring)

      * the band's frequency at 0.6 V for the next estimate and the choice of bands
      if $phase eq 1
        let td = const.stairs[8] + 4n
        meas tran tp trig v(clkout) val=0.55 rise=1 td=$&td targ v(clkout) val=0.55 rise=6 td=$&td
        let const.fcorner[const.code] = 5/tp
        let const.fe = 5/tp*(6 + const.code)/(5 + const.code)*0.93
      end
      if $phase eq 3
        meas tran tp trig v(clkout) val=0.55 rise=1 td=3n targ v(clkout) val=0.55 rise=6 td=3n
        if const.side eq 0
          let const.fcold[const.code] = 5/tp
        else
          let const.fhot[const.code] = 5/tp
        end
      end
    end
  end
end
.endc
.end
