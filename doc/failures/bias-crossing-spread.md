# Bias: the reference current spread at the crossings of passives against transistors

## Symptom
The static reference current of the band legs, the current into Xod in tapro_bias, spanned 29.4 to
86.0 uA at -40 C between ff devices with slow (wcs) resistors and ss devices with fast (bcs) ones,
where the locked corners ss and ff gave 45.0 to 66.9 uA. The oscillator bench at the two crossings
on the schematic showed what that does to the ring. With ff devices and wcs resistors band 7 ran at
611.7 MHz at 0.6 V, under the 690 MHz that the extraction allowance needs, and 600 MHz was only
reached in band 7. With ss devices and bcs resistors band 0 ran at 470.6 MHz at 0.6 V and its curve
from 0.3 to 0.9 V spanned 412 to 507 MHz, so 400 MHz could not be reached at all and the bench's
post stopped. Kvco/f there was 0.27 to 0.45 /V, at or below the low end of the trim table.

## Cause
The output current was the Vgs/R cell's copy (Xoc, 4.25 times the cell) less the current of Xm, an
NMOS whose gate sat at 0.4 of AVDD. The cell's current follows the rppd resistor and Xm's current
follows only the devices, so the difference moved by more than the resistor did. At ff Xm carried
20 to 31 uA of about 75 uA, and the 21% fall of the cell's current at wcs became a 29 to 38% fall of
the output. At ss Xm carried only 7 to 13 uA, and the output rose by 29 to 40% at bcs. In the same
way, Xm's gate at a fixed fraction of AVDD moved the output at ff by 17% between AVDD of 1.14 and
1.26 V.

## Fix
Apart from Xob's small copy of the beta multiplier, whose current also falls as the resistor
rises, every current into vbn is now a copy of the Vgs/R cell. Xoc is 2.5 times the cell, and a
second copy of one cell current (Xtail) feeds a PMOS pair that splits it between vbn and vss. The
vbn side (Xm) has its gate on a divider at about 0.3 of AVDD, and the vss side (Xdump) on node core,
the Vgs of the beta multiplier's diode n1. At ss that Vgs is high, so vbn takes the larger share of
the pair. At ff it is low and more of the pair goes to vss. This keeps the process shape that Xm
gave, while the output scales with the cell's current.

Two details needed care. The Vgs of each diode rises with its own current, so at bcs the pair
alone steered more into vbn, and with the cell's Vgs on the vss side the output still rose by about
37% at ss and 125 C. Most of the divider's lower part is therefore rppd, whose corner moves less
than rhigh's, and the tap then rises at bcs and steers current back to vss. The same mix makes the
tap rise when hot, and that rise, with n1's Vgs falling a little, gives the
static current the fall with temperature that Xm gave before. The pair is 56 um wide, so the tail
keeps at least 0.27 V of headroom at AVDD 1.14 V and -40 C.

A first version had the vss side on the cell's Vgs (node ca), whose fall of about 85 mV from -40 to
125 C added to the tap's rise. The static current then fell to 0.67 to 0.70 of its cold value, where
it fell to 0.71 to 0.77 before, and the oscillator bench at tt missed band_drift_high with 1.0033 V
(band 0 at 0.6 V ran at 416.4 MHz at -40 C and 375.4 MHz at 125 C). ss, ff and both crossings met
every row with it. n1's Vgs falls by only 6 to 20 mV over the range, so the present pair keeps the
old slope.

The sizes were found by matching the output to the old one at tt, ss and ff over both temperature
ends and both supply ends, its ratio of hot to cold current included, with the crossings held near
the resistor's own ratio (1.22 between wcs and bcs). The output at ff was allowed about 15% more
than before, so that ff devices with wcs resistors keep band 7 above 690 MHz.

## Results

### Reference current
DC operating points of tapro_bias alone, the current into Xod in uA (short ngspice decks kept
outside the tree, run on the old and the new netlist). At tt, 27 C and 1.2 V it was 52.0
uA before and is 51.4 uA now.

| Corner | Temperature | Before, 1.14 V | Before, 1.26 V | After, 1.14 V | After, 1.26 V |
|---|---|---|---|---|---|
| tt | -40 C | 61.3 | 54.5 | 59.2 | 58.2 |
| tt | 125 C | 44.2 | 40.3 | 42.3 | 41.5 |
| ss | -40 C | 66.9 | 62.3 | 60.7 | 61.4 |
| ss | 125 C | 50.0 | 46.8 | 46.2 | 45.2 |
| ff | -40 C | 54.1 | 45.0 | 53.9 | 51.6 |
| ff | 125 C | 38.4 | 34.5 | 39.2 | 39.2 |
| ss, bcs | -40 C | 86.0 | 81.7 | 74.8 | 73.8 |
| ss, bcs | 125 C | 68.3 | 65.4 | 57.2 | 55.8 |
| ff, wcs | -40 C | 38.6 | 29.4 | 46.1 | 44.8 |
| ff, wcs | 125 C | 24.8 | 21.3 | 30.5 | 30.2 |

