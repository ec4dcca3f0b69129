# Drawn oscillator core

The ring, the band legs and the bias are the one drawn block of Tapro. Each cell is drawn by its own short Magic Tcl script under `layout/`, which places the kit's device generators (`sg13g2::sg13_lv_nmos_draw` and `sg13g2::sg13_lv_pmos_draw`) and paints every wire and via by hand-written coordinates. There is no router and no schematic writer, so the script is the whole source of the layout. The band legs and the bias carry rppd resistors, and their scripts are followed by a KLayout step that adds the EXTBlock layer that Magic leaves out of an rppd (`doc/failures/layout-resistor-extblock.md`).

![The drawn cells side by side](layout.png)

## How the ring is drawn

Each of the five stages is one column of four device rows. From the bottom these are the NMOS starve device, the NMOS switch, the PMOS switch and the PMOS starve device, and every stage is drawn by the same loop body, so the stages are identical. The stage devices have 4 um fingers, as in the schematic. The 24 fingers of the PMOS starve device set the column pitch of 16.6 um.

Inside a device, metal2 bars pick up every other source or drain stripe through via1, so sources and drains never share a metal1 run. The nets between two rows (`ns`, `ps` and the stage output) are metal2 plates or straps between the bars of the two devices. The gates of a row take their pads on one side only, where a metal1 bar joins them. The `tune` bar under the NMOS starve devices and the `vp` bar over the PMOS starve devices run across all five stages. The supplies are metal2 plates over the starve devices, tied by via1 to a row of substrate contacts on `vss` at the bottom edge and a row of well contacts on `avdd` at the top edge. One n-well covers every PMOS device.

The phases run between the NMOS and PMOS switches on five metal3 tracks. All five tracks have one length and run the full width of the cell, so every phase sees the same wire. Each stage's output strap reaches down to its own track by via2, and its input strap reaches the previous stage's track. The tracks are stacked in the order ph0, ph2, ph4, ph1, ph3 from the bottom. Each phase then lies beside the phases two stages away, which switch the same way as it does, and no inverter's input runs beside its own output, where the coupling would count twice. A metal3 shield on `avdd` above and below the five tracks gives the outer tracks the same neighbours as the inner ones.

The PMOS reference diode and the NMOS that copies `tune` into it sit at the right end, in the rows of the starve devices, so they share the `tune` and `vp` bars. Beyond them are the power-down devices. The PMOS ones sit under the well contacts and the NMOS ones over the substrate contacts, and each phase's hold device reaches its track with one via stack.

The sizes are in one table at the top of `layout/tapro_ring.tcl` and match `spice/tapro_ring.spice`. A change of width, length or finger count is a one-line edit there. The row heights, the column pitch and the reach of the stage straps follow from the table, while the track spacing and the gap that holds the tracks are set in the floor plan lines below it.

## How the band legs are drawn

The mirror sits in one row at the top with every finger in the same orientation. The diode `pd` comes first and the legs of 1, 2, 4 and 5 units follow it side by side, all with 4 um fingers at L = 0.5 um. Each leg's switch is placed directly under it, and a Metal3 plate between the two rows joins the leg's sources to its switch's drains. The switches' sources drop to the well tap, which runs across the cell on Metal1 as avdd and ties the N-well. The mirror's drains rise to a Metal3 track above the row, which is `pt` over the diode and `tune` over the legs.

Below the switches lie the tracks of the switch gates, the well tap, the four inverters and `po`, and then the NMOS row with the V-to-I device `nv`, its switch `nse`, the offset device `nb`, the tuning diode `nt` and `nto`. Each inverter's PMOS and NMOS share one column, so a single Metal2 strip carries the output from the NMOS drain up to its switch's gate track. The substrate tap at the bottom is vss. `pt` and `tune` come down the two sides on Metal4 to the tracks over the NMOS row.

The 160 um V-to-I resistor is drawn as eight segments of 20 um at w = 0.5 um, joined at alternate ends on Metal1, to the right of the NMOS row. The match merges them into one rppd of 160 um.

## How the bias is drawn

The PMOS devices form the upper row and the NMOS devices the lower row, with the mirrors of each kind side by side (`p3` and `p4`, then `c3`, `c4` and `oc`, and `n1`, `n2` and `nd`). Every PMOS drain and gate drops to a channel of eight Metal3 tracks under its row, one track a net, and every NMOS drain and gate drops to a second channel under the NMOS row, which also holds `rs` and `ca`. Metal4 risers at the left join the two tracks of each net. The PMOS sources rise to the well tap at the top (avdd), and the NMOS sources rise to a substrate tap between the two rows (vss), which a Metal1 strap at the left joins to the substrate tap at the bottom.

The two resistors stand to the right as series segments at w = 1 um, `r` as two of 15 um and `rc` as ten of 17.3 um. Both ends of each chain lie at the bottom, one on its track and one on the substrate tap.

