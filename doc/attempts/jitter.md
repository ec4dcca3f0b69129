# Attempts at the jitter row

The row jitter holds the integrated jitter from 10 kHz to 25 MHz to 12 ps rms at the worst corner, and jitter_stretch to 9 ps. The model bench prints it as an estimate from simulated sensitivities and device noise, as `doc/jitter.md` describes. The figures of attempt 1 come from `signoff sim signoff/tapro.toml model --corner C` on commit 6a019f0, on the schematic, and each later attempt names its own runs.

| Attempt | Change | jitter_ps (worst N) at tt, ss and ff |
|---|---|---|
| 1 | the design as it stands, first measured | 59.07 ps (N = 8), 54.16 ps (N = 10), 64.31 ps (N = 8) |

| Corner | Ring devices | Bias and band legs | Pump | R1 | Reference | Total | Dither, peak to peak |
|---|---|---|---|---|---|---|---|
| tt, N = 8 | 14.43 ps | 57.22 ps | 1.78 ps | 2.02 ps | 0.011 ps | 59.07 ps | 3.07 ps |
| ss, N = 10 | 11.70 ps | 52.83 ps | 1.53 ps | 1.95 ps | 0.018 ps | 54.16 ps | 2.29 ps |
| ff, N = 8 | 17.01 ps | 61.96 ps | 1.92 ps | 2.04 ps | 0.007 ps | 64.31 ps | 3.72 ps |

The plan's budget gave the ring L(1 MHz) ≤ -100 dBc/Hz at 600 MHz. The ring alone, without the bias and band legs, reaches -89.5, -90.4 and -89.2 dBc/Hz at tt, ss and ff, and the bias and band legs, which act as frequency modulation through vctrl, give about four times the ring's share of the jitter. Both come from flicker noise in the devices that set the tuning current and the PMOS starves' bias. The ring term is led by the PMOS reference pair inside tapro_ring, whose noise reaches all five stages at once, and the bias term by six mirror devices of tapro_bands and tapro_bias with similar shares (`doc/jitter.md`). This noise rises steeply towards low offsets, and the loop, whose bandwidth the bandwidth row keeps under 3 MHz, leaves the most of it between about 100 kHz and 2 MHz.

To meet 12 ps the bias term must fall about seven times in amplitude and the ring term about two times. Flicker noise falls with gate area, so the candidates are much larger and longer diodes and mirrors in that chain, or an RC filter on the mirror gate lines (the band legs' gate line in tapro_bands and the PMOS starves' bias in tapro_ring) with its corner well below 10 kHz. A filter on the starves' bias must not slow the band switching or the ring's start after en beyond what the lock time allows. Neither has been tried. tapro_ring, tapro_bands and tapro_bias are being changed by the oscillator work, so the next attempt belongs there, and the model bench prints each source's share to judge it.

## A redesigned core on the schematic

Attempts 2 to 4 were made on a redesign of the ring, band legs and bias. Their netlists are kept in the history (commit fdc8fbd and its parents) and are not in the tree yet, because the drawn cells have not been redrawn for them, so the model bench in `signoff/tapro.toml` still measures the drawn core of attempt 1. Every figure in these attempts comes from the schematic.

## Attempt 2, the tuning chain rebuilt

The band legs now take their static current from a line filtered at about 5 kHz, after the last diode of the static path, and the degenerated V-to-I has its own legs of 5 + 1, 2 and 4 units behind the same band switches, fed from a diode of six units, so Kvco still scales with the band. The tune diode is a whole NMOS starve of the ring (48u/1u), so it carries about 1.2 mA at band 3 and 0.6 V at tt. The static current is about two parts Vgs/R and one part beta multiplier.

The figures come from a scratch .noise run at tt, 27 C, band 3, vctrl 0.6 V, on the schematic of the netlists of commit 230822a, with the bias and band legs loaded by a stopped trial ring whose NMOS starves are 64u/1u, as the model bench's sources deck loads them. The noise at tune was turned into relative current noise with the tune diode's gm/I and shaped by the loop of the plan (Icp 13.6 uA, Kvco 360 MHz/V, N = 12). The same arithmetic on the design of attempt 1 gives 57.7 ps against the model bench's 56.1 ps, so it tracks the bench. Every figure is an estimate from simulated device noise, and the model bench has not been run on this chain yet.

| Device | Role | Share of the estimate |
|---|---|---|
| Xnt | tune diode | 2.79 ps |
| Xs5, Xs1, Xs0 | static legs at band 3 | 1.94 ps |
| Xdv | V-to-I diode | 1.46 ps |
| Xrf, Xcf | filter | 1.13 ps |
| all devices | | 4.21 ps |

