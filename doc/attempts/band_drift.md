# Attempts at the band drift rows

The rows band_drift_low (at least 0.3 V) and band_drift_high (at most 0.9 V) hold the control voltage for 400, 500 and 600 MHz when the band is chosen at one end of the temperature range and kept at the other. The figures in the table below are from the vco bench on the schematic.

| Attempt | Change | drift_vctrl_min_v and drift_vctrl_max_v at tt, ss and ff |
|---|---|---|
| 1 | first cut: the band offset current copied from the beta multiplier, which rises by 80% from -40 to 125 C | not measured by the bench then; band 3 at 0.6 V and tt ran at 467, 578 and 744 MHz at -40, 27 and 125 C, far outside the window |
| 2 | the offset from a Vgs/R cell whose current falls with temperature, V-to-I resistor at 160 squares | 0.492 and 0.725 V at tt, 0.347 and 1.104 V at ss, 0.429 and 0.741 V at ff |
| 3 | an NMOS at 0.4 of AVDD takes a current out of the offset, with the offset's mean restored, not kept | 0.557 and 0.706 V at tt, 0.324 and 0.830 V at ss, 0.476 and 0.715 V at ff |
| 4 | on the rebuilt core, the static legs steered through transmission gates and an NMOS at 0.4 of AVDD taken out of the bias diode, kept | 0.483 and 0.875 V at tt, 0.523 and 0.697 V at ss, 0.523 and 0.698 V at ff |

At ss the ring itself still runs about 15% faster hot than cold at one tuning current, while the Vgs/R current falls least there, so band 0 chosen at 125 C for 400 MHz needs 1.10 V at -40 C. At ff the drift runs the other way by about 10% and stays inside the window. A fix needs an offset current whose temperature slope follows the process the other way, and attempt 3 below tries one.

## Attempt 3

### What the ring needs

We first split the problem with short runs of our own on commit 5a4934e, outside the sign-off. A DC temperature sweep of tapro_bias and tapro_bands alone, with zero-volt sources in series with Xnv and Xnb, gives the two parts of one unit of tuning current at vctrl = 0.6 V. The kit's ss, tt and ff corners were used with the resistors at wcs, typical and bcs and AVDD at 1.14, 1.2 and 1.26 V.

| Corner | Offset (Xnb), -40 and 125 C | V-to-I (Xnv), -40 and 125 C | Unit current, -40 and 125 C | Hot over cold |
|---|---|---|---|---|
| ss | 8.15 and 6.88 uA | 2.36 and 3.29 uA | 10.51 and 10.17 uA | 0.968 |
| tt | 8.80 and 7.05 uA | 3.08 and 4.07 uA | 11.87 and 11.12 uA | 0.936 |
| ff | 9.50 and 7.20 uA | 3.92 and 4.99 uA | 13.42 and 12.19 uA | 0.908 |

A transient deck of the bias, the bands, the ring and the buffer with its eight load flops then ran band 7 at vctrl = 0.3, 0.6 and 0.9 V at -40, 27 and 125 C, at ss and ff. At one unit current the ring runs 13.5% faster at 125 C than at -40 C at ss, and only 0.3% faster at ff. With the ring's frequency going as the tuning current to the power of about 0.8, the unit current would have to fall to about 0.85 of its cold value at ss and stay near 1.0 at ff. Both parts of the present current move the wrong way across the process. The Vgs/R offset falls least where Vgs is largest (ss), and the V-to-I rises most where its Vgs leaves the least headroom below vctrl (ss again).

A current that does follow the process the other way comes from a MOS device whose gate voltage does not track its threshold. The gate of a 1 um by 1 um NMOS held at 0.4 of AVDD lies below the device's zero temperature coefficient point at ss and above it at ff.

| Corner | NMOS at 0.4 AVDD, -40 C | 125 C | Hot over cold |
|---|---|---|---|
| ss | 3.27 uA | 5.36 uA | 1.64 |
| tt | 8.21 uA | 9.13 uA | 1.11 |
| ff | 16.05 uA | 14.07 uA | 0.88 |