## Building

`make layout` runs each script under `layout/` in Magic as

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tapro_ring.tcl
```

and writes `build/layout/tapro_ring.mag` and `build/layout/tapro_ring.gds`. For `tapro_bands` and `tapro_bias` it then runs `$PYTHON_EXE layout/resistor_block.py build/layout/CELL.gds`, which puts EXTBlock over each rppd body. Without it the match finds no resistor. CI runs it before the sign-off runs. Nothing under `build/` is committed. The script deletes its old output first, because Magic would otherwise load the old cell and draw over it. `make layout_plot` redraws `doc/layout.png` from whatever GDS files exist, with the kit's layer colours.

## Cell sizes and checks

`signoff/tapro_osc.toml` (kind analog) lists the three cells with their schematics and layouts, extracts capacitance only, and holds the extracted block to the row extracted_reach_600 through `benches/osc.sp`. That deck runs the bias, band legs and ring as listed cells, loaded by the schematic buffer with `tapro_div2` on `clkdiv` and eight `sg13g2_dfrbp_1` clock pins and 20 fF on `clkout`, with `vctrl` from a source through 1 kohm. It walks from band 3 toward 600 MHz at vctrl = 0.6 V until a band lies farther from it than the last, and then runs the nearest band at two more levels. `benches/osc_post.py` measures every table again and prints `vctrl_600_v`. The fault `ring_input_track` puts each stage's input via on its own output track, and LVS must catch it.

The figures below come from `signoff run signoff/tapro_osc.toml` in CI on commit 0149a13 (a clean clone run by `.ci/run` with an empty HOME), which ended SIGNOFF PASS. The simulated netlist is Magic's extraction with one device a finger, and the buffer drives the clock pins of eight flops as `benches/flop_clock_pin.spice` draws them.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| tapro_ring | 2884 um2 | 284.4 fF | no violation | 30 devices, 9 ports match |
| tapro_bands | 1307 um2 | 109.6 fF | no violation | match |
| tapro_bias | 1502 um2 | 171.2 fF | no violation | match |

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| extracted_reach_600 | 0.3 to 0.9 V | 0.6669 | 0.6088 | 0.6293 |

These lie 0.6 to 1.1% below the figures of CI on commit 56b8c3b, whose osc bench put 4 fF on ph4. The ring's own tracks come with the extraction, so 2 fF now stand for the run from the ring's edge to the buffer alone.

The fault ring_input_track was caught. Each phase of the ring carries 26.2 to 27.0 fF of wiring, `tune` 26.6 fF and `vp` 58.2 fF. With only the ring extracted, band 3 at 0.6 V ran at 0.93, 0.90 and 0.96 of its schematic at tt, ss and ff (osc bench on commit be1ad22, with the band legs and bias as schematics).

## DC figures of the band legs and bias

The deck `benches/bias_bands_dc.sp`, which no configuration runs, holds the bias with three band cells at codes 0, 3 and 7 and vctrl at
0.6 V, and copies each output into 0.6 V through a device sized like the one that it mirrors.

| Figure at tt | Schematic | Extracted layout | Change |
|---|---|---|---|
| vbn | 0.3688 V | 0.3674 V | -1.4 mV |
| vbp | 0.6764 V | 0.6776 V | +1.1 mV |
| Output current (copy of `od`) | 13.82 uA | 13.61 uA | -1.6% |
| Core current (copy of `p3`) | 10.99 uA | 10.86 uA | -1.1% |
| Tuning current, code 0 | 67.48 uA | 66.64 uA | -1.2% |
| Tuning current, code 3 | 103.47 uA | 102.16 uA | -1.3% |
| Tuning current, code 7 | 150.35 uA | 148.42 uA | -1.3% |

They come from `signoff sim CONFIG dc --corner tt` on commit e06289b, once on the extracted netlists and
once with `--schematic`, with the deck as bench `dc` of the same configuration.

The extracted currents are lower mostly because every rppd segment adds the resistance of its two
heads in the kit's model, which the schematic's single resistors leave out. The schematic can carry the
same segments, which the match merges just as it does here.

## The extraction in the other benches

Every bench of `signoff/tapro.toml` that holds the three cells simulates Magic's extraction of them, built by `make extracted`. That target folds the identical fingers of each device into one kit device with `m` set to their count and the mean junction area and perimeter, which is the same circuit at about a quarter of the cost. Band 3 at 0.6 V ran at 578.8008 MHz at tt in both forms. `doc/failures/extraction-in-benches.md` gives the runs. The estimated wire loads of the ring's phases left `spice/tapro_pll.spice` with this, and what stays there is the wiring between the drawn cells and on to the buffer.

## What was not checked

- Wire resistance is not extracted (parasitics "c"), antennas and metal density are not checked, and the cells have no LEF.
- The row extracted_reach_600 was not run with mismatch.
