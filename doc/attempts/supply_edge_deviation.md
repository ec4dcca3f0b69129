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

## A redesigned core on the schematic

Attempts 12 onwards were made on a redesign of the ring, band legs and bias for noise and supply, and on a first local regulator for the ring. Their netlists are kept in the history (the core of commit fdc8fbd, the regulator of commit 4d8e01d, and the buffer of attempts 23 and 25 in commits d2e9bf9 and 2dd90e5) and are not in the tree yet, because the drawn cells have not been redrawn for them, so every bench of `signoff/tapro.toml` still holds the drawn core of the section above. Every figure in these attempts comes from the schematic.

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

## Attempt 20, a local regulator for the ring

The ring's avdd pin is moved to vring, the output of a new cell tapro_reg (`spice/tapro_reg.spice`, ports avdd, vss, en and vring). A PMOS pass device of 3000 by 0.4 um carries the ring's current with about 150 mV of dropout at 2.5 mA at ss. Its gate line holds about 20 pF of MOS capacitance to avdd, so at 100 MHz the device acts as a current source into about 75 pF of MOS decoupling on vring, and the ripple reaches vring only through its output resistance. A PMOS pair, degenerated by about 21 kohm, compares 0.4 of vring with a reference of 0.35 of avdd, taken from a divider of rhigh behind a filter of about 2 Mohm and 8 pF (a corner near 10 kHz). The reference's capacitor is split into a part held at avdd and a part held at vss with en low, which share their charge at en, so the reference starts near its final value without any timer. The pass gate's capacitor is split in the same way, so that the pass device starts near its working current. With en low the pass gate is pulled to avdd and vring to vss.