Taken away from the offset, this current makes the tuning current fall hot at ss and rise hot at ff. The simpler remedies do not separate the corners. From -40 to 125 C a copy of the beta multiplier's current grows by 1.82, 1.76 and 1.72 times at ss, tt and ff, and a copy of the Vgs/R current shrinks to 0.76, 0.73 and 0.70, so any mix of the two moves every corner alike. The kit gives rhigh -2300 ppm/K and rppd +170 ppm/K at every corner, so a change of resistor type is a common shift as well, and rsil, the one resistor whose conductance falls with temperature, would need thousands of squares. A gate taken from the beta multiplier's current across an rhigh resistor rises by about 0.1 V over the range, and the NMOS on it then grows hot at every corner.

### The change tried

Five devices were added at the output diode of tapro_bias. An rhigh divider, Xrt over Xrb, holds the gate of Xm at 0.4 of AVDD, and Xm draws its current out of the diode Xod. Xob adds a small copy of the beta multiplier's current, and Xoc was widened from 13.2 um to 17.16 um, so that the offset keeps its mean at tt. Xoc kept the junction areas of its old width in this trial. Xrs cuts the divider with en low. It was in the run at tt but not in the runs at ss and ff, and it moves the gate of Xm by less than 1 mV.

```
Xrt avdd vg vss rhigh w=0.5u l=264u
Xrb vg vgs vss rhigh w=0.5u l=176u
Xrs vgs en vss vss sg13_lv_nmos w=0.5u l=0.13u
Xm vbn vg vss vss sg13_lv_nmos w=0.5u l=1u
Xob vbn vbp avdd avdd sg13_lv_pmos w=0.6u l=1u
```

In the same DC sweep the unit current's hot over cold ratio became 0.909, 0.895 and 0.942 at ss, tt and ff. Its relative supply coefficient moved from +0.39, +0.33 and +0.28 /V to +0.01, -0.31 and -0.68 /V.

### Figures

Each attempt figure is from `signoff sim signoff/tapro.toml vco --corner C` on the schematic, run in a copy of commit 5a4934e with the lines above. The present circuit's figures are from the whole sign-off run in CI on commit 8c3d28b, whose oscillator differs from 5a4934e only by the ring's enable, in tapro_ring and in the ring's instance in the vco bench.

| Figure | tt, present | tt, attempt 3 | ss, present | ss, attempt 3 | ff, present | ff, attempt 3 |
|---|---|---|---|---|---|---|
| drift_vctrl_min_v | 0.492 | 0.557 | 0.347 | 0.324 | 0.429 | 0.476 |
| drift_vctrl_max_v | 0.725 | 0.706 | 1.105 | 0.830 | 0.741 | 0.715 |
| vctrl_400_v | 0.562 | 0.540 | 0.711 | 0.585 | 0.439 | 0.611 |
| vctrl_500_v | 0.675 | 0.654 | 0.634 | 0.510 | 0.526 | 0.521 |
| vctrl_600_v | 0.588 | 0.565 | 0.618 | 0.667 | 0.598 | 0.606 |
| pulse_ratio | 0.878 | 0.890 | 0.911 | 0.919 | 0.879 | 0.864 |
| f at 0.6 V in band 7 | 830 MHz | 842 MHz | 732 MHz | 778 MHz | 942 MHz | 839 MHz |
| Kvco/f over the bands | 0.54 to 0.64 /V | 0.52 to 0.63 /V | 0.52 to 0.59 /V | 0.45 to 0.53 /V | 0.60 to 0.67 /V | 0.71 to 0.78 /V |
| df_davdd_mhz_per_v | +124 | -181 | +218 | +49 | -39 | -638 |

Every drift, reach and pulse figure is met at every corner, and band 7 at ss keeps 30% above 600 MHz. Band 0 at 0.6 V runs at 368 MHz cold and 403 MHz hot at ss, 9.5% apart instead of 15.7%. The ss run took 17 minutes, tt 17 and ff 18, with the machine shared.

### Why it was not kept