With the measured Kvco/f of about 0.55 against the relative current, the model bench's bias term should read near 3.5 ps at tt. Two findings shaped the filter. MOS capacitance on the filtered line leaked about 0.6 nA per pF through the filter resistor, which moved the legs' current by up to 12% between corners, and the gate noise that the model gives these capacitors was as large as the resistor's own, so the line's capacitor is a MIM capacitor (`doc/failures/bands-filter-mos-leakage.md`). The tune diode leads, and a longer NMOS starve in the ring would lower it.

## Attempt 3, the ring rebuilt

Each stage now has NMOS starves of 64 um by 1 um (16 fingers of 4 um), switches of 40 um and 80 um at the minimum length, and PMOS starves of 128 um by 0.5 um. The PMOS starves take their bias from a reference inside the ring that copies one NMOS starve (64 um by 1 um) into a PMOS diode of a quarter of a PMOS starve, so the reference carries a starve's current, about 0.6 mA, and each PMOS starve about four times the NMOS one. The PMOS side is thus starved lightly, and the falling edges set the frequency (`doc/failures/ring-supply-corner-spread.md`). At 600 MHz an NMOS starve carries about 0.62 mA at tt, and the ring draws about 1.7 mA from AVDD, its reference included.

The figures below come from scratch runs of the model bench's own kick and ring noise decks (`tapro.noise_decks`, 12 kicks instead of 24) on the ring of commit b730c8b, with an ideal tuning current into a tune diode of 16u/1u, 600 MHz at each corner, and the ring term shaped by the loop of the plan (Icp 13.6 uA, Kvco 360 MHz/V, N = 12). They are estimates from simulated sensitivities and device noise, on the schematic.

| Corner | L(1 MHz), free-running | L(100 kHz), free-running | Ring devices' jitter, plan's loop | Largest single device |
|---|---|---|---|---|
| tt | -105.5 dBc/Hz | -80.8 dBc/Hz | 2.51 ps | an NMOS starve, 0.95 ps |
| ss | -103.3 dBc/Hz | -80.1 dBc/Hz | 3.16 ps | an NMOS starve, 1.09 ps |
| ff | -103.2 dBc/Hz | -78.3 dBc/Hz | 3.31 ps | an NMOS starve, 1.22 ps |

The five NMOS starves now lead, each independently, and the PMOS reference (0.60 ps at tt) follows them, because its noise reaches the frequency only through the short rising edges. Against attempt 1, where the ring alone reached -89.5 dBc/Hz, the free-running ring is about 15 dB quieter at 1 MHz.

The model bench was run once at ff on the tree of commit 08afe8c with the rebuilt chain's band legs and bias copied in and its tune diode widened to 124u/1u (`signoff sim` on a schematic copy of signoff/tapro.toml). It stopped before the jitter figures, because its kick run, held at the lock voltage that the oscillator runs' band curves gave (0.6087 V), ran at 656.8 MHz instead of near 600 MHz. So the model bench has no figure on this ring yet. The ring's tuning pole, from a 20 mV step of vctrl at ss in band 3 on the same tree, timed with tapro.tuning.tuning_lag on ph0, is 66.5 MHz (2.4 ns), and the ring alone, with an ideal tune current into a 64u/1u diode, has 81.8 MHz at ss, 150 MHz at tt (without the decoupling of commit b730c8b) and 174 MHz at ff (likewise).

## Attempt 4, ring and tuning chain together

The rebuilt ring and the rebuilt tuning chain were put together in commit fdc8fbd. The tune diode Xnt is 124 um by 1 um (31 fingers of 4 um), about two NMOS starves, so the band legs keep the currents of attempt 2 and band 3 at 0.6 V lands near 600 MHz. A starve-sized diode of 64 um with halved legs would have saved about 0.6 mA, but its relative current noise is about 1.4 times higher, the legs' own relative noise rises the same way, and the tuning pole would fall to about half. We chose the wider diode, since the whole PLL stays well under its 8 mW at tt.

Three faults of the chain were found on the way and fixed in the netlists.

