Tapro oscillator bench: tuning curves, gain ratio, temperature drift and band switching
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

* The control section times each plateau only to size the next runs, to choose which bands get a
* full curve and to decide whether a staircase must run again. The post measures everything again
* from the tables and fails if a curve it needs is missing or a plateau still drifts.
* Its own values live in the constants plot, because every tran makes a new current plot.
setplot const
let fcorner = vector(8)*0
let fcold = vector(8)*0
let fhot = vector(8)*0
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

* Bands with a full curve, at the corner's own temperature and at each end, and the drift curves
* already run at each end, low side and high side
let curved = vector(8)*0
let curvedcold = vector(8)*0
let curvedhot = vector(8)*0
let lowcold = vector(8)*0
let highcold = vector(8)*0
let lowhot = vector(8)*0
let highhot = vector(8)*0
let fullcurve = 0
let fastest = 0
let step = 40p
let corner = $temp

* A plateau is settled when its last two windows of four periods agree within 300 ppm. That is
* 0.5 mV of control voltage at a Kvco/f of 0.6 /V and at most 0.007 of a gain ratio taken over
* 0.15 V, and about four times the scatter that the time step leaves between two windows. A
* staircase with a plateau that is not settled runs again with that plateau's settling time
* doubled, three times at most, and its table is then marked so that the post fails.
let window = 4
let tolerance = 300e-6
let tries = 4

* Each staircase runs with a time step of a 100th of the period estimated at its top level,
* about 107 points a period. With 40 ps in every band the frequency over four periods wandered by up to
* 0.7% in band 7 and by 0.1% at 600 MHz, and sat 0.2 to 0.5% low.

* Every run sets the band code and the vctrl staircase by alter, which needs no reset. A plateau
* settles for 5 ns plus 20 ns/V of its step (15 ns from the start) and then holds ten periods at
* the frequency estimated from fe, the band's frequency at 0.6 V less 7%.
let vdd = @vavdd[dc]
let dvdd = @vdvdd[dc]
let code = 0
let count = 1
let levels = vector(12)*0
let stretch = vector(12)*0
let frequency = vector(12)*0
let stairs = vector(4)*0
let bit = vector(4)*0
let bit[2] = 1
let t = 0
let v = 0
let gain = 0
let dwell = 0
let ok = 0
let runs = 0

* The trim counts between the taps at a quarter and three quarters of AVDD, so the full curves
* hold those two levels too where they are not 0.3 and 0.9 V
let taplow = const.vdd/4
let taphigh = 3*const.vdd/4
let addlow = abs(const.taplow - 0.3) gt 1e-3
let addhigh = abs(const.taphigh - 0.9) gt 1e-3

