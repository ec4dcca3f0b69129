# Attempts at the supply edge deviation row

The row supply_edge_deviation holds the peak-to-peak deviation of the clkout rising edges from an ideal clock at most 12 ps, for 10 mV peak at 100 MHz on AVDD, with the oscillator at 600 MHz in the band each corner uses and vctrl held on the loop filter. All figures are from the schematic.

Two kinds of run are listed. A bench run is `signoff sim signoff/tapro.toml supply --corner C` on the commit named. A probe run is the same deck with the corner's model lines from that bench's own run, started at the band and vctrl that the bench had found, run for 45 ns with the ripple from the start, and measured over the three ripple periods from 15 to 45 ns with `tapro.edges`. The probe runs were only used to choose the change and are not sign-off figures. In the table, in phase and quadrature are the parts of the supply term at 100 MHz, in MHz/V, that `tapro.edges.supply_gain` returns from the clkout edges.

| Attempt | Change | Run | Edge deviation, in phase, quadrature |
|---|---|---|---|
| 1 | none, the core as on commit 5a4934e | bench, tt, the first form of the deck, with the ripple from the start of the run and ten periods measured | 25.6 ps, +479, -76 |
| 2 | about 1.2 pF of cap_cmim from vbn to vss | probe, tt | 21.1 ps, +410, -181 |
| 3 | about 0.5 pF of cap_cmim from pt and from vp to avdd | probe, tt | 10.1 ps, +173, -109 |
| 4 | attempt 3, with about 0.5 pF also on the bias's cell diode line and on vbp, to avdd | probe, tt | 11.8 ps, +176, -140 |
| 5 | about 1 pF from vp to avdd alone | probe, tt | 21.3 ps, +398, -113 |
| 6 | about 1 pF from pt and from vp to avdd | probe, tt | 10.0 ps, +83, -151 |
| 7 | attempt 6 with attempt 2 | bench, ss and ff, on the tree of commit 1bf7654 with the change | 14.9 ps, +174, -205 at ss; 10.8 ps, -72, -173 at ff |
| 8 | about 1 pF and then 2 pF from pt to avdd alone | probe, ss | 14.6 ps, +213, -168; 15.4 ps, +184, -196 |
| 9 | attempt 6 with about 2 pF from tune to vss | probe, ss and ff | 8.3 ps, +73, -117 at ss; 10.2 ps, -165, -40 at ff |
| 10 | attempt 9 with pt's capacitor at about 0.5 pF | probe, ss and ff | 7.0 ps, +79, -91 at ss; 7.0 ps, -122, +11 at ff |
| 11 | attempt 9 without pt's capacitor, so about 1 pF from vp to avdd and 2 pF from tune to vss | probe, ss and ff | 7.9 ps, +142, -12 at ss; 5.8 ps, +51, +72 at ff |

Attempt 10 went into commit 6caa395, where the bench read 3.78, 7.35 and 8.86 ps at tt, ss and ff (in phase -14, +78 and -126, quadrature -39, -93 and +4). The vco bench at ss on the same tree then stopped in its post, because the plateaus after large vctrl steps had not settled behind the slower path from vctrl to tune, so the capacitors were taken out again in commit b6a47e8. There the bench reads 26.02, 25.61 and 22.56 ps at tt, ss and ff (in phase +476, +465 and +410, quadrature -77, -70 and -114). The buffer alone adds a lagging term of about -55 to -75 MHz/V, seen in the probe runs as the difference between the edges on ph4 and on clkout, so capacitors that make the core lag as well were kept small.

Attempt 11 leaves pt as it was. An AC run of bias, bands and ring at ss puts the pole between vctrl and tune near 32 MHz with it, against 50 MHz without capacitors and 17 MHz with attempt 10, so it costs the loop about 1 degree at crossover.

Attempt 11 was also run on the benches, on the tree of commit 42b3d0d with the two capacitors added to tapro_ring. The supply bench read 7.23, 8.77 and 5.37 ps at tt, ss and ff (in phase +113, +141 and +52, quadrature +55, -9 and +75). The vco bench at ss then gave band_drift_low 0.2834 V, under its 0.3 V row where it had been 0.3469 V, and band_drift_high 1.1382 V against 1.1045 V before, with df_davdd_mhz_per_v at +203.7 and f(7, 0.6 V) at 726 MHz. Its plateaus after large vctrl steps were again still settling, so attempt 11 was not kept either. The vco bench at tt and ff was not run on it.

## On the drawn core

