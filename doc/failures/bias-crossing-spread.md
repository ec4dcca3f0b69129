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
Every current into vbn is now a copy of the Vgs/R cell. Xoc is 2.25 times the cell, and a second
copy of 1.75 times the cell (Xtail) feeds a PMOS pair that splits it between vbn and vss. The vbn
side (Xm) has its gate on a divider at 0.25 to 0.30 of AVDD, and the vss side (Xdump) on the cell's own
Vgs, node ca. At ss that Vgs is high, so vbn takes the larger share of the pair, and as it falls
when hot the share falls with it. At ff the Vgs is low and most of the pair goes to vss. This keeps
the process and temperature shape that Xm gave, while the output scales with the cell's current.

Two details needed care. The cell's Vgs rises with its own current, so at bcs the pair alone
steered more into vbn and the output still rose by about 37% at ss and 125 C. About 40% of the divider's lower
part is therefore rppd, whose corner moves less than rhigh's, and the tap then rises at bcs and
steers current back to vss. The pair is 24 um wide so that the tail keeps at least 0.22 V of
headroom at AVDD 1.14 V and -40 C, because at 12 um it fell to about 80 mV at ss and bcs.

The sizes were found by matching the output to the old one at tt, ss and ff over both temperature
ends and both supply ends, with the crossings held near the resistor's own ratio (1.22 between wcs
and bcs). The output at ff was allowed about 15% more than before, so that ff devices with wcs
resistors keep band 7 above 690 MHz.

## Results

### Reference current
DC operating points of tapro_bias alone, the current into Xod in uA (short ngspice decks kept
outside the tree, run on the old and the new netlist). At tt, 27 C and 1.2 V it was 52.0
uA before and is 52.8 uA now.

| Corner | Temperature | Before, 1.14 V | Before, 1.26 V | After, 1.14 V | After, 1.26 V |
|---|---|---|---|---|---|
| tt | -40 C | 61.3 | 54.5 | 62.1 | 60.3 |
| tt | 125 C | 44.2 | 40.3 | 41.9 | 40.8 |
| ss | -40 C | 66.9 | 62.3 | 65.8 | 65.0 |
| ss | 125 C | 50.0 | 46.8 | 46.3 | 45.1 |
| ff | -40 C | 54.1 | 45.0 | 57.1 | 54.7 |
| ff | 125 C | 38.4 | 34.5 | 38.2 | 37.7 |
| ss, bcs | -40 C | 86.0 | 81.7 | 81.1 | 79.8 |
| ss, bcs | 125 C | 68.3 | 65.4 | 59.6 | 58.1 |
| ff, wcs | -40 C | 38.6 | 29.4 | 46.2 | 44.2 |
| ff, wcs | 125 C | 24.8 | 21.3 | 28.7 | 28.4 |

At the same temperature and supply, ss with bcs resistors now carries 1.23 to 1.29 times the current
of ss, where it carried 1.29 to 1.40, and ff with wcs resistors 0.75 to 0.81 times that of ff, where
it carried 0.62 to 0.71. Over all ten cases the current spans 1.83:1 at -40 C and 2.10:1 at 125 C,
against 2.93:1 and 3.20:1 before. The current itself is meant to differ by process, because the
ring is slower at ss, so the plan's 1.45:1 is read on the ring's frequency below.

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

| Figure | ss before | ff before | ss | ff | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|
| f(7, 0.6 V), MHz | 757.9 | 791.7 | 732.9 | 875.5 | 830.1 | 757.8 |
| f(0, 0.6 V), MHz | 382.8 | 377.2 | 366.5 | 419.6 | 435.1 | 359.3 |
| fmax_mhz | 816.7 | 978.4 | 796.1 | 1056.3 | 881.3 | 925.9 |
| Kvco/f at 0.6 V, bands 0 to 7, 1/V | 0.39 to 0.51 | 0.68 to 0.80 | 0.42 to 0.54 | 0.60 to 0.65 | 0.30 to 0.50 | 0.59 to 0.68 |
| Kvco/f in the bands for 400, 500 and 600 MHz, 1/V | 0.51, 0.49, 0.45 | 0.71, 0.70, 0.70 | 0.53, 0.52, 0.49 | 0.63, 0.64, 0.61 | 0.50, 0.48, 0.47 | 0.65, 0.65, 0.68 |
| reach_400, V | 0.6950 | 0.6847 | 0.4771 | 0.5260 | 0.4346 | 0.5287 |
| reach_500, V | 0.5727 | 0.5933 | 0.6559 | 0.6324 | 0.5766 | 0.6706 |
| reach_600, V | 0.5339 | 0.5502 | 0.6174 | 0.5310 | 0.7201 | 0.6170 |
| band_drift_low, V | 0.5345 | 0.5357 | 0.4176 | 0.4268 | 0.3992 | 0.4869 |
| band_drift_high, V | 0.7069 | 0.7117 | 0.8458 | 0.7886 | 0.7213 | 0.8755 |
| no_glitch | 0.8596 | 0.8605 | 0.8622 | 0.8785 | 0.8177 | 0.8690 |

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

After the fix every row holds at ss, ff and both crossings. Band 7 reaches at least 690 MHz at 0.6 V in every run,
where it gave 611.7 MHz at ff with wcs resistors before the fix. The highest f(0, 0.6 V)
is 436 MHz, under the 470 MHz that band 0 may reach at the fast end.

The bench's drift runs give every band at 0.6 V at -40 and 125 C. Over the four runs the largest
frequency over the smallest, band for band, is 1.17 to 1.21 at -40 C and 1.19 to 1.32 at 125 C,
inside the plan's 1.45:1. The extremes are band 0 at 125 C, 435.1 MHz at ss with bcs resistors and
330.0 MHz at ff with wcs resistors, and the slowest band 7 is 703.4 MHz at ff with wcs resistors and
125 C. tt was not run on the oscillator bench.

The static current now falls a little more from cold to hot than before (to 0.67 to 0.70 of its
cold value at tt, ss and ff, against 0.71 to 0.77). At ss, band 7 at 0.6 V runs 1.5% slower at 125 C
than at -40 C, where it ran 1% faster before, and at ff 4.8% slower, where it ran 2.4% faster. The
drift rows stay met, with band_drift_high at 0.8755 V at ff with wcs resistors as the closest to
its limit.

At ss with bcs resistors the upper bands flatten (Kvco/f 0.30 in band 7 and fmax only 51 MHz above
f(7, 0.6 V)), because the V-to-I leaves saturation at AVDD 1.14 V. That is the V-to-I's own fault in
tapro_bands and not the bias's. The bands that the three targets use there keep 0.47 to 0.50.

### Start-up
A transient of tapro_bias, tapro_bands and tapro_ring at ss, -40 C and AVDD 1.14 V, with band 4
and vctrl at 0.6 V and en rising at 20 ns, measures when the current into Xod first comes within 1%
of its value 1 us later. It is a short ngspice deck kept outside the tree.

| Netlist | Within 1% after en | Current 80 ns after en | Settled current |
|---|---|---|---|
| before | 108 ns | 95% | 66.9 uA |
| after | 195 ns | 75% | 65.8 uA |

The bias still settles inside the bands' fast start of about 250 ns, with less to spare than before.
The likely cause is the pair's gate line vg, which charges about 0.2 pF of gate through the 1.2
Mohm divider, though this was not isolated in a run. Both netlists show the same step of 6.5% in
the current 350 ns after en, when the fast start of tapro_bands lets go.