The subtracted current is set by a fixed fraction of AVDD on the gate of a device whose threshold moves with the process, so it follows the supply, and it is about three and a half times larger at ff than at ss. The supply coefficient at ff went from -39 to -638 MHz/V. Finding DR19 of the Design review of the Tapro plan puts +218 MHz/V at 11.6 ps of edge deviation against the 12 ps row, and the same ratio gives about 34 ps at ff. The spread from -638 to +49 MHz/V is also too wide for one supply term in the tuning current to bring every corner back near the centre. Kvco/f moved outside the 0.6 /V ±15% that the block table of Tapro architecture, section Blocks, asks of tapro_bands, at ss and at ff. The trim would have to absorb that, and the model bench was not run on the change. The circuit was therefore left as it was, and band_drift_high stays missed at ss with 1.105 V.

The same physics drives the ring. At ss its inverter switches limit the edges, so both its temperature drift at one current and its supply coefficient are largest there. A term in the tuning current can cancel one of them only by adding to the other. A ring that the starving devices control at every corner, or a gate reference that follows neither the threshold nor AVDD, such as a bandgap from the kit's HBT, would remove the trade. Neither has been tried.

## On the drawn core

The vco bench was also run on the extraction of the drawn ring, band legs and bias, with each device's fingers merged and the kit's pre-layout allowance kept (`signoff sim signoff/tapro.toml vco` at each corner, on copies of commit c26b4a4 whose `signoff/tapro.toml` gave the three cells their layout and merged netlist). It read drift_vctrl_max_v of 0.6501, 0.864 and 0.8375 V and drift_vctrl_min_v of 0.5857, 0.3606 and 0.4107 V at tt, ss and ff, so both drift rows were met there. The drawn ring runs slower than its schematic, and the band chosen hot at ss then lies lower on its curve when cold. That merged form was not Magic's circuit (`doc/failures/extraction-in-benches.md`). The benches of `signoff/tapro.toml` now simulate Magic's extraction with each device's identical fingers folded into one kit device with `m`, the same circuit as Magic's netlist. On it the vco bench read drift_vctrl_max_v of 0.7204, 0.8406 and 0.7615 V and drift_vctrl_min_v of 0.512, 0.3672 and 0.4608 V at tt, ss and ff (`signoff sim signoff/tapro.toml vco --corner C` on copies of commit b526a1f with the folded extraction), so both drift rows are met at every corner. The row is no longer listed, and CI holds it.

## Attempt 4, on the rebuilt core

