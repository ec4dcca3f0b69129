Tapro power-down bench: off current, phase levels, start-up and release of the oscillator core
.include spice/tapro_bias.spice
.include spice/tapro_bands.spice
.include spice/tapro_ring.spice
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

* en low from the start, high at 10 ns for 590 ns, then low again to the end of the run at 625 ns.
* The bias's output follows the resistor-defined current through a gate line charged from a 1.2 Mohm
* divider, and it settles about 260 ns after en at ss and -40 C. The fast start lets go some 300 to
* 350 ns after en, so 590 ns leaves the settled cycles that the start-up figure needs past both.
* Every nanosecond of the run costs about 0.4 CPU seconds.
.param ton=10n toff=600n

* supplies, the core and buffer through a probe, and the ripple of the release run
vavdd avsupply 0 {vdd}
vripple avdd avsupply sin(0 0 100meg)
vdvdd dvdd 0 {dvdd}
vcore avdd avcore 0

* en from the logic, a DVDD buffer behind a 50 ohm source with 100 ps edges
vensrc ensrc 0 pwl(0 0 {ton} 0 {ton + 100p} {dvdd} {toff} {dvdd} {toff + 100p} 0)
rensrc ensrc enin 50
xendrive en enin dvdd 0 sg13g2_buf_1

* band code and taps, static in the first run
vb0 b0 0 {dvdd*bit(band, 0)}
vb1 b1 0 {dvdd*bit(band, 1)}
vb2 b2 0 {dvdd*bit(band, 2)}
vlo sel_lo 0 0
vmid sel_mid 0 pwl(0 0 1 0)
vhi sel_hi 0 0

* oscillator core and buffer
xbias avcore 0 en vbn vbp tapro_bias
xbands avcore 0 en vctrl vbn b0 b1 b2 tune tapro_bands
xring avcore 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring
xbuffer avcore 0 ph4 clkout clkdiv tapro_buffer

* vctrl held at 0.6 V by the charge on the loop filter in the first run, taps released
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

* Ring hold of the long runs
* An ideal switch ties ph0 to AVDD, which stops the ring with en high while the bias and the bands
* run on. The ring meets the bands only at the gates on tune, so the static line and tune move as
* they would under a running ring, and the ring is let go only for the short bursts that measure
* its frequency. Open, the switch adds no load to ph0.
vhold hold 0 pwl(0 0 1 0)
shold avdd ph0 hold 0 ringhold
.model ringhold sw vt=0.5 vh=0.2 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* the corner's supplies, in the constants plot where the later runs set them
let avdd = @vavdd[dc]
let dvdd = @vdvdd[dc]

* The run starts from the operating point with en low, so the ring must leave the power-down
* state by itself. There is no kick on the phases.
tran 30p 625n
wrdata powerdown.txt v(en) v(clkout) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(xbuffer.a) i(vcore)

* The later runs follow the sequencer from en rising. BIAS and BAND hold vctrl on the mid tap and
* the band code at 4, the code of BAND's first count. The mid tap keeps vctrl put, where the charge
* on the filter alone let tune drift by about 0.4 mV in 100 us at 125 C.
* Each run starts from a fresh copy of the circuit, because one case right after another once
* stopped with a time step too small on a node that had not moved.
* With the ring held for most of a run, the time step follows the local truncation error in place
* of the 30 ps cap, 45 to 60 steps a ns in a burst and a few hundred over the held stretches.
* These runs integrate by Gear's rule. Steps of a few ns met the fast start's release, and the
* trapezoidal rule then rang on the stiff nodes of the en buffer until the step fell to nothing,
* at ss and 125 C, even with its damping at xmu = 0.49 and trtol = 4.

* Release run, at the corner's own temperature and supplies, with 10 mV at 100 MHz on AVDD for the
* whole run. en stays high for 800 ns, some 350 ns past the release at -40 C. The ring is held
* throughout, since only the bands' own timer and NOR make fast. Steps of at most 0.5 ns give the
* ripple 20 a period.
reset
option method=gear trtol=4
alter @vripple[sin] = [ 0 10m 100meg ]
alter @vhold[pwl] = [ 0 1 1 1 ]
alter @vb0[dc] = 0
alter @vb1[dc] = 0
alter @vb2[dc] = const.dvdd
alter @vmid[pwl] = [ 0 0 10n 0 10.1n $&const.dvdd 1 $&const.dvdd ]
alter @vensrc[pwl] = [ 0 0 10n 0 10.1n $&const.dvdd 810n $&const.dvdd 810.1n 0 ]
tran 30p 830n 0 0.5n
wrdata powerdown_release.txt v(en) v(xbands.fast) v(avdd)

* First count runs
* BIAS lasts 50 reference cycles from en, and BAND's first count reads fb from 49.5 to 81.5 cycles
* after en rises, 0.99 to 1.63 us. The ring is measured over 10 ns from the start of that window,
* and from 100 and 200 us, each time let go 8 ns before. The line's filter, near 8 kHz, has a time
* constant of about 20 us, so the last two are five of them apart.
foreach temperature -40 125
  set end = cold
  if $temperature eq 125
    set end = hot
  end
  foreach high 1 0
    set split = low
    let const.avdd = 1.14
    let const.dvdd = 1.26
    if $high eq 1
      set split = high
      let const.avdd = 1.26
      let const.dvdd = 1.14
    end
    reset
    option method=gear trtol=4
    option temp=$temperature
    alter @vhold[pwl] = [ 0 1 992n 1 992.1n 0 1010.5n 0 1010.6n 1 100002n 1 100002.1n 0 100020.5n 0 100020.6n 1 200002n 1 200002.1n 0 ]
    alter @vavdd[dc] = const.avdd
    alter @vdvdd[dc] = const.dvdd
    alter @vb0[dc] = 0
    alter @vb1[dc] = 0
    alter @vb2[dc] = const.dvdd
    alter @vmid[pwl] = [ 0 0 10n 0 10.1n $&const.dvdd 1 $&const.dvdd ]
    alter @vensrc[pwl] = [ 0 0 10n 0 10.1n $&const.dvdd 1 $&const.dvdd ]
    tran 30p 200021n 0 1u
    wrdata powerdown_{$end}_avdd_{$split}.txt v(en) v(clkout) v(hold) v(xbands.fast)
  end
end
.endc
.end
