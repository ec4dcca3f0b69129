# Power-down and start-up of the oscillator core

With en low the ring must stop in a static state with every phase at a rail, so the buffer behind ph4 draws no crowbar current and the core draws only leakage. The bias, the bands and the ring each take en and make their own inverse of it with a minimum inverter.

## Power-down devices

The bias and the bands turn their currents off, and the ring holds its starve lines and phases. The starves then cut every stage off from both rails, so the pulls on the phases only have to hold against leakage and are of minimum size.

| Cell | Device | With en low |
|---|---|---|
| tapro_bias | Xpo, Xno | vbp held at avdd and vbn at vss |
| tapro_bias | Xcpo, Xcno | the Vgs/R cell held off |
| tapro_bias | Xnk | the start-up kick held off |
| tapro_bands | Xnse | the V-to-I cut from its resistor |
| tapro_bands | Xpo, Xsd, Xsl5 | the mirror and its base leg off |
| tapro_bands | Xnto | tune pulled to vss, which turns the NMOS starves off |
| tapro_ring | Xpv | vp held at avdd, which turns the PMOS starves off |
| tapro_ring | Xh0, Xh2 | ph0 and ph2 held high |
| tapro_ring | Xh1, Xh3, Xh4 | ph1, ph3 and ph4 held low |

Each phase is held at the level its input stage agrees with, except ph4. A five-stage ring has no state that every stage agrees with, so stage 5 would drive ph4 high. Its starves are off, and the minimum NMOS pull holds ph4 low against their leakage, which keeps the buffer's input at vss.

## Start-up

When en rises the pulls release the phases, vp and tune, and the bias kick starts the beta multiplier, which in turn starts the Vgs/R cell. The bands then drive the tune diode and the ring starts from its held state with no kick on the phases. The lock-time budget gives the bias and the mid tap 50 reference cycles (1 us) to settle, and the ring needs well under a tenth of that.

## Bench

The powerdown bench (`benches/powerdown.sp` and `benches/powerdown_post.py`) holds tapro_bias, tapro_bands, tapro_ring and tapro_buffer with the buffer's real load and the wire loads of tapro_pll. The band is the one each corner uses for about 600 MHz at vctrl = 0.6 V (3 at tt, 4 at ss, 2 at ff), and vctrl is held at 0.6 V by the charge on the loop filter. en comes from an sg13g2_buf_1 on DVDD behind a 50 ohm source with 100 ps edges.

The run starts from the operating point with en low, which is the settled power-down state. en rises at 10 ns, stays high for 190 ns and falls again, and the run ends 25 ns later. The post takes the following figures.

| Figure | How it is taken |
|---|---|
| off_current_ua | mean AVDD current of the bias, bands, ring and buffer over 5 ns ending 3 ns before en crosses DVDD/2 |
| rail_pct | largest distance of ph0 to ph4 and of the buffer's inner node from the nearer rail, in that window and in the last 5 ns of the run, over AVDD |
| startup_ns | from en crossing DVDD/2 to the end of the first clkout period after which every period is within 1% of the settled one |
| settled_mhz | the settled frequency, the mean of the last 20 periods ending 3 ns or more before en falls |

The last 20 periods must agree within 0.2% between their two halves, or the post fails. A ring that has not settled 190 ns after en therefore fails the bench instead of giving a start-up time. The window after en falls is used for the phases alone. There the phases are at their rails within 20 ns, but charge still drains from the ring's inner nodes for tens of nanoseconds and keeps the current near 1 uA.

## Results

Every figure in this table is from the schematic, with junction areas and estimated wire loads, by `signoff sim signoff/tapro.toml powerdown --corner C` on the tree of commit ef9730f. Each run took 1.0 to 1.4 CPU minutes. The bench now simulates the drawn core's extraction, and the datasheet gives its figures from the last whole sign-off run.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| powerdown_current | at most 5 uA | 0.019 | 0.247 | 0.012 |
| powerdown_rails | at most 5 % | 0.025 | 0.059 | 0.015 |
| startup | at most 1000 ns | 48.1 | 57.1 | 40.7 |
| settled frequency (MHz) | | 604.8 | 595.1 | 601.1 |

The off current is largest at ss, where the corner is at 125 C. The bound of 5 uA lies between the leakage of the core's 1,210 um of device width, near 1 uA at about 1 nA per um in the kit's models at ss and 125 C, and the smallest crowbar path, the buffer's 1 um input NMOS at mid-rail, which draws about 12 uA there.

The fault `ring_hold_on_tune` puts the ring's vp hold on tune instead. The patch makes the same slip in the schematic and in the layout script, as a layout drawn from a wrong schematic would be, so the patched ring still passes DRC and LVS against its patched schematic (`signoff run signoff/tapro_osc.toml --only drc,lvs` on a copy of commit 3a35a2a with the patch applied). On the schematic at tt the fault gave an off current of 204.9 uA and left ph4 73 mV above vss after en fell, 6.1% of AVDD, while the start-up stayed at 45.8 ns (`signoff sim signoff/tapro.toml powerdown --corner tt` on a patched copy of commit ef9730f). The bench now simulates the drawn core's extraction, which the fault's copy rebuilds with `make extracted` from the patched layout script. There the fault gave 204.9 uA, ph4 64.7 mV above vss (5.4% of AVDD) and a start-up of 69.95 ns (the same command on a patched copy of commit b526a1f with the folded extraction). An operating point of the faulted deck with en low puts tune at about 0.18 V and vp at about 0.94 V, so the starves are no longer fully off. The fault is judged on the row powerdown_current_typical, which holds the same bound at tt alone, so that it reruns the bench at one corner.

## Effect on the running ring

The power-down devices add their drain junctions to the phases, vp and tune, about 1 fF a phase. The vco bench at tt (`signoff sim signoff/tapro.toml vco --corner tt` on commit 5a4934e, schematic) shows the ring about 0.3% slower than in the whole sign-off run on commit 8c3d28b, whose ring had no power-down devices.

| Figure at tt | Commit 8c3d28b | Commit 5a4934e |
|---|---|---|
| f at 0.6 V, band 0 (MHz) | 410 | 408.7 |
| f at 0.6 V, band 3 (MHz) | 604 | 602.9 |
| f at 0.6 V, band 7 (MHz) | 830 | 829.2 |
| f at 0 V, band 3 (MHz) | 458 | 456.6 |
| Kvco/f, band 3 (1/V) | 0.61 | 0.606 |
| vctrl_400_v | 0.5622 | 0.5664 |
| vctrl_500_v | 0.6752 | 0.68 |
| vctrl_600_v | 0.5878 | 0.5921 |
| pulse_ratio | 0.8783 | 0.8826 |
| drift_vctrl_min_v | 0.492 | 0.4961 |
| drift_vctrl_max_v | 0.7248 | 0.7282 |
| fmax_mhz | 1024 | 1021.7 |
| ring_ma_600 | 0.5275 | 0.5288 |
| df_davdd_mhz_per_v | 124.1 | 117.1 |

Every row the vco bench holds is still met at tt. The supply coefficient moved the most, by 7 MHz/V. The vco bench has not been run at ss and ff with the power-down devices.