The schematic redesign of the ring, band legs and bias (commit fdc8fbd, `doc/attempts/jitter.md` attempt 4) missed both rows at ss again, with 0.089 and 1.055 V, and met them at ff with 0.443 and 0.744 V (`signoff sim build/schematic.toml vco --corner C`, a copy of signoff/tapro.toml without the three cells' extraction).

### What the rebuilt core needs

Short runs of our own split the drift as in attempt 3, on the netlists of commit 04ad9ac. A transient deck of bias, band legs, ring and buffer with its eight load flops ran band 3 at vctrl 0.3, 0.6 and 0.9 V and at -40, 27 and 125 C, with zero-volt sources beside the tune diode, the V-to-I and the static reference. At 0.6 V it gave these ratios of 125 C over -40 C.

| Corner | Tuning current | Frequency | Frequency per current |
|---|---|---|---|
| ss | 0.956 | 1.104 | 1.144 |
| ff | 0.968 | 0.991 | 1.017 |

The ring follows the tuning current to a power of about 0.8, so a drift of about 3% or less needs the tuning current to fall to about 0.88 of its cold value at ss and to stay near 0.97 at ff. The rebuilt ring thus drifts like the old one, by 14% at ss and 2% at ff.

A DC operating point at ss and -40 C showed a second fault. The NMOS that steers a static leg into tune had its gate only about 0.6 V above tune and dropped about 0.3 V, so the leg's drain sat at 0.81 V and the leg was near triode. As vctrl raised tune, the static legs gave back part of what the V-to-I added. In band 5 at 0.9 V the tuning current was 11% short of its value with an ideal switch, and only in the cold at ss, which is where the band chosen hot needed 1.055 V.

### The change tried

A PMOS of the same width now sits beside each NMOS steering switch, with its gate on the inverted band bit, so each leg reaches tune through a transmission gate. The current of band 5 at 0.9 V and -40 C at ss rose from 1449 to 1612 uA, and at 125 C it did not move.

The temperature slope uses the device of attempt 3 in the new bias. Xm, an NMOS of 2 um by 1 um with its gate on an rhigh divider at 0.4 of AVDD, draws its current out of the output diode Xod. It rises by 1.7 times from -40 to 125 C at ss and falls to 0.88 at ff. Xoc was widened so that the static current at ss and 125 C, where band 7 sets the reach margin, stays as it was. The divider is cut with en low. Attempt 3 rejected this device for its supply coefficient, which reached the legs at once. In the rebuilt chain every static current passes the filter of about 8 kHz in tapro_bands, so its supply coefficient and its noise are gone at 100 MHz. The static current still changes with a slow change of AVDD, and the loop follows that.

| Corner | Static reference, -40 and 125 C | Hot over cold, before | Tuning current in band 5 at 0.6 V, hot over cold | Before |
|---|---|---|---|---|
| ss | 53.7 and 42.6 uA | 0.878 | 0.873 | 1.007 |
| tt | 50.9 and 39.0 uA | 0.850 | 0.891 | 0.954 |
| ff | 43.5 and 34.4 uA | 0.822 | 0.990 | 0.968 |

The transient deck then gave band 3 at 0.6 V a frequency of 554.0 MHz at -40 C and 569.6 MHz at 125 C at ss (1.028), and 568.4 and 571.1 MHz at ff (1.005).

Xm took about 10 uA from the diode at the start, so the Vgs/R cell, whose output gate had grown with Xoc, started later and the line had not settled when the power-down bench timed the ring at ss. The cell now runs at twice its current with half its resistor and doubled devices, which leaves every static current within 0.3% and starts it within about 60 ns of en at ss.

### Figures

The vco bench ran at ss and ff on commit 7fb1c0e and at tt on commit fea2ee1, which adds the doubled cell (`signoff sim build/schematic.toml vco --corner C`, schematic). At ss it ran again on commit fea2ee1 and gave drift_vctrl_min_v 0.528 V, drift_vctrl_max_v 0.700 V, vctrl of 0.688, 0.566 and 0.530 V for 400, 500 and 600 MHz, pulse_ratio 0.821 and 760 MHz in band 7 at 0.6 V, within 0.005 V and 1 MHz of the run on commit 7fb1c0e. At ff it ran again on commit fea2ee1 and gave 0.532 and 0.706 V, 0.681, 0.589 and 0.544 V, pulse_ratio 0.747, 378 MHz in band 0 and 794 MHz in band 7 at 0.6 V, and Kvco/f of 0.69 to 0.78 /V.

| Figure | tt | ss | ff |
|---|---|---|---|
| drift_vctrl_min_v | 0.483 | 0.523 (0.089 before) | 0.523 (0.443) |
| drift_vctrl_max_v | 0.875 | 0.697 (1.055) | 0.698 (0.744) |
| vctrl_400_v, 500, 600 | 0.628, 0.523, 0.645 | 0.683, 0.562, 0.525 | 0.676, 0.584, 0.541 |
| pulse_ratio | 0.780 | 0.826 | 0.745 |
| f at 0.6 V in band 0 | 393 MHz | 385 MHz | 379 MHz |
| f at 0.6 V in band 7 | 814 MHz | 761 MHz | 798 MHz |
| Kvco/f over the bands | 0.54 to 0.64 /V | 0.38 to 0.51 /V | 0.65 to 0.75 /V |

Both drift rows and all three reach rows are met at every corner. f(7, 0.6 V) at ss is 27% above 600 MHz and f(0, 0.6 V) at ff is 379 MHz, under the 470 MHz that reach margin asks for. The costs are a lower static current at ff, so Kvco/f there rose from 0.52 to 0.70 /V to 0.65 to 0.75 /V and the trim must carry a wider spread, and a DC supply coefficient of the static current that is largest at ff. no_glitch is missed at tt and ff for a reason outside the band legs (`doc/failures/no-glitch-output-duty.md`).