Since commit cde7071 the supply bench simulates Magic's extraction of the drawn ring, band legs and bias, with no capacitors added. In CI on that commit it read 34.59, 33.16 and 33.47 ps at tt, ss and ff, with supply terms of +635, +591 and +620 MHz/V in phase. The drawn core is therefore further from the row than its schematic, and every corner is well past the 150 MHz/V at which the plan falls back to a local regulator for the ring. That regulator is a change of architecture with its own review, and it has not been designed yet, so the row stays listed.

## Attempt 12, the tuning chain rebuilt

The chain of `doc/attempts/jitter.md` attempt 2 holds every gate line to the rail of its sources: the static legs' line sits on a MIM capacitor to avdd behind its filter, the V-to-I legs' line on the gates of 18 PMOS units to avdd, and tune on the tune diode and the ring's starves to vss. A starved ring with stiff lines is expected near -500 MHz/V, so the in-phase term will need a deliberate path from avdd into tune. A resistor alone would act through the pole of tune, so at 100 MHz it would add mostly a lagging quadrature term, and a small capacitor from avdd to tune, with the resistor sized to cancel the pole, is the candidate. The supply bench has not been run on this chain yet, because the ring it needs was still being designed.

## Attempt 13, the ring rebuilt

The ring of `doc/attempts/jitter.md` attempt 3 holds tune to vss and vp to avdd on its starves' own gates and on about 2 pF and 1 pF of MOS capacitance, and starves its PMOS side lightly. Probe runs of the ring alone, with an ideal current into a tune diode of 64u/1u and tapro.edges.supply_gain on ph0 and on clkout from 35 to 65 ns, gave its own supply term. With evenly starved stages the in-phase term on ph0 had spread from +131 MHz/V at ss to -489 MHz/V at ff, which no common path into tune can centre (`doc/failures/ring-supply-corner-spread.md`), and light starving of the PMOS side narrowed it.

| Ring | Corner | ph0: in phase, quadrature | clkout: in phase, quadrature, edge deviation |
|---|---|---|---|
| evenly starved | ss, ff | +131, -139; -489, -133 | +150, -214, 15.0 ps; -476, -200, 30.6 ps |
| commit b730c8b | ss | -4, -138 | +15, -221, 13.4 ps |
| commit b730c8b | ff | -253, -140 | -246, -197, 18.2 ps |

The bench was then run on the tree of commit 08afe8c with the band legs and bias of the rebuilt tuning chain (`doc/attempts/jitter.md` attempt 2) copied in, and their tune diode widened to 124u/1u so that band 3 at 0.6 V runs near 600 MHz with that chain's currents (`signoff sim` on a schematic copy of signoff/tapro.toml, one corner at a time).

| Corner | edge_pp_ps | ripple_mhz_per_v, in phase | quadrature | band, vctrl |
|---|---|---|---|---|
| tt | 13.25 ps | -71.5 | -227.9 | 3, 0.575 V |
| ss | 13.73 ps | +66.0 | -234.7 | 3, 0.626 V |
| ff | 15.80 ps | -174.0 | -219.7 | 2, 0.649 V |

The in-phase term now lies within +-150 MHz/V at tt and ss and 24 MHz/V outside it at ff, and its spread over the corners is about 240 MHz/V. What keeps the row missed is the quadrature term of about -220 to -235 MHz/V, the same at every corner. About -140 of it comes from the ring itself and about -70 from the buffer. A capacitor from avdd to tune made it worse in a probe at tt (-441 on ph0 with about 1 pF), and a resistor from avdd carrying a tenth of the tune current moved it by +26 and the in-phase term by +35, so neither cancels it alone.

## Attempt 14, ring and tuning chain together

The supply bench ran on the tree of `doc/attempts/jitter.md` attempt 4, with the tune diode at 124 um by 1 um, the static legs steered by band, and more Vgs/R in the static current (`signoff sim build/schematic.toml supply --corner C`, schematic, commit fdc8fbd's netlists).

| Corner | edge_pp_ps | ripple_mhz_per_v, in phase | quadrature | band, vctrl |
|---|---|---|---|---|
| tt | 13.34 ps | -88.4 | -218.1 | 3, 0.597 V |
| ss | 12.79 ps | +48.5 | -227.7 | 4, 0.565 V |
| ff | 15.63 ps | -192.6 | -204.0 | 2, 0.633 V |

The in-phase term stays within +-150 MHz/V at tt and ss and lies 43 MHz/V outside it at ff, with a spread of about 240 MHz/V over the corners as in attempt 13. The quadrature term of about -205 to -230 MHz/V, from the ring and the buffer, still keeps the row missed at every corner.

The powerdown bench at ss on the same tree gave no figures, because the ring's period still drifted by 1.2% over the last 20 cycles of its 225 ns run. The fast start now lasts about 250 ns, and the filter's 18 pF charge from the boost only once the bias has started, so the start-up there needs a stronger boost or a smaller capacitor.