The first probes used the regulator alone at each corner, with the ring replaced by a resistor of 430 ohm and a current source that draw 1.4 mA at 1.0 V, the slope and current that the ring showed in short transient runs with its supply held by a source. The loop was broken by a large inductor between vring and the feedback divider and driven through a large capacitor. These are scratch probes (ngspice on the corner's model lines, tapro_reg as in commit 1d9889a), not sign-off figures.

| Corner | vring | Rejection at 100 MHz | Loop gain at 1 kHz | Crossover | Phase margin |
|---|---|---|---|---|---|
| tt | 1.043 V | 24.2 dB | 33.6 dB | 874 kHz | 85 deg |
| ss | 0.969 V | 25.4 dB | 28.9 dB | 580 kHz | 87 deg |
| ff | 1.116 V | 22.8 dB | 29.9 dB | 1.04 MHz | 85 deg |

The supply bench was then run with the regulator in, as `signoff sim build/schematic.toml supply --corner C` on commit abaeaf3, with tapro_bands taken from commit 095aaac (the tune diode of 124 by 1 um) and tapro_reg added to the cell list of the schematic copy of signoff/tapro.toml. The bench's kick on the phases was taken out, because it started the ring from zero current and the regulator's loop needs microseconds to recover from that step. From the mid-rail operating point the ring starts within about 3 ns at ss with vring steady.

| Corner | edge_pp_ps | quiet_edge_pp_ps | in phase | quadrature | band, vctrl | frequency |
|---|---|---|---|---|---|---|
| tt | 15.06 ps | 0.80 ps | +79.9 | -243.4 | 3, 0.535 V | 602 MHz |
| ss | 17.35 ps | 1.50 ps | +131.5 | -123.1 | 4, 1.036 V | 573 MHz |
| ff | 58.82 ps | 7.66 ps | +45.7 | -264.4 | 2, 0.586 V | 599 MHz |

The in-phase term now lies within +-150 MHz/V at every corner, but the row is missed by more than before. The quadrature term stayed near -240 MHz/V at tt and grew at ff, so with the ring's own supply rejected by more than 20 dB it does not come from the ring's supply. The bands, the tune line and the buffer still run from avdd, and the ring's phases now swing to vring while the buffer's threshold follows avdd. A threshold that moves with the ripple shifts each edge in time by the ripple itself, which reads as a frequency term in quadrature, so this path is the likely cause. At ff the quiet stretch already shows 7.7 ps, so the run had not settled there and its figures do not stand. At ss the ring on 0.97 V reached only 573 MHz in band 4 at vctrl 1.04 V, so the reach margin that the schematic must keep is lost with this dropout.

The vco bench at ss on the same tree (`signoff sim build/schematic.toml vco --corner ss`) gave no figures, because the operating point of most of its runs failed to converge (transient op failed, timestep too small). It has not been run again.

The power-down bench at ss on the same tree (`signoff sim build/schematic.toml powerdown --corner ss`) gave a start-up of 131 ns and 572 MHz settled, but 31 uA of off current and phases up to 147 mV from their rails. Commit fb6c21d widened the pull-up on the pass gate and the phases moved further, to 269 mV. The waveforms showed why. With vring emptied, the phases that the ring holds high through its PMOS holds to its own supply are left floating, and they were pulled about 0.27 V below vss as vring fell. Commit 7930973 therefore holds vring at avdd with en low instead of emptying it, and the bench then gave the rows below.

| Row | Figure at ss, commit 7930973 | Limit |
|---|---|---|
| startup | 134.5 ns | 1000 ns |
| powerdown_rails | 3.1 % | 5 % |
| powerdown_current | 23.6 uA | 5 uA |

A probe of the 75 pF decoupling alone gave about 1 uA of gate leakage at ss, so most of the 23.6 uA is still to be found.

## Attempt 21, the buffer on vring beside the ring

A scratch run of the supply bench's deck at tt, taken from the ff run of attempt 20 with the tt model lines and with the buffer's supply moved to vring, gave 8.05 ps with +84 MHz/V in phase and -11.5 MHz/V in quadrature, against 15.06 ps and -243 MHz/V with the buffer on avdd. Commit 6274850 moved the buffer to vring in tapro_pll and in the supply, vco and power-down benches, and the supply bench was run at each corner on that commit with the same tapro_bands and schematic copy as in attempt 20.

| Corner | edge_pp_ps | quiet_edge_pp_ps | in phase | quadrature | band, vctrl | frequency |
|---|---|---|---|---|---|---|
| tt | 8.88 ps | 0.46 ps | +88.9 | -11.1 | 3, 0.534 V | 602 MHz |
| ss | 31.85 ps | 7.23 ps | +123.0 | +138.9 | 4, 1.089 V | 565 MHz |
| ff | 56.60 ps | 8.41 ps | +70.4 | -59.7 | 2, 0.577 V | 598 MHz |

At tt the row is met. At ss and ff the quiet stretch before the ripple already shows 7 to 8 ps, so those runs had not settled and their figures do not stand. At ss the ring on vring does not reach 600 MHz in band 4, and vctrl ran out to 1.09 V. The cause at ff was not found in the time available; the regulator's loop with the ring as its load, rather than with the resistor of the probes, is the first suspect.

## Regulator noise

A noise run of the same scratch probes (the ring replaced by its resistor and current) gave the regulator's output noise on vring. The ring's sensitivity to its own supply was taken from short runs of bias, bands and ring with vring held by a source (band 3, 3 and 2 at tt, ss and ff, vctrl 0.6 V), as about 0.2, 0.55 and 0.03 of the frequency per volt near the vring of each corner. Their product is an estimate of the relative frequency noise that the regulator adds, to be set against the 3.4e-8 /sqrt(Hz) near 1 MHz that the jitter budget leaves for all shared elements together.

| Corner | vring noise, 100 kHz | 316 kHz | 1 MHz | 3.2 MHz | relative frequency noise at 1 MHz |
|---|---|---|---|---|---|
| tt | 255 nV/sqrt(Hz) | 180 | 116 | 46 | 2.3e-8 /sqrt(Hz) |
| ss | 285 | 199 | 108 | 39 | 6e-8 /sqrt(Hz) |
| ff | 242 | 166 | 111 | 47 | 3e-9 /sqrt(Hz) |

At ss the regulator alone would use more than the whole budget, so its amplifier and dividers would need lower noise before the regulator could be kept.

## Attempt 22, where the quadrature term comes from

Attempts 22 and 23 go back to the core of attempt 14 (commit fdc8fbd's netlists) with the regulator taken out again, so the ring and buffer run from avdd. Probe runs of the ring and buffer alone found the source of the quadrature term. Each probe is the supply bench's deck without the bias, bands and filter: an ideal current into a tune diode of 124 by 1 um (1.2 mA at tt, 1.16 mA at ss, 1.24 mA at ff, near 600 MHz), the ring, the buffer with its div2 and flop loads, and the bench's rail of 1 ohm and cap_cmim, with 10 mV at 100 MHz on the pin from 20 ns. It runs 110 ns at 8 ps a step, and `tapro.edges.supply_gain` is taken over the last eight ripple periods, on clkout as in the bench and on the ring's nodes at a fixed level or at half of avdd. These are scratch runs on the corner's model lines, used only to find the cause.

| Probe at tt | in phase | quadrature | edge deviation |
|---|---|---|---|
| ph4 falling through 0.6 V | -178 | +24 | 9.6 ps |
| ph4 falling through 0.4 V | -179 | +116 | |
| ph4 rising through 0.6 V | -176 | -134 | 12.3 ps |
| clkout, buffer on avdd as in commit fdc8fbd | -163 | -210 | 14.6 ps |
| clkout, buffer on a clean supply | -183 | +64 | 9.3 ps |
| clkout, only the input stage's PMOS on avdd | -157 | -208 | 14.4 ps |
| clkout, all but the input stage's PMOS on avdd | -188 | +62 | 9.4 ps |

The ring's own gate lines hardly respond to the ripple. Averaged over each ring cycle, tune moved by 0.08 mV in quadrature and vp followed avdd to within 0.5 mV in phase and 0.25 mV in quadrature, for 9.5 mV of ripple on avdd. The quadrature term is instead made where the buffer reads ph4. ph4 falls through the starve, which leaves the saturation region below about 0.6 V, so its fall slows to about 1.1 V/ns near 0.4 V, the input stage's threshold. That threshold moves with the input stage's PMOS supply, and 10 mV of ripple there moved the clkout edges by about 7 ps, which reads as -270 MHz/V in quadrature. The ratio of the input stage hardly mattered (1 to 4 um of NMOS against 1 to 6 um of PMOS gave -190 to -220), because a lower threshold meets a slower part of the fall. The earlier figure of about -140 from the ring itself came from timing ph0's fast rising edge at a fixed level, and the ring's falling edge at the level that the buffer reads gives a small positive term.

The input stage's PMOS was then run from avdd through an rppd resistor, with MOS capacitance from that node to vss, and its threshold raised with a wider PMOS, where ph4 falls faster. At 100 MHz the filter passes a small part of the ripple with a lag near 70 degrees, so what remains of the stage's supply term lands mostly in phase, where it offsets part of the ring's negative term.

| Probe | Corner | filtered node's ripple | clkout: in phase, quadrature, edge deviation |
|---|---|---|---|
| 1 um by 2 um input stage, filter near 20 MHz | tt | 0.25 of avdd, 79 degrees behind | -113, +60, 8.2 ps |
| 1 um by 6 um, filter near 20 MHz | tt | 0.25, 78 degrees | -113, +31, 7.0 ps |
| 1 um by 6 um, filter near 20 MHz | ss | 0.23, 80 degrees | +25, +44, 5.8 ps |
| 1 um by 6 um, filter near 20 MHz | ff | 0.25, 76 degrees | -212, +22, 11.4 ps |
| 1 um by 6 um, filter near 45 MHz | tt | 0.39, 66 degrees | -88, +5, 4.5 ps |
| 1 um by 4 um, filter near 45 MHz | tt | 0.39, 66 degrees | -87, +12, 4.7 ps |
| buffer of commit fdc8fbd | ss | | -20, -229, 13.2 ps |
| buffer of commit fdc8fbd | ff | | -265, -188, 17.6 ps |

A wider filter moves the term further in phase and leaves less in quadrature. The bench's in-phase terms of attempt 14 were +49 at ss and -193 at ff, so a filter between these two was chosen, to bring ff inside the row of 150 MHz/V without pushing ss out of it.

## Attempt 23, the buffer's input stage on a filtered supply

Commit d2e9bf9 runs the buffer's input PMOS, 4 by 0.13 um in its own well, from avdd through rppd of 2 by 11 um (about 2 kohm), with 64 by 4 um of NMOS gate (about 2.7 pF) from that node to vss. The supply bench ran on that commit with the core of attempt 14 (`signoff sim build/schematic.toml supply --corner C`, schematic).

| Corner | edge_pp_ps | quiet_edge_pp_ps | in phase | quadrature | band, vctrl | frequency |
|---|---|---|---|---|---|---|
| tt | 1.71 ps | 0.48 ps | -27.0 | +18.3 | 3, 0.603 V | 602.3 MHz |
| ss | 5.93 ps | 0.52 ps | +108.0 | +42.5 | 4, 0.572 V | 602.0 MHz |
| ff | 7.10 ps | 0.54 ps | -131.2 | +2.6 | 2, 0.640 V | 602.9 MHz |

The row is met at every corner on the schematic, and so is the in-phase row of 150 MHz/V either way, with 19 MHz/V to spare at ff. The ring's in-phase spread of about 240 MHz/V over the corners is as in attempt 14, and it now sets what is left of the edge deviation.

The vco bench ran on the same tree at ss, ff and tt (`signoff sim build/schematic.toml vco --corner C`, schematic), against the figures of `doc/attempts/jitter.md` attempt 4 before the change.

| Corner | reach_400, 500, 600 (vctrl) | band_drift_low, high | no_glitch | f(0, 0.6 V) | f(7, 0.6 V) |
|---|---|---|---|---|---|
| ss | 0.741, 0.611, 0.574 V | 0.110 V, 1.098 V (missed, as before) | 0.888 | 375 MHz | 746 MHz |
| ff | 0.448, 0.558, 0.647 V | 0.449 V, 0.754 V | 0.828 | 439 MHz | 922 MHz |
| tt | 0.589, 0.710, 0.605 V | 0.579 V, 0.727 V | 0.838 | 402 MHz | 829 MHz |

f(7, 0.6 V) at ss is about 2 MHz lower than in attempt 4, which was already 2 MHz short of the 750 MHz that the reach margin asks for, as expected from the input stage's wider PMOS on ph4. no_glitch at ff now reads 0.828 against its row of 0.8, where attempt 4 read 0.767; the vco bench was not run on the tree before this change, so the part of that gain due to the buffer is not known. The ring itself is unchanged, so its noise and tuning pole stay as in attempt 14.

## Attempt 24, the ring's gate lines with the new buffer

Probes of the same kind as attempt 22, at tt with the buffer of commit d2e9bf9, measured how much the ring's two gate lines still give. Holding both lines ideal means tune on a voltage source at its mean of 0.480 V and vp on a source 0.846 V below avdd, so that vp follows avdd exactly.

| Probe at tt | in phase | quadrature | edge deviation |
|---|---|---|---|
| ring of commit fdc8fbd | -103.0 | +26.6 | 5.2 ps |
| without Xcp, vp's 1 pF to avdd | -99.3 | +27.0 | 5.6 ps |
| without Xct, tune's 2 pF to vss | -106.5 | +24.8 | 5.9 ps |
| tune and vp held ideal | -126.8 | +47.4 | 6.6 ps |

The two lines together add about +24 MHz/V in phase and -20 MHz/V in quadrature, and their decoupling capacitors change each by less than 5 MHz/V, so the ring's lines were left as they are.

The model bench was run at ff on the tree of attempt 23 (`signoff sim build/schematic.toml model --corner ff`, schematic) to confirm the ring's noise, but it stopped at N = 12 before the noise runs. Its near-lock gain fits a line through the detector sweep's points within 15 ps of the parked phase, which lay at 117.9 ps, and the sweep's points there are 10 to 12 ps apart, so only two fell inside. The ring's kick and noise runs had already finished by then, and the bench's own functions (`tapro.noise_decks`, `tapro.jitter_budget` and `tapro.phase_noise`, as benches/model.py calls them) read -103.11 dBc/Hz at 1 MHz from them for the free-running ring at 591 MHz, against -103.3 dBc/Hz in `doc/attempts/jitter.md` attempt 4. Like every phase-noise figure here it is an estimate from simulated sensitivities and device noise. The jitter estimate itself was not reached.

An operating-point probe at ss (1.14 V, 125 C) of the buffer and div2 alone, with ph4 held low as the ring holds it with en low, drew 4.31 uA from avdd, against 4.27 uA with the buffer of commit fdc8fbd. The buffer alone drew 45 nA, of which Xcin's gate leakage is about 40 nA. The rest comes from div2, whose clock then sits high and whose dynamic nodes settle at leakage levels that let current through, which may explain part of the power-down current found in attempt 20.

With the row met on the schematic by the ring and buffer alone, the local regulator of commit 4d8e01d was not taken further.

## Attempt 25, a wider filter on the buffer's input stage

In attempt 23 the in-phase term at ff lay only 19 MHz/V inside its row. Commit 2dd90e5 shortens the filter's rppd to 2 by 8.5 um (about 1.4 kohm), which moves the corner to about 45 MHz, passes more of the ripple and so moves the term further in phase. The supply bench ran on that commit with the same core (`signoff sim build/schematic.toml supply --corner C`, schematic).

| Corner | edge_pp_ps | quiet_edge_pp_ps | in phase | quadrature | band, vctrl | frequency |
|---|---|---|---|---|---|---|
| tt | 0.71 ps | 0.24 ps | -11.5 | +4.3 | 3, 0.603 V | 602.4 MHz |
| ss | 6.76 ps | 0.29 ps | +125.7 | +28.3 | 4, 0.572 V | 601.9 MHz |
| ff | 6.21 ps | 0.30 ps | -118.0 | -10.8 | 2, 0.642 V | 603.4 MHz |

The worst edge deviation falls from 7.10 to 6.76 ps, and the in-phase term now keeps at least 24 MHz/V inside its row at every corner. The vco bench at ss on this commit read reach_400, 500 and 600 at 0.740, 0.611 and 0.574 V, band_drift_low and high at 0.110 and 1.102 V (missed, as before), no_glitch 0.892 and f(7, 0.6 V) 745.5 MHz, within 0.5 MHz of attempt 23. The model bench and the vco bench at tt and ff were not run again, because only the filter's resistor changed and the ring's load is the same as in attempt 23.

## Attempt 26, the finished tuning chain with the filtered buffer

Commit 3286601 joins the tuning chain of `doc/attempts/jitter.md` attempt 5 (commit fea2ee1) with the buffer of attempt 25 (commit 2dd90e5). The supply, vco and powerdown benches ran on it at every corner (`signoff sim build/schematic.toml BENCH --corner C`, a copy of signoff/tapro.toml without the three cells' extraction, schematic). The model bench was not run on this tree.

| Corner | edge_pp_ps | in phase | quadrature | reach_400, 500, 600 | band_drift_low, high | no_glitch | f(0, 0.6 V), f(7, 0.6 V) | powerdown current, start-up |
|---|---|---|---|---|---|---|---|---|
| tt | 0.59 ps | +0.6 | -10.2 | 0.634, 0.527, 0.649 V | 0.487, 0.885 V | 0.835 | 392, 812 MHz | 0.31 uA, 108.9 ns |
| ss | 9.35 ps | +159.3 (missed) | +57.9 | 0.695, 0.572, 0.536 V | 0.534, 0.706 V | 0.894 | 383, 757 MHz | 2.70 uA, 125.7 ns |
| ff | 5.15 ps | -100.8 | -27.7 | 0.686, 0.594, 0.554 V | 0.535, 0.712 V | 0.798 (missed) | 377, 792 MHz | 0.35 uA, 100.6 ns |

The row supply_edge_deviation is met at every corner on the schematic. The in-phase term of our own misses at ss by 9 MHz/V, because the finished chain moved it up from the +125.7 of attempt 25, and no_glitch misses at ff by 0.002, from the output's duty cycle (`doc/failures/no-glitch-output-duty.md`). Every other row of the three benches is met.

## Attempt 27, the repaired core drawn and extracted

The core of attempt 26 was repaired before it was drawn (DR27 to DR31 in `doc/design_review.rst`). The V-to-I's PMOS side is three times as wide, the boost pair of the fast start sits on its own node, the bias follows its resistor, and the buffer's input threshold is raised for a 50% output, with its input filter resistor at 18 um. On the schematic the supply bench then read 1.58, 6.74 and 6.05 ps at tt, ss and ff, in phase -16.1, +118.7 and -117.6 MHz/V (`signoff sim build/schematic.toml supply` on the buffer's commit 9714565, a copy of signoff/tapro.toml without the three cells' extraction). The three cells were then redrawn, and the same bench ran on their folded extraction (`signoff sim signoff/tapro.toml supply --corner C` on the tree of commit ea02944).

| Corner | edge_pp_ps | in phase | quadrature | band, vctrl |
|---|---|---|---|---|
| tt | 5.95 ps | +104.6 | -7.2 | 4, 0.636 V |
| ss | 15.59 ps (missed) | +287.9 (missed) | +45.7 | 5, 0.718 V |
| ff | 2.73 ps | -19.4 | -35.9 | 3, 0.654 V |

Extraction raised the in-phase term by about 120, 170 and 100 MHz/V at tt, ss and ff. The tune line of the band legs picks up about 85 fF of wiring from ps, pv and avdd, which all follow AVDD at 100 MHz, beside some 8 pF to vss, and that alone is worth several tens of MHz/V. The spread between ss and ff is now 307 MHz/V, wider than the 300 MHz/V that the row allows, so no setting of the buffer's filter, which moves every corner alike by about 3 MHz/V per um, can meet the in-phase row at both ends. The next step is to keep the tune wiring of the band legs away from the lines that follow AVDD, or the local regulator of attempt 20.
