Tapro oscillator bench: tuning curves, temperature drift and band switching
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
.include spice/tapro_buffer.spice
.include spice/tapro_div2.spice
.include spice/tapro_taps.spice
.include spice/tapro_lf.spice
.include benches/flop_clock_pin.spice

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* run selection, set from the control section
.param code=0 code2=0 rsrc=1m pulse=0
.param te1=1 te2=2 te3=3 ts1=1 ts2=2

* supplies, the ring's own through a probe
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vring avdd avring 0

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

* vctrl from a level that the control section alters; in the switching run rsrc opens and the
* taps drive vctrl through the filter
vvctrl vsrc 0 0.6
rsrc vsrc vctrl {rsrc}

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

* The runs come in five stages: the corner sweep, the rest of the tuning curve in the best band for
* each target, the switching run, every band at 0.6 V at -40 and 125 C, and the drift curves. The
* post measures everything again from the tables and fails if a curve it needs is missing.
* Values of the control section live in the constants plot, because every tran makes a new current
* plot, and each is made here, because let can't add a vector to a plot that isn't current.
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
let best = 0
let gap = 0
let f = 0
let done = 0
let part = 6
let run = 0
let heated = 0
let found = vector(5)*0
let top = @vavdd[dc]
let half = @vavdd[dc]/2

* A level of vctrl is held until the last two windows of five ring periods agree in mean frequency
* within 0.1%, checked at each new rising edge as the run goes on, and the run moves on after at
* most 80 periods with the level marked unsettled. The post applies the same rule to the tables.
let periods = 5
let tolerance = 1e-3
let limit = 80
let period = 2e-9
let start = 0
let count = 0
let state = 0
let checked = 0
let rises = 0
let missing = 0
let pauses = 0
let tnext = 0

