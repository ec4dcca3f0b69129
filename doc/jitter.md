# Jitter budget

The model bench estimates Tapro's integrated jitter from 10 kHz to 25 MHz at every corner and N, and prints it as `jitter_nN_ps` and, for the worst N, `jitter_ps`, the figure of the rows jitter (at most 12 ps) and jitter_stretch (at most 9 ps). ngspice has no periodic noise analysis and its devices are silent in transient, so no simulation here carries noise through the running loop. The figure is an estimate from simulated sensitivities and device noise, and the bench says so where it prints it. The code is in `tapro/phase_noise.py` (the arithmetic), `tapro/noise_decks.py` (the decks and their readers) and `tapro/jitter_budget.py` (the sources put together), with tests in `tests/test_phase_noise.py`.

## How the estimate is made

Every source is turned into a spectrum of edge timing deviation in s²/Hz, so a source at the reference and one at the oscillator add in the same units. Sources at the oscillator are shaped by 1 - H and sources at the reference by H, with H = G / (1 + G) and G the loop fit that the model bench already makes at that corner and N. That fit is Kd/2π · Z(s) · Kvco/(N s) · e^(-sT/2), with Kd the detector's near-lock gain at the trim code that the logic chose and Kvco the slope at the lock point of the chosen band. The shaped spectra are summed as independent sources and integrated from 10 kHz to 25 MHz. Phase noise at the output is (2π f_out)² / 2 times the timing spectrum.

| Source | Simulation | Enters the loop as |
|---|---|---|
| ring devices | one kick transient and per-device .noise at 24 points of the cycle | the ring's free-running timing noise, through 1 - H |
| bias and band legs | .noise of tune, referred to vctrl | frequency modulation through Kvco, through 1 - H |
| R1 | 4kT R1 with the kit's R1 at the corner, as the static run measures it | its share on vctrl between C2 and R1 + C0, through Kvco and 1 - H |
| charge pump | .noise of the output current at the lock voltage, UP on and UP off, at the chosen trim | mean current noise over the detector's near-lock gain, through H |
| reference | .noise of tapro_refbuf on its 50 ohm source at its threshold | one independent edge error a cycle, through H |

### The ring's impulse sensitivity

The kick run holds tapro_bias, tapro_bands, tapro_ring and tapro_buffer, with the buffer's clkout load and div2 on clkdiv, as the model's oscillator run does. The band and vctrl are those of 600 MHz at N = 12, the same as the detector run holds. The run starts from its operating point with en high, and a 20 fC kick at 0.5 ns moves the ring off its balanced point, because a ring started from en takes over 100 ns to settle (`doc/failures/jitter-kick-settling.md`). From 40 ns on, 24 triangular kicks of 2 fC and 20 ps enter ph0, each 5 1/24 cycles after the one before, so they walk once round the cycle. The run takes 200 steps a cycle.

Each kick's shift is read against the settled phase before it. A line with one step is fitted through up to four settled edges of ph0 on each side of the kick, leaving out the two cycles after it and any edge within 5% of a cycle of a kick. The step over the charge is the edge shift per coulomb at that kick's phase, and a positive value makes every later edge late. The other four phases take ph0's sensitivity moved by their own measured delay after ph0. The run also gives the phases and tune at 24 even points of one unkicked cycle, and the slew and edge time of a reference edge through 50 ohm into tapro_refbuf.

### The ring's device noise

At each of the 24 points, a .noise run holds ph0 to ph4 and tune at the kick run's voltages and senses the current in each holding source. Holding tune keeps the bias and band legs out of this deck, since they have their own entry. ngspice's per-device noise vectors give each device's share at each phase, and the devices are named from a short listing run. For each device the amplitude at each node is weighted by that node's sensitivity and summed over the nodes, which gives a product g(x, f) over the cycle. Its mean over the cycle carries the device's noise near zero frequency, flicker included, and its remaining power at the carrier carries the white noise folded from every harmonic. The devices then add in power. Summing whole nodes instead let the NMOS and PMOS of a stage cancel (`doc/failures/jitter-ring-noise-sum.md`).

### Bias, pump, R1 and reference