At the same temperature and supply, ss with bcs resistors now carries 1.20 to 1.24 times the current
of ss, where it carried 1.29 to 1.40, and ff with wcs resistors 0.77 to 0.87 times that of ff, where
it carried 0.62 to 0.71. Over all ten cases the current spans 1.67:1 at -40 C and 1.89:1 at 125 C,
against 2.93:1 and 3.20:1 before. From -40 to 125 C it falls to 0.71 to 0.76 of its cold value at
tt, ss and ff, against 0.71 to 0.77 before. The current itself is meant to differ by process,
because the ring is slower at ss, so the plan's 1.45:1 is read on the ring's frequency below.

### Oscillator
`signoff sim build/schematic.toml vco --corner ss` and `--corner ff` on the schematic, and the same
bench at the two crossings from a copy of that configuration with two more corners, outside CI:

    signoff sim build/crossings.toml vco --corner ff_wcs
    signoff sim build/crossings.toml vco --corner ss_bcs

`build/crossings.toml` is `build/schematic.toml` with these corner blocks added. Each crossing runs
at the supply and temperature of the locked corner whose devices it takes.

    [[corner]]
    name = "ss_bcs"
    process = "ss"
    vdd = 1.14
    temp = 125
    res = "bcs"
    cap = "bcs"
    hbt = "bcs"
    params = {dvdd = 1.14}

    [[corner]]
    name = "ff_wcs"
    process = "ff"
    vdd = 1.26
    temp = -40
    res = "wcs"
    cap = "wcs"
    hbt = "wcs"
    params = {dvdd = 1.26}

The rows of the bench, with the ring's frequency at vctrl = 0.6 V in the bench's own corner sweep.
The runs before the fix are the same bench at ss and ff on commit 26bb2e5.

| Figure | ss before | ff before | tt | ss | ff |
|---|---|---|---|---|---|
| f(7, 0.6 V), MHz | 757.9 | 791.7 | 805.7 | 732.4 | 854.0 |
| f(0, 0.6 V), MHz | 382.8 | 377.2 | 389.5 | 366.0 | 406.2 |
| fmax_mhz | 816.7 | 978.4 | 927.4 | 795.8 | 1037.2 |
| Kvco/f at 0.6 V, bands 0 to 7, 1/V | 0.39 to 0.51 | 0.68 to 0.80 | 0.53 to 0.62 | 0.42 to 0.54 | 0.63 to 0.71 |
| Kvco/f in the bands for 400, 500 and 600 MHz, 1/V | 0.51, 0.49, 0.45 | 0.71, 0.70, 0.70 | 0.61, 0.61, 0.62 | 0.53, 0.52, 0.49 | 0.66, 0.66, 0.69 |
| reach_400, V | 0.6950 | 0.6847 | 0.6447 | 0.4797 | 0.5767 |
| reach_500, V | 0.5727 | 0.5933 | 0.5425 | 0.6588 | 0.6814 |
| reach_600, V | 0.5339 | 0.5502 | 0.6581 | 0.6196 | 0.5826 |
| band_drift_low, V | 0.5345 | 0.5357 | not measured | 0.4494 | 0.4828 |
| band_drift_high, V | 0.7069 | 0.7117 | not measured | 0.7278 | 0.7446 |
| no_glitch | 0.8596 | 0.8605 | not measured | 0.8579 | 0.8785 |

At tt the bench's post stopped before its drift and switching figures, so signoff printed no row
there. The deck chose the upper half of band 3's curve at -40 C for 600 MHz from its own rough
timing, while the post, from the measured plateau of 600.2 MHz at 0.6 V, asked for the lower half.
Read from the run's tables outside the bench, every drift case but one lies within 0.4754 to 0.7052
V, the 600 MHz case in band 3 at -40 C sits at about 0.60 V, and 500 MHz in band 1 at 125 C
(chosen at -40 C) needs 0.9223 V, over the row's 0.9 V. Band 1's curve at 125 C runs 443.7, 480.9
and 499.2 MHz at 0.6, 0.75 and 0.9 V, so its gain falls to about a third above 0.75 V, where the
V-to-I of tapro_bands leaves saturation. The first version of the fix read 1.0033 V in the same case
with a bench run that completed. The old netlist was not run at tt.