| Fault | Cause | Fix |
|---|---|---|
| The model bench's kick run ran at 656.8 MHz at ff instead of near 600 MHz | band switches at the static legs' sources pushed about 10 mV a unit onto the filtered line, which kept it for tens of microseconds | the static legs always conduct and the band code steers their drains to tune or to vss (`doc/failures/bands-filter-switch-charge.md`) |
| The line's DC value lay 5 to 9 mV from the value the fast start left | the legs' gate leakage drops across the filter's 1.5 Mohm | about 750 kohm and 18 pF, corner near 8 kHz, and a fast start of about 250 ns |
| Band 0 missed 400 MHz at ss and -40 C | the lightly starved ring runs about 13% slower in the cold at the same current | the static current is now about nine parts Vgs/R to one part beta multiplier |

The steering switches first were too narrow and starved band 7 at ss (1.04 V on the leg's drain), so they are now 32 um a unit.

The vco bench on the schematic gave these results (`signoff sim build/schematic.toml vco --corner C`, a copy of signoff/tapro.toml without the three cells' extraction, on the netlists of commit fdc8fbd).

| Corner | reach_400, 500, 600 (vctrl) | band_drift_low, high | no_glitch | f(0, 0.6 V) | f(7, 0.6 V) |
|---|---|---|---|---|---|
| ss | 0.733, 0.606, 0.568 V | 0.089 V, 1.055 V (missed) | 0.813 | 376 MHz | 748 MHz |
| ff | 0.444, 0.552, 0.636 V | 0.443 V, 0.744 V | 0.767 (missed) | 440 MHz | 922 MHz |

| Corner | Kvco/f in bands 0 to 7 |
|---|---|
| ss | 0.53, 0.51, 0.51, 0.49, 0.47, 0.44, 0.41, 0.39 |
| ff | 0.60, 0.62, 0.61, 0.57, 0.52, 0.60, 0.61, 0.70 |

At ss the bands drift further over temperature than vctrl can follow, and the V-to-I compresses above about 0.65 V (band 0 gains only 5 MHz from 0.9 V to 1.14 V at -40 C). f(7, 0.6 V) at ss is 748 MHz against the 750 MHz that reach margin asks for. The vco bench was not run at tt.

The model bench ran at ff on the same tree (`signoff sim build/schematic.toml model --corner ff`, schematic). Its jitter figures are estimates from simulated sensitivities and device noise.

| N | Trim | Band | Bandwidth | Phase margin | Lock time | Ring devices | Bias and band legs | Pump | R1 | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 3 | 0 | 1.739 MHz | 66.9 deg | 17.41 us | 3.19 ps | 4.37 ps | 1.94 ps | 1.67 ps | 5.99 ps |
| 10 | 5 | 0 | 1.351 MHz | 66.5 deg | 15.95 us | 3.68 ps | 3.31 ps | 1.68 ps | 1.19 ps | 5.36 ps |
| 12 | 4 | 2 | 1.884 MHz | 66.7 deg | 15.43 us | 3.08 ps | 4.03 ps | 1.89 ps | 1.56 ps | 5.64 ps |

The worst N gives 5.99 ps against 12 ps and the stretch of 9 ps, from 64.31 ps in attempt 1, and the free-running ring reaches -103.3 dBc/Hz at 1 MHz. The model bench was not run at tt or ss.

## Attempt 5, start-up and temperature slope of the rebuilt chain

This attempt finishes the chain of attempt 4 on the schematic without changing its noise design. Its three changes are in tapro_bands and tapro_bias, and `doc/attempts/band_drift.md` attempt 4 gives the temperature slope in full.

### Start-up

The power-down bench at ss gave no figures on the tree of attempt 4, because the ring's period still drifted by 1.18% over the last 20 cycles before en fell (`signoff sim build/schematic.toml powerdown --corner ss` on commit 8473d2d). A scratch transient of bias and band legs alone at ss, band 4, vctrl held at 0.6 V and the line probed, showed why. The fast start shorted the filter with an NMOS whose gate sat at AVDD, and the line starts at AVDD, so the NMOS barely conducted until the line had fallen below about 0.6 V. The line reached 0.71 V only 90 ns after en and came within 1 mV of its value 188 ns after en, while the bench times the ring up to 190 ns after en. The table gives the same scratch transient after each change.

| Change | Line within 1 mV, ss | Power-down bench at ss | Commit |
|---|---|---|---|
| none | 188 ns after en | period still drifting by -1.18% | 8473d2d |
| a PMOS beside the short, a transmission gate | 166 ns | still drifting by -0.265% | not kept alone |
| the boost diode and its current doubled to 24 times the reference | 143 ns | startup 129.6 ns, 610.2 MHz settled | 04ad9ac |
| Xm in the bias (band drift attempt 4) | 161 ns | still drifting by -0.213% | 7fb1c0e |
| the Vgs/R cell at twice its current | 138 ns | startup 125.6 ns, 622.6 MHz settled | fea2ee1 |

Xm held the bias diode down while the Vgs/R cell was still starting, and the cell had to pull its own output gate of 68 um by 1 um from AVDD on about 7 uA. At twice the current, with half the resistor and every device of the cell doubled, the static currents stay within 0.3% and the cell settles within about 60 ns of en at ss.

On commit fea2ee1 the power-down bench gave these rows.

| Corner | startup | Settled frequency | powerdown_current | powerdown_rails |
|---|---|---|---|---|
| ss | 125.6 ns | 622.6 MHz | 2.66 uA | 1.26% |
| ff | 100.5 ns | 511.3 MHz | 0.053 uA | 0.03% |

The bench ends 190 ns after en, before the fast start lets go of the line at about 290 ns. A scratch copy of the bench with en held high to 1200 ns showed the release (the bench's circuit and start from the operating point with en low, band 4 at ss and band 2 at ff, periods of clkout timed edge by edge, commit fea2ee1).

| Corner | Release after en | Mean period, 150 to 250 ns, against 900 to 1140 ns | 300 to 900 ns | Line after release, DC value |
|---|---|---|---|---|
| ss | 287 ns | -0.07% | within 0.002% | 0.3809 V, 0.3812 V |
| ff | 274 ns | -0.38% | -0.03 to -0.01% | 0.6119 V, 0.6147 V |

At ss the line is at its value when the fast start lets go, and the ring's period stays within 0.1% from 150 ns on. At ff the release moves the line by about 1 mV and the period by 0.35%, and the line still has about 2.7 mV to go to its DC value. That remainder is the legs' gate leakage, about 4 nA at ff and -40 C, which drops across the filter's resistor only once the fast start has let go, and it moves the ring's frequency by about 1% further over the filter's time constant of about 20 us. The loop follows a drift this slow once it is locked, but the trim's counts between 3 and 10 us after en see part of it. Halving the resistor with twice the capacitor would halve it and slow the start at ss again, so it has not been tried.

### Band legs' steering and temperature slope

Each static leg now reaches tune through a transmission gate, and a current from an NMOS at 0.4 of AVDD is taken out of the bias diode (`doc/attempts/band_drift.md` attempt 4). Both drift rows and the three reach rows are met at every corner on the schematic.

### Supply bench

The supply bench at tt gave edge_pp_ps of 13.63 ps with an in-phase term of -75.6 MHz/V and a quadrature term of -232.9 MHz/V on commit 7fb1c0e, and 13.66 ps, -75.9 and -232.9 MHz/V on commit fea2ee1 (`signoff sim build/schematic.toml supply --corner tt`, band 3, vctrl 0.636 V, 602 MHz). Attempt 14 in `doc/attempts/supply_edge_deviation.md` read 13.34 ps, -88.4 and -218.1 MHz/V on the tree of attempt 4, so the filtered static path kept the changes in the bias away from the 100 MHz term, as expected. The row stays missed through the quadrature term of the ring and the buffer.

### Model bench

The model bench ran once at ff on commit fea2ee1 (`signoff sim build/schematic.toml model --corner ff`, schematic). Its jitter figures are estimates from simulated sensitivities and device noise.

| N | Trim | Band | Bandwidth | Phase margin | Lock time | Ring devices | Bias and band legs | Pump | R1 | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 3 | 0 | 1.953 MHz | 66.6 deg | 15.45 us | 4.09 ps | 4.12 ps | 1.99 ps | 1.77 ps | 6.39 ps |
| 10 | 2 | 2 | 1.851 MHz | 66.8 deg | 14.87 us | 4.25 ps | 4.59 ps | 2.10 ps | 1.94 ps | 6.88 ps |
| 12 | 3 | 3 | 1.968 MHz | 66.5 deg | 14.75 us | 4.10 ps | 4.12 ps | 1.99 ps | 1.76 ps | 6.39 ps |

The worst N gives 6.88 ps against 12 ps and the stretch of 9 ps, against 5.99 ps in attempt 4. The free-running ring reaches -100.5 dBc/Hz at 1 MHz instead of -103.3 dBc/Hz, and the ring's share rose from 3.1 to 3.7 ps to 4.1 to 4.3 ps. With less static current at ff the loop picks a higher band for N = 10 and 12 than before (2 and 3 instead of 0 and 2), and the V-to-I carries a larger part of the tuning current. Why the ring's own noise rose was not examined in the time available. The model bench was not run at tt or ss.
