# Tapro

Tapro is a 400 to 600 MHz integer-N clock PLL for the transmit side of a 0.8 to 1.2 Gb/s double-data-rate serial link, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by N = 8, 10 or 12 and drives the serializer clock, eight sg13g2_dfrbp_1 clock pins plus 20 fF of wire. The analog core is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. A five-stage current-starved ring with binary band legs is tuned by a degenerated V-to-I, and a reset-free phase detector drives a switched-source pump whose current is a fraction of AVDD across an rppd resistor, trimmed from a counted Kvco.

This first cut has every analog block on transistors and closes the loop at N = 12. The control logic, the real-number model, the drawn oscillator and the remaining benches come later. `signoff/pending` lists each of them.

## Block diagram

```
refin -> refbuf -ref-> pfd -up/dn-> cp (3-bit trim, I0 = (AVDD/4)/Rref) -> vctrl -+- lf: R1 + C0, C2 across
                        ^                                                         +- taps: force 0.3 / 0.6 / 0.9 V
                        |                                                         v
                    fb <+- div456 <- div2 <- buffer <- ring (5 starved stages) <- bands (5 + 1, 2, 4 legs) <- bias
                                               +-> clkout (8 flop clock pins + 20 fF)
```

| Cell | File | Function |
|---|---|---|
| tapro_bias | spice/tapro_bias.spice | beta multiplier with start-up, and a Vgs/R current for the band offset |
| tapro_bands | spice/tapro_bands.spice | V-to-I and band legs of 5 + 1, 2, 4 units summed into the tune diode |
| tapro_ring | spice/tapro_ring.spice | five current-starved inverters |
| tapro_buffer | spice/tapro_buffer.spice | full-swing output and a separate copy for the divider |
| tapro_div2 | spice/tapro_div2.spice | TSPC divide-by-2 |
| tapro_div456 | spice/tapro_div456.spice | static divide-by-4/5/6, new modulus only at its terminal count |
| tapro_refbuf | spice/tapro_refbuf.spice | two inverters that square the reference |
| tapro_pfd | spice/tapro_pfd.spice | reset-free PFD of four inverters, two pass transistors, two NMOS and two PMOS |
| tapro_cp | spice/tapro_cp.spice | switched-source pump, Icp = I0 x (6 + code) |
| tapro_lf | spice/tapro_lf.spice | R1 = 20 kohm in series with C0 = 39.6 pF, C2 = 1 pF across |
| tapro_taps | spice/tapro_taps.spice | rppd divider at 1/4, 1/2 and 3/4 of AVDD switched onto vctrl |
| tapro_pll | spice/tapro_pll.spice | the analog top: leaves and estimated wire loads |

## How it works

The ring's frequency follows its tuning current. tapro_bands turns vctrl into a current with a degenerated NMOS, adds an offset current from tapro_bias so that the ring still runs at vctrl = 0, and mirrors the sum into a base leg of 5 units and binary legs of 1, 2 and 4. The legs add up in the NMOS diode that sets `tune`, so every band is (5 + code) times one unit and Kvco scales with frequency. In the vco bench of the whole sign-off run below, Kvco/f at 0.6 V lies between 0.52 and 0.67 /V over all bands and corners. The offset comes from a Vgs/R cell whose current falls with temperature, which cancels most of the ring's own rise. In the same run, band 3 at 0.6 V and tt runs at 588, 604 and 601 MHz at -40, 27 and 125 C.

The buffer squares ph4 and drives the serializer load and, through a separate chain, the divide-by-2. div2 is a TSPC stage, and div456 is a Johnson counter of static transmission-gate flops that loads its modulus only in its terminal state, so a change of N never gives a short fb period. fb is high for 2 of 4, 3 of 5 and 4 of 6 input cycles.

The phase detector has no reset path. UP (active low) is set in a short window after the reference edge and released once fb is high, and DN (active high) is set in a window after the fb edge and released once the reference is high. Near lock the pump therefore sees one pulse as wide as the phase error, with no overlap pulse. The pump's unit current is AVDD/4 forced across a 210 kohm rppd resistor by a small OTA, so Icp x R1 is a resistor ratio times AVDD, and the trim sets Icp = I0 x (6 + code), 8.6 to 18.5 uA at tt in the pfd bench.