The same bench on the old netlist at the crossings (commit 26bb2e5 in a scratch copy, with the same
`build/crossings.toml`) gave the figures below.

| Figure | ss, bcs before | ff, wcs before |
|---|---|---|
| f(7, 0.6 V), MHz | 871.7 | 611.7 |
| f(0, 0.6 V), MHz | 470.6 | 292.0 |
| fmax_mhz | 916.7 | 791.5 |
| Kvco/f at 0.6 V, bands 0 to 7, 1/V | 0.27 to 0.45 | 0.79 to 0.86 |
| reach_400, reach_500, reach_600, V | not measured, 400 MHz outside band 0 | 0.6429, 0.6525, 0.5786 |
| band_drift_low, band_drift_high, V | not measured | 0.5252, 0.6675 |
| no_glitch | not measured | 0.8366 |

At ss and ff every row holds, and band 7 reaches at least 690 MHz at 0.6 V at both temperature
ends (710.9 MHz at ss and -40 C is the lowest). From -40 to 125 C band 7 at 0.6 V now runs 3.0%
faster at ss, 0.5% faster at ff and 2.2% slower at tt, where it ran 1.0% and 2.4% faster at ss and
ff before. Band 0 at tt runs 7.2% slower hot, which is what puts the 500 MHz case above at 0.92 V.

The first version of the fix (vss side of the pair on the cell's Vgs) was run at both crossings
and met every row there. Band 7 at 0.6 V gave 757.8 MHz at ff with wcs resistors, where the old
netlist gave 611.7 MHz, and band 0 gave 435.1 MHz at ss with bcs resistors, where it gave 470.6
MHz. Over ss, ff and the two crossings the largest frequency over the smallest, band for band, was
1.17 to 1.21 at -40 C and 1.19 to 1.32 at 125 C, inside the plan's 1.45:1. At ss with bcs resistors
the upper bands flattened (Kvco/f 0.30 in band 7 and fmax only 51 MHz above f(7, 0.6 V)), because
the V-to-I of tapro_bands leaves saturation at AVDD 1.14 V, while the bands that the three targets
use kept 0.47 to 0.50.

The present netlist at ss with bcs resistors ran the whole bench, but its post stopped because band
7's plateau at vctrl = AVDD held only 4 settled cycles of the 5 it reads (the deck sizes that
plateau from its own estimate of the frequency, and the curve flattens there). Read from the run's
tables outside the bench, leaving that plateau out, band 7 gives 816.8 MHz and band 0 425.0 MHz at
0.6 V, Kvco/f is 0.34 to 0.51 /V and 0.51, 0.50 and 0.45 in the bands for 400, 500 and 600 MHz,
the three targets need 0.4848, 0.6227 and 0.5258 V, and the drift cases lie within 0.4843 to 0.6853
V, with 600 MHz in band 3 at -40 C at about 0.60 V (600.1 MHz at 0.6 V).
The present netlist at ff with wcs resistors meets every row (signoff sim on the schematic). Band 7
gives 760.3 MHz and band 0 361.8 MHz at 0.6 V, Kvco/f is 0.61 to 0.67 /V, reach_400, reach_500 and
reach_600 read 0.5165, 0.6572 and 0.6113 V, band_drift_low and band_drift_high 0.4749 and 0.8200
V, and no_glitch 0.8793.

### Start-up
A transient of tapro_bias, tapro_bands and tapro_ring at ss, -40 C and AVDD 1.14 V, with band 4
and vctrl at 0.6 V and en rising at 20 ns, measures when the current into Xod first comes within 1%
of its value 1 us later. It is a short ngspice deck kept outside the tree.

| Netlist | Within 1% after en | Current 80 ns after en | Settled current |
|---|---|---|---|
| before | 108 ns | 95% | 66.9 uA |
| first version of the fix | 195 ns | 75% | 65.8 uA |
| present netlist | 257 ns | 73% | 60.7 uA |

The first version still settled inside the bands' fast start of about 250 ns, with less to spare than before.
The likely cause is the pair's gate line vg, which charges about 0.2 pF of gate through the 1.2
Mohm divider, though this was not isolated in a run. The present netlist comes within 1% only 257 ns after en, just past the nominal 250 ns, though
still before the fast start lets go in this run, and the start-up stays to be improved. Both netlists show the same step of 6.5% in
the current 350 ns after en, when the fast start of tapro_bands lets go.