* Runs by phase: 1 the corner sweep of every band, 2 the full curve in the best band for each
* target, 3 the switching run and every band at 0.6 V at -40 and at 125 C, 4 the full curve in the
* best band for each target at each end, and 5 the drift curve at one end in the band chosen at
* the other, on the side of 0.6 V where the target lies, out to 0 V or AVDD
foreach phase 1 2 3 4 5
  if $phase eq 1
    set items = ( 0 1 2 3 4 5 6 7 )
  end
  if $phase eq 2
    set items = ( 0 1 2 )
  end
  if $phase eq 3
    set items = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  end
  if $phase ge 4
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

    * an end at the corner's own temperature shares the corner's full curves
    if const.corner eq -40
      let const.curvedcold = const.curved
    end
    if const.corner eq 125
      let const.curvedhot = const.curved
    end
  end

  foreach item $items
    let const.go = 1

    * corner sweep of band item
    if $phase eq 1
      let const.code = $item
      let const.levels[0] = 0
      let const.levels[1] = 0.55
      let const.levels[2] = 0.6
      let const.levels[3] = 0.65
      let const.levels[4] = const.vdd
      let const.count = 4 + (const.code eq 7)
      set file = corner_b{$item}
    end

    * full curve for target item in the band nearest it at 0.6 V, unless that band has one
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
      set file = corner_curve_b{$&const.best}
    end

    * drift scan of band item at -40 C, or of band item - 8 at 125 C
    if $phase eq 3
      let const.side = $item gt 7
      let const.code = $item - 8*const.side
      let const.fe = const.fcorner[const.code]*0.85
      let const.levels[0] = 0.6
      let const.count = 1
      set name = cold
      set temperature = -40
      if const.side eq 1
        set name = hot
        set temperature = 125
      end
      set file = {$name}_scan_b{$&const.code}
    end

    * full curve for target item / 2 in the band nearest it at 0.6 V, at -40 C for even item and
    * at 125 C for odd item, unless that band has one there
    if $phase eq 4
      let const.k = floor($item/2)
      let const.side = $item - 2*const.k
      let const.gap = 1e12
      foreach c 0 1 2 3 4 5 6 7
        let const.f = const.fcold[$c]
        if const.side eq 1
          let const.f = const.fhot[$c]
        end
        if abs(const.f - const.targets[const.k]) < const.gap
          let const.gap = abs(const.f - const.targets[const.k])
          let const.best = $c
        end
      end
      set name = cold
      set temperature = -40
      let const.f = const.fcold[const.best]
      if const.side eq 1
        set name = hot
        set temperature = 125
        let const.f = const.fhot[const.best]
        let const.go = const.curvedhot[const.best] lt 0.5
        let const.curvedhot[const.best] = 1
      else
        let const.go = const.curvedcold[const.best] lt 0.5
        let const.curvedcold[const.best] = 1
      end
      let const.fe = const.f*0.93
      let const.code = const.best
      set file = {$name}_gain_b{$&const.best}
    end

    * Full curves: 0.45 V first and down to the low tap, then up to the high tap, with 0.6 V from
    * the corner sweep or the scan. The local slope is taken over neighbours 0.15 V apart, closer
    * at 0.35 and 0.85 V.
    if ($phase eq 2) + ($phase eq 4)
      let const.levels = vector(12)*0
      let const.levels[0] = 0.45
      let const.levels[1] = 0.35
      let const.levels[2] = 0.3
      let const.count = 3
      if const.addlow
        let const.levels[3] = const.taplow
        let const.count = 4
      end
      let const.levels[$&const.count] = 0.75
      let const.count = const.count + 1
      let const.levels[$&const.count] = 0.85
      let const.count = const.count + 1
      let const.levels[$&const.count] = 0.9
      let const.count = const.count + 1
      if const.addhigh
        let const.levels[$&const.count] = const.taphigh
        let const.count = const.count + 1
      end
    end

    * drift curve for target item / 2, at -40 C for even item in the band chosen at 125 C, and at
    * 125 C for odd item in the band chosen at -40 C; a band with a full curve at that end needs
    * only 0 V or AVDD
    if $phase eq 5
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
      let const.part = 6
      set name = hot
      set temperature = 125
      if const.side eq 0
        let const.f = const.fcold[const.best]
        set name = cold
        set temperature = -40
      end
      if const.targets[const.k] < const.f
        let const.part = 5
      end
      if const.side eq 0
        let const.fullcurve = const.curvedcold[const.best]
        if const.part eq 5
          let const.go = const.lowcold[const.best] lt 0.5
          let const.lowcold[const.best] = 1
        else
          let const.go = const.highcold[const.best] lt 0.5
          let const.highcold[const.best] = 1
        end
      else
        let const.fullcurve = const.curvedhot[const.best]
        if const.part eq 5
          let const.go = const.lowhot[const.best] lt 0.5
          let const.lowhot[const.best] = 1
        else
          let const.go = const.highhot[const.best] lt 0.5
          let const.highhot[const.best] = 1
        end
      end
      let const.levels = vector(12)*0
      let const.count = 1
      if const.fullcurve lt 0.5
        let const.levels[0] = 0.45
        let const.levels[1] = 0.3
        let const.count = 3
      end
      if const.part eq 6
        let const.levels = vector(12)*0 + const.vdd
        if const.fullcurve lt 0.5
          let const.levels[0] = 0.75
          let const.levels[1] = 0.9
        end
      end
      let const.fe = const.f*0.93
      let const.code = const.best
      set file = {$name}_curve_b{$&const.best}_{$&const.part}
    end

    * ngspice's continue ends a foreach loop here rather than moving to the next item, so
    * the run sits inside an if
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
      if $phase ge 3
        option temp=$temperature
      end

      let const.stretch = vector(12)*0 + 1
      let const.ok = 0
      let const.runs = 0
      while const.ok lt 0.5
        * vctrl staircase
        let const.stairs = vector(4*const.count)*0
        let const.t = 0
        let const.fastest = 0
        foreach n 0 1 2 3 4 5 6 7 8 9 10 11
          if $n < const.count
            let const.v = const.levels[$n]
            if const.v > 1.2
              let const.v = 1.2
            end
            let const.gain = 0.65 + 0.583*const.v
            if 1.0 + 0.25*const.v < const.gain
              let const.gain = 1.0 + 0.25*const.v
            end
            if const.gain > const.fastest
              let const.fastest = const.gain
            end
            let const.dwell = 15n
            if $n > 0
              let const.dwell = 5n + 20n*abs(const.levels[$n] - const.levels[$n - 1])
              let const.stairs[4*$n] = const.t + 0.2n
            end
            let const.t = const.t + const.dwell*const.stretch[$n] + (2*const.window + 2)/(const.fe*const.gain)
            let const.stairs[4*$n + 1] = const.levels[$n]
            let const.stairs[4*$n + 2] = const.t
            let const.stairs[4*$n + 3] = const.levels[$n]
          end
        end
        alter @vvctrl[pwl] = const.stairs
        let const.step = 1/(100*const.fe*const.fastest)
        if const.step > 40p
          let const.step = 40p
        end
        tran $&const.step $&const.t

        * settle check, on the rising edges that each plateau holds
        let const.ok = 1
        let half = const.vdd/2
        let above = v(clkout) gt half
        let last = length(above) - 1
        let before = last - 1
        let rising = (above[1,$&last] - above[0,$&before]) gt 0.5
        let early = time[0,$&before]
        let late = time[1,$&last]
        foreach n 0 1 2 3 4 5 6 7 8 9 10 11
          if $n < const.count
            let start = const.stairs[4*$n]
            let stop = const.stairs[4*$n + 2]
            let edges = floor(mean(rising*(early gt start)*(late le stop))*last + 0.5)
            let still = 1
            if edges > 2*const.window
              let first = edges - 2*const.window
              let middle = edges - const.window
              meas tran span_first trig v(clkout) val=$&half rise=$&first td=$&start targ v(clkout) val=$&half rise=$&middle td=$&start
              meas tran span_last trig v(clkout) val=$&half rise=$&middle td=$&start targ v(clkout) val=$&half rise=$&edges td=$&start
              let const.frequency[$n] = const.window/span_last
              let still = abs(span_first/span_last - 1) gt const.tolerance
            end
            if still
              let const.ok = 0
              let const.stretch[$n] = 2*const.stretch[$n]
            end
          end
        end
        let const.runs = const.runs + 1
        if const.runs ge const.tries
          break
        end
      end
      if const.runs > 1
        echo $file ran $&const.runs times
      end
      let settled = v(vctrl)*0 + const.ok
      wrdata {$file}.txt v(clkout) v(vctrl) i(vring) settled

      * the band's frequency at 0.6 V for the next estimate and the choice of bands
      if $phase eq 1
        let const.fcorner[const.code] = const.frequency[2]
        let const.fe = const.frequency[2]*(6 + const.code)/(5 + const.code)*0.93
      end
      if $phase eq 3
        if const.side eq 0
          let const.fcold[const.code] = const.frequency[0]
        else
          let const.fhot[const.code] = const.frequency[0]
        end
      end
    end
  end
end
.endc
.end