foreach stage 1 2 3 4 5
  if $stage eq 1
    set outers = ( 0 )
    set inners = ( 0 1 2 3 4 5 6 7 )
  end
  if $stage eq 2
    set outers = ( 0 )
    set inners = ( 0 1 2 )
  end
  if $stage eq 3
    set outers = ( 0 )
    set inners = ( 0 )
  end
  if $stage eq 4
    set outers = ( 0 1 )
    set inners = ( 0 1 2 3 4 5 6 7 )
  end
  if $stage eq 5
    set outers = ( 0 1 2 )
    set inners = ( 0 1 )
  end
  foreach outer $outers
    foreach inner $inners
      let const.run = 1

      * corner sweep: vctrl = 0, 0.55, 0.6, 0.65 in every band, and AVDD in band 7
      if $stage eq 1
        set band = $inner
        set name = corner_b$band
        set levels = ( 0 0.55 0.6 0.65 )
        if $band eq 7
          set levels = ( 0 0.55 0.6 0.65 $&top )
        end
        let const.heated = 0
      end

      * rest of the tuning curve in the best band for each target, measured at 0.55 V
      if $stage eq 2
        let const.gap = 1e12
        foreach c 0 1 2 3 4 5 6 7
          if abs(const.fcorner[$c] - const.targets[$inner]) lt const.gap
            let const.gap = abs(const.fcorner[$c] - const.targets[$inner])
            let const.best = $c
          end
        end
        set band = $&best
        let const.run = 1 - const.curved[$band]
        let const.curved[$band] = 1
        set name = corner_curve_b$band
        set levels = ( 0.3 0.45 0.75 0.9 )
        let const.heated = 0
      end

      * band code 3 to 4 and back and taps mid, high, low, with vctrl on the filter; the events
      * are spread over different phases of the output cycle
      if $stage eq 3
        let const.run = 0
        alterparam code=3
        alterparam code2=4
        alterparam rsrc=1e12
        alterparam pulse=1
        alterparam te1=20.37n
        alterparam ts1=31.61n
        alterparam te2=42.84n
        alterparam ts2=54.12n
        alterparam te3=65.53n
        reset
        alter vvctrl dc=0.6
        delete all
        tran 40p 84n
        wrdata switching.txt v(clkout) v(vctrl) v(b2) v(sel_hi)
        alterparam rsrc=1m
        alterparam pulse=0
        alterparam te1=1
        alterparam ts1=1
        alterparam te2=2
        alterparam ts2=2
        alterparam te3=3
      end

      * drift: every band at 0.6 V at -40 and at 125 C
      if $stage eq 4
        set band = $inner
        set levels = ( 0.6 )
        if $outer eq 0
          set name = cold_scan_b$band
          set temperature = -40
          let const.heated = 1
        else
          set name = hot_scan_b$band
          set temperature = 125
          let const.heated = 1
        end
      end

      * drift: the tuning curve at one end in the band chosen at the other, on the side of 0.6 V
      * where the target lies
      if $stage eq 5
        let const.gap = 1e12
        foreach c 0 1 2 3 4 5 6 7
          if $inner eq 0
            let const.f = const.fhot[$c]
          else
            let const.f = const.fcold[$c]
          end
          if abs(const.f - const.targets[$outer]) lt const.gap
            let const.gap = abs(const.f - const.targets[$outer])
            let const.best = $c
          end
        end
        set band = $&best
        if $inner eq 0
          let const.f = const.fcold[$band]
        else
          let const.f = const.fhot[$band]
        end
        let const.part = 6
        if const.targets[$outer] lt const.f
          let const.part = 5
        end
        if $inner eq 0
          let const.run = 1 - (const.curvedcold[$band] eq const.part)
          let const.curvedcold[$band] = const.part
          set side = cold
          set temperature = -40
          let const.heated = 1
        else
          let const.run = 1 - (const.curvedhot[$band] eq const.part)
          let const.curvedhot[$band] = const.part
          set side = hot
          set temperature = 125
          let const.heated = 1
        end
        set part = $&part
        set name = {$side}_curve_b{$band}_$part
        set levels = ( 0.45 0.3 0 )
        if $part eq 6
          set levels = ( 0.75 0.9 $&top )
        end
      end

      * one run: vctrl steps through the levels, each held until it has settled
      if const.run eq 1
        alterparam code=$band
        alterparam code2=$band
        reset
        if const.heated eq 1
          option temp=$temperature
        end
        echo level start origin state > {$name}.plateaus
        let const.count = 0
        foreach level $levels
          alter vvctrl dc=$level
          if const.count eq 0
            let const.start = 0
            let const.tnext = (2*const.periods + 2)*const.period
            delete all
            stop when time gt $&tnext
            tran 40p 4u
          else
            let const.start = time[length(time) - 1]
          end
          let const.state = 0
          let const.checked = 2*const.periods - 1
          let const.pauses = 0
          while const.state eq 0
            * rising edges since the level was set, one check for each new edge but the last
            let samples = length(time)
            let above = v(clkout) gt const.half
            let rising = ((above[1,samples-1] - above[0,samples-2]) gt 0.5)*(time[1,samples-1] gt const.start)
            let const.rises = floor(mean(rising)*(samples - 1) + 0.5)
            while const.checked lt const.rises - 2
              let const.checked = const.checked + 1
              let opening = const.checked - 2*const.periods + 1
              let middle = opening + const.periods
              let closing = middle + const.periods
              meas tran before trig v(clkout) val=$&half rise=$&opening td=$&start targ v(clkout) val=$&half rise=$&middle td=$&start > /dev/null
              meas tran after trig v(clkout) val=$&half rise=$&middle td=$&start targ v(clkout) val=$&half rise=$&closing td=$&start > /dev/null
              if const.state eq 0
                if abs(after - before) le const.tolerance*before
                  let const.state = 1
                  let const.period = after/const.periods
                end
              end
            end
            if const.state eq 0
              if const.checked ge const.limit
                let const.state = 2
              end
            end
            if const.state eq 0
              * the ring's period from the edges so far, and a pause once the next check can run
              if const.rises ge 2
                meas tran early when v(clkout)=$&half rise=1 td=$&start > /dev/null
                meas tran late when v(clkout)=$&half rise=last td=$&start > /dev/null
                let const.period = (late - early)/(const.rises - 1)
              end
              let const.missing = const.checked + 3 - const.rises
              let const.pauses = const.pauses + 1
              if const.pauses gt 3*const.limit
                let const.state = 2
              end
              let const.tnext = time[samples - 1] + const.missing*const.period
              delete all
              stop when time gt $&tnext
              resume
            end
          end
          meas tran origin when v(clkout)=$&half rise=1 td=$&start > /dev/null
          echo $level $&start $&origin $&state >> {$name}.plateaus
          set index = $&count
          let const.found[$index] = 1/const.period
          let const.count = const.count + 1
        end
        wrdata {$name}.txt v(clkout) v(vctrl) i(vring)
        if $stage eq 1
          let const.fcorner[$band] = const.found[1]
        end
        if $stage eq 4
          if $outer eq 0
            let const.fcold[$band] = const.found[0]
          else
            let const.fhot[$band] = const.found[0]
          end
        end
      end
    end
  end
end
.endc
.end