The sources run has three separate circuits. The bias and band legs sit at the same band and vctrl, with a stopped ring on tune, and the noise of tune is referred to vctrl. The pump sits with pump_en high and its output and zero node held at the lock voltage. Its output current noise with UP on is weighted by the share of the cycle that the UP pulse takes near lock (the park phase plus UP's clear delay less its set delay), and with UP off by the rest, since the bleed runs throughout. tapro_refbuf on its 50 ohm source is biased where ref crosses mid-swing, found by a DC sweep. Its noise referred to the source is integrated up to 1 / (2 t_edge), with t_edge the 10 to 90% time of refin, and divided by refin's slew. The ideal pulse behind the 50 ohm is the test source and stays noiseless.

### Dither

Near lock the bleed draws its current without pause and one UP pulse a cycle returns the same charge. The ripple that this leaves on vctrl moves the ring's frequency, and its integral is a periodic edge deviation at 50 MHz. It is deterministic, so it is no part of the random jitter. The bench computes it from the model's own parameters (bleed, Icp, Q0, R1, C0, C2 and Kvco at the lock point) with the loop open, which holds at 50 MHz, and prints it as `dither_pp_nN_ps` and `dither_rms_nN_ps`.

## Results at tt

The figures below come from `signoff sim signoff/tapro.toml model --corner tt` on commit 6a019f0, on the schematic. They are estimates from simulated sensitivities and device noise.

| Source | N = 8 | N = 10 | N = 12 |
|---|---|---|---|
| ring devices | 14.43 ps | 14.15 ps | 14.86 ps |
| bias and band legs | 57.22 ps | 52.32 ps | 56.13 ps |
| charge pump | 1.78 ps | 1.74 ps | 1.76 ps |
| R1 | 2.02 ps | 1.85 ps | 1.97 ps |
| reference | 0.011 ps | 0.011 ps | 0.010 ps |
| total, rms | 59.07 ps | 54.26 ps | 58.13 ps |
| dither, peak to peak (not random) | 3.07 ps | 3.16 ps | 2.95 ps |

At ss and ff the same bench on the same commit gives 54.16 ps (N = 10) and 64.31 ps (N = 8), so ff is the worst corner. The benches now simulate the drawn core's extraction, and in CI on commit 0149a13 the estimate reads 59.20, 57.66 and 64.36 ps at tt, ss and ff, ff again the worst. In CI on commit 0f15968, with the pump's measured static currents and the detector run's step following the truncation error, it reads 60.53, 56.21 and 66.87 ps. `doc/attempts/jitter.md` has every source at each corner.

The dither is the one figure that can be set beside a transistor run. Its fundamental is about 1.2 ps at tt and N = 12, which corresponds to a reference spur near -53 dBc, while the loop bench measured -58.8 dBc at tt in CI on commit 8c3d28b. The open-loop estimate thus lies on the high side, by about a factor of two.

The kick run ran the ring at 601.6 MHz, and the worst residual of the kick fits was 11 fs against shifts of up to 5.7 ps. The free-running ring alone, without the bias and band legs, reaches -89.5 dBc/Hz at 1 MHz. `scripts/plot_phase_noise.py` draws the phase noise of each source and the total at one corner's worst N from that corner's folder, or at the worst corner and N from the folder that holds all three, as `make datasheet` does after a whole sign-off run. `doc/phase_noise.png` was drawn that way from the whole run in CI on commit 0f15968 (the drawn core's extraction), at ff and N = 8, where the estimate is 66.87 ps.

![Phase noise by source at ff and N = 8](phase_noise.png)

The row is missed by about five times. Flicker noise in the chain that sets the tuning current leads by far. We ran the sources deck's bias circuit once more outside the bench at tt, with ngspice's per-device summary at 300 kHz, where the shaped bias term peaks. No single device dominates there, as the table shows, so every one of them must fall about seven times in noise amplitude for the bias term to reach 8 ps.

| Device | Role | Noise at tune, 300 kHz |
|---|---|---|
| tapro_bands Xpd | unit diode of the band legs | 24.1 nV/sqrt(Hz) |
| tapro_bias Xc3 | PMOS diode of the Vgs/R cell | 17.8 nV/sqrt(Hz) |
| tapro_bands Xnt | tune diode | 16.3 nV/sqrt(Hz) |
| tapro_bands Xnb | offset mirror from vbn | 14.4 nV/sqrt(Hz) |
| tapro_bias Xoc | output mirror of the cell | 11.3 nV/sqrt(Hz) |
| tapro_bias Xod | diode that the band legs copy | 11.0 nV/sqrt(Hz) |
 In the ring term the PMOS reference pair inside tapro_ring, which turns tune into the PMOS starves' bias, leads, because its noise reaches all five stages at once. Both enter as frequency modulation, whose flicker part rises steeply towards low offsets, and the loop leaves the most of it between about 100 kHz and 2 MHz. `doc/attempts/jitter.md` has the figures at each corner and what a fix needs.

## Checks

Two runs outside the bench, both at tt on the decks of this commit's tt run, check the ring's entry. The first held the phases at the 24 points with tune 5 mV apart and weighted the change of each phase's current by the measured sensitivity. It predicts 6145 MHz/V for the ring's frequency against tune, and a transient of the ring with tune stepped by 5 mV gave 6167 MHz/V, so the sensitivity's mean, which carries all flicker, holds within 0.4%.

The second put the bias and band legs back on tune in the ring noise deck. Through the ring's entry their noise then gave -89.4 dBc/Hz at 1 MHz, 11 dB below the -78.0 dBc/Hz of the bias entry through Kvco. Tune reaches the NMOS starves directly and the PMOS starves through the ring's own reference, so its noise pushes a phase node's current one way while the node falls and the other way while it rises. The per-device amplitudes carry no sign, and those two halves cancel in them. This is why the bias and band legs enter through vctrl and Kvco, which the band curves measure directly, and why tune is held in the ring noise deck.

## Approximations

- Every phase takes ph0's sensitivity, moved by its delay. ph4 carries the buffer's input and so lies a little below ph0.
- The noise of each point of the cycle is that of the devices at a held operating point, so the starve devices' inner nodes sit at their DC values rather than where the transient leaves them.
- Each device's noise keeps its sign over the cycle and is independent of every other device's. Each of the ring's own devices reaches the phases through one polarity of starve, so it keeps its sign, and the second check shows what happens to a source that does not.
- The ring and the bias are measured at the 600 MHz point of N = 12, and the same timing spectra serve N = 8 and 10, each with its own Kvco and loop.
- The pump's noise is weighted by the UP pulse's share of the cycle, which counts its flicker in full rather than by the square of that share.
- The dividers, the detector, the buffer's output chain and the supply are not in the budget.

## Figures

| Figure | Meaning |
|---|---|
| jitter_nN_ps | rms jitter from 10 kHz to 25 MHz at N, all sources |
| jitter_ps, jitter_worst_n | the largest of those, and its N |
| jitter_ring_nN_ps, jitter_bias_nN_ps, jitter_pump_nN_ps, jitter_r1_nN_ps, jitter_reference_nN_ps | each source's share at N |
| dither_pp_nN_ps, dither_rms_nN_ps | the bleed's periodic edge deviation at N, not random |
| ring_free_l1mhz_dbc | the ring's own free-running phase noise at 1 MHz |
| isf_peak_ps_per_fc, isf_mean_ps_per_fc | largest and mean edge shift per femtocoulomb on ph0 |
| kicks, kick_ring_mhz, kick_fit_residual_fs | the kick run's count, frequency and worst fit residual |
| ring_noise_devices | devices whose noise the ring deck reads |
| reference_edge_fs | rms error of one reference edge |
| jitter_minutes | CPU minutes of the four ngspice runs of the budget |

The budget adds four ngspice runs to the model bench: the kick run of about 240 ns, a listing run, the ring's 120 .noise analyses, and the sources run. At tt they took 2.17 CPU minutes inside the bench on a machine shared with other runs. Run one by one outside the bench at tt, the same decks took 77 s for the kick run, under 1 s for the listing, 25 s for the ring's .noise and 9 s for the sources, about 1.9 minutes in all.
