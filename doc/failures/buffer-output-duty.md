# Buffer: clkout's duty cycle moved with frequency and corner

This was met on the schematics of the redesigned oscillator core (commit 26bb2e5), before its cells are redrawn.

## Design

The lightly starved ring's PMOS side lets ph4 rise fast and fall slowly. At tt in band 3 near 600 MHz its rise from 20 to 80% of AVDD takes about 135 ps and its fall about 410 ps, so the level at which the buffer reads ph4 decides how long clkout is high. The buffer inverts three times, and clkout's high time is ph4's low time at the input stage's threshold, moved by the difference of the rising and falling delays along the chain.

## Symptom

The buffer of commit 26bb2e5 gave clkout 50.3% at tt and 600 MHz, but 48.1% at 400 MHz, 53.4% at ss and 600 MHz and 47.0% at ff and 400 MHz, in the duty deck described under Results.

## Cause

The input stage, 1 um of NMOS and 4 um of PMOS on the filtered node vin, switches near 0.63 V at tt. Its small NMOS pulls a down late after ph4's fast rise, and at tt and 600 MHz a was high for only 47.0% of the period at AVDD/2, so clkout would have been near 47% behind a balanced chain. The second stage, skewed 4 um NMOS to 2 um PMOS, brought it back by letting b fall early and rise late. That shortened b's high time by about 38 ps, and the output stage, driven by b's uneven edges, lengthened clkout's by about 18 ps more. At 400 MHz the two came to about 32 and 15 ps, and at ss and 600 MHz to about 60 and 26 ps.

These are fixed times and not a fixed share of the period. They are a larger share of a 600 MHz period than of a 400 MHz one, and they grow with the slow devices at ss, which is what spread the duty.

## Fix

The input stage's PMOS is now 12 um, which moves its threshold to about 0.68 V at tt with vin at its running level of 1.166 V (a DC sweep of the stage alone). ph4 is high for about half its period there, because its slow fall crosses that level earlier and its fast rise barely later. The second stage is now 1.5 um NMOS to 4 um PMOS. Its slight skew to the high side lets b rise about 9 ps sooner after a than it falls, which takes back part of the late fall of a behind the small input NMOS, so the chain adds little fixed time. Stage by stage at tt and 600 MHz, a now falls about 102 ps after ph4 rises through AVDD/2 and rises about 52 ps after ph4 falls through it, b rises 59 ps and falls 68 ps after a, and clkout follows b in 41 and 42 ps.

The wider PMOS adds 8 um of gate width to ph4. In band 3 at tt with vctrl held at 0.645 V the ring ran at 594.8 MHz against 602.3 MHz before, and the vco bench at ff read f(7, 0.6 V) at 783.9 MHz against 791.7 MHz.

## Results

The duty deck drives the buffer from the ring, band legs and bias at the corner, with the buffer loaded as in the supply bench by div2, eight flop clock pins and 20 fF. vctrl is held by an ideal source and found by secant steps to within 0.2% of the target in the band nearest it at 0.6 V, as the supply bench chooses it. The deck runs 40 ns at 200 steps a 600 MHz cycle, and the duty is clkout's high time at AVDD/2 over its period, averaged over the cycles from 15 ns on (ngspice on the schematic).

| Corner | Target | Band and vctrl, before | clkout, before | Band and vctrl, after | clkout, after |
|---|---|---|---|---|---|
| tt | 600 MHz | 3, 0.644 V | 50.33% | 3, 0.662 V | 50.12% |
| tt | 400 MHz | 0, 0.632 V | 48.08% | 1, 0.393 V | 48.81% |
| ss | 600 MHz | 3, 0.742 V | 53.44% | 4, 0.555 V | 52.16% |
| ss | 400 MHz | 1, 0.389 V | 50.06% | 1, 0.410 V | 50.21% |
| ff | 600 MHz | 4, 0.549 V | 48.59% | 4, 0.565 V | 49.09% |
| ff | 400 MHz | 1, 0.469 V | 46.97% | 1, 0.485 V | 48.12% |

What is left of the spread is mostly ph4's own, which is high for 52.4% of its period at AVDD/2 at tt and 600 MHz and for 54.9% at ff and 400 MHz. The divider's copy, clkdiv, now reads 48.5 to 53.1% where it read 44.2 to 46.8%.

With the higher threshold the supply bench's quadrature term at ss fell from +73.5 to +12.2 MHz/V. The in-phase term stayed centred between ss and ff, so the filter Xrin and Xcin was left as it was (`signoff sim build/schematic.toml supply --corner C` on the schematic).

| Corner | edge_pp_ps, before | after | In phase, before | after | Quadrature, before | after |
|---|---|---|---|---|---|---|
| tt | 1.64 ps | 1.23 ps | -28.2 MHz/V | -16.4 MHz/V | +7.4 MHz/V | -9.8 MHz/V |
| ss | 7.78 ps | 6.59 ps | +127.8 MHz/V | +122.1 MHz/V | +73.5 MHz/V | +12.2 MHz/V |
| ff | 6.81 ps | 6.09 ps | -127.0 MHz/V | -118.5 MHz/V | -11.0 MHz/V | -24.9 MHz/V |

no_glitch reads 0.8596 at ff in the vco bench on the schematic, against 0.8605 before (`signoff sim build/schematic.toml vco --corner ff`).

## After the repairs of the band legs and the bias

With the repaired band legs and bias in the tree, the supply bench read -0.1, +135.7 and -104.3 MHz/V in phase at tt, ss and ff, so the centre of the term had moved up by about 15 MHz/V and ss kept only 14 MHz/V to its row. Xrin is now 18 um long instead of 13 um, which lowers the filter's corner from near 28 to near 20 MHz and lowers the in-phase term by about 3 MHz/V for every micrometre at each corner. vin then sits about 11 mV lower at tt, which took 0.3 to 0.5 points off clkout's duty, 49.65% at 600 MHz and 48.50% at 400 MHz at tt. The second stage's NMOS is now 1.75 um instead of 1.5 um, which brings the stage near balance (b rises 60 ps after a falls and falls 63 ps after a rises at tt and 600 MHz) and gives the half point back. At 1.2 um the duty had fallen to 48.80% at tt and 600 MHz instead.

Supply bench on the schematic, `signoff sim build/schematic.toml supply --corner C`:

| Corner | edge_pp_ps | In phase | Quadrature |
|---|---|---|---|
| tt | 1.58 ps | -16.1 MHz/V | -6.7 MHz/V |
| ss | 6.74 ps | +118.7 MHz/V | +17.6 MHz/V |
| ff | 6.05 ps | -117.6 MHz/V | -25.0 MHz/V |

Duty deck on the schematic, as above:

| Corner | Target | Band and vctrl | ph4 | clkout | clkdiv |
|---|---|---|---|---|---|
| tt | 600 MHz | 3, 0.665 V | 52.35% | 50.16% | 50.33% |
| tt | 400 MHz | 1, 0.405 V | 53.44% | 48.83% | 48.96% |
| ss | 600 MHz | 4, 0.635 V | 51.26% | 52.39% | 52.61% |
| ss | 400 MHz | 1, 0.499 V | 52.37% | 50.36% | 50.51% |
| ff | 600 MHz | 3, 0.591 V | 53.60% | 49.02% | 49.18% |
| ff | 400 MHz | 0, 0.582 V | 54.87% | 48.05% | 48.18% |