The loop bench finds its own presets, as the calibration will. It measures the band frequencies at the mid tap voltage, picks the band nearest 600 MHz, takes the trim code from the count difference between the 0.3 V and 0.9 V points, and finds the lock voltage. It then holds the reference low, finds the fb phase with the pump off, and starts the reference 0.5 ns ahead of that fb edge with the pump enabled.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, from one whole sign-off run (`signoff run signoff/tapro.toml` on commit ac6cdd9). `doc/datasheet.md` holds every figure of that run at each corner, written from its logs by `scripts/datasheet.py`. The loop rows come from the loop bench, the oscillator rows from the vco bench and the detector rows from the pfd bench.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| control voltage for 400 MHz in the best band | 0.3 to 0.9 V | 0.562 V | 0.711 V | 0.439 V | met |
| control voltage for 500 MHz in the best band | 0.3 to 0.9 V | 0.675 V | 0.634 V | 0.526 V | met |
| control voltage for 600 MHz in the best band | 0.3 to 0.9 V | 0.588 V | 0.618 V | 0.598 V | met |
| shortest pulse while band code and taps switch | at least 0.8 | 0.840 | 0.869 | 0.814 | met |
| detector gain at 10 ps over that at 200 ps | at least 0.5 | 0.559 | 0.554 | 0.601 | met |
| UP wider with the reference leading | 1 | 1 | 1 | 1 | met |
| detector and pump offset, 10 mismatch samples | at most 200 ps | 34.6 to 40.2 ps | | | met |
| settled reference cycles at the end of a 4.5 us run from 0.5 ns of error | at least 50 | 190 | 187 | 193 | met |
| static phase error | at most 200 ps | 10.2 ps | 20.8 ps | 0.8 ps | met |
| reference spur at 600 MHz | at most -32 dBc | -72.1 dBc | -67.1 dBc | -65.7 dBc | met |
| power, AVDD and DVDD, at 600 MHz | at most 14 mW at tt | 1.24 mW | 1.08 mW | 1.45 mW | met |
| edge deviation for 10 mV at 100 MHz on AVDD | at most 12 ps | | | | supply bench not built |
| bandwidth, margin, jitter, lock time, model agreement | | | | | model not built |
| control voltage with the band chosen at the other temperature end | 0.3 to 0.9 V | 0.492 to 0.725 V | 0.347 to 1.104 V | 0.429 to 0.741 V | missed at ss, listed |
| pump pushes the right way with fb 20% fast and slow, each N | 1 | -1 | -1 | -1 | missed, listed |
| divide-by-2 at 1.3 GHz (ff), and at 150 MHz | 1 | 1 | 1 | 1 | met |
| divide-by-4/5/6 at each modulus and across a change | 1 | 1 | 1 | 1 | met |

In that run the loop command at tt stopped with an error after it had printed its lock, phase error and spur figures, because its power window ended a rounding error past the last sample, so signoff voided the tt run. The cause was fixed in `tapro/loopdeck.py` (the window now ends at the run's last sample, with a test), and the tt power was taken by running the fixed measurement code on that run's saved waveforms. The whole sign-off has not been run again since the fix. Each loop run takes 62 to 69 minutes of ngspice for 560 devices, most of it in the eight load flops.

Two findings shape the next steps. The reset-free detector fires one pump switch per cycle, and each closing dumps the charge of the pump's leg node into vctrl, so the gain near lock is 5 to 8 times Icp and the frequency detector's sign is set by the dumps rather than the pulse widths (`doc/failures/cp-charge-sharing.md`). At ss the ring still runs about 15% faster hot than cold at one tuning current, so a band chosen hot cannot reach 400 MHz cold within 0.9 V (`doc/attempts/band_drift.md`). The detector's gain ratio also has a thin margin: in the ten mismatch samples at tt, which judge only the offset row, it ranged from 0.39 to 0.64.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`) | devices, corners and the load flops |
| `signoff` | the project's sign-off, which runs the benches at tt, ss and ff and holds every figure to the specification |
| Python 3 with numpy, pytest and matplotlib | measurement code, tests and plots; `make` installs them from `requirements.txt` |
| GNU make | the targets below |

`signoff` judges what the project builds, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending`, which is where Tapro stands now.

## Getting started

On a fresh machine two commands do the whole set-up and the main job:

```
make loop    # closed loop at tt on transistors, about 70 minutes, then doc/lock_transient.png
make test    # tests of the measurement code
```

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=vco CORNER=ss` | one bench at one corner, exactly as sign-off runs it (benches: vco, pfd, divider, loop) |
| `make signoff` | the whole sign-off, every bench at every corner (about 75 minutes on 8 cores) |
| `make behavioural` | the loop on behavioural stand-ins, see `bench/behavioural/README.md` |
| `make datasheet` | `doc/datasheet.md`, the tuning curves and the lock transient from the last whole sign-off run |

CI runs `.ci/run`, which installs what it uses, runs `make test` and then `signoff run signoff/tapro.toml` whole, and prints `signoff/pending`.

## Benches

| Bench | Files | Figures |
|---|---|---|
| vco | benches/vco.sp, benches/vco_post.py | control voltage for 400, 500 and 600 MHz in the best band, pulse ratio while band code and taps switch, drift at a fixed band code, Kvco/f and frequencies of every band |
| pfd | benches/pfd.sp, benches/pfd_post.py | gain near zero phase error, UP when the reference leads, offset, pump current at each code, frequency detection at each N |
| divider | benches/divider.sp, benches/divider_post.py | divide-by-2 at 1.3 GHz and 150 MHz, every modulus, modulus change, fb duty cycle, reference buffer delay |
| loop | benches/loop.py | closed loop at N = 12 on transistors: its own tuning sweep for the presets, then 4.5 us from 0.5 ns of phase error; locked cycles, static phase error, spur, power, run time and device count |

The measurement code lives in `tapro/` and its tests in `tests/`. The design review is in `doc/design_review.rst`, each design failure met so far has a note in `doc/failures/`, and the rules for the control logic still to be written are in `doc/control_logic.md`.
