# Drawn oscillator core

The ring, the band legs and the bias are the one drawn block of Tapro. Each cell is drawn by its own short Magic Tcl script under `layout/`, which places the kit's device generators (`sg13g2::sg13_lv_nmos_draw` and `sg13g2::sg13_lv_pmos_draw`) and paints every wire and via by hand-written coordinates. There is no router and no schematic writer, so the script is the whole source of the layout. This note covers the ring, `tapro_ring`. The band legs and the bias get scripts of the same form.

![The drawn cells side by side](layout.png)

## How the ring is drawn

Each of the five stages is one column of four device rows. From the bottom these are the NMOS starve device, the NMOS switch, the PMOS switch and the PMOS starve device, and every stage is drawn by the same loop body, so the stages are identical. The stage devices have 4 um fingers, as in the schematic. The 24 fingers of the PMOS starve device set the column pitch of 16.6 um.

Inside a device, metal2 bars pick up every other source or drain stripe through via1, so sources and drains never share a metal1 run. The nets between two rows (`ns`, `ps` and the stage output) are metal2 plates or straps between the bars of the two devices. The gates of a row take their pads on one side only, where a metal1 bar joins them. The `tune` bar under the NMOS starve devices and the `vp` bar over the PMOS starve devices run across all five stages. The supplies are metal2 plates over the starve devices, tied by via1 to a row of substrate contacts on `vss` at the bottom edge and a row of well contacts on `avdd` at the top edge. One n-well covers every PMOS device.

The phases run between the NMOS and PMOS switches on five metal3 tracks. All five tracks have one length and run the full width of the cell, so every phase sees the same wire. Each stage's output strap reaches down to its own track by via2, and its input strap reaches the previous stage's track. The tracks are stacked in the order ph0, ph2, ph4, ph1, ph3 from the bottom. Each phase then lies beside the phases two stages away, which switch the same way as it does, and no inverter's input runs beside its own output, where the coupling would count twice. A metal3 shield on `avdd` above and below the five tracks gives the outer tracks the same neighbours as the inner ones.

The PMOS reference diode and the NMOS that copies `tune` into it sit at the right end, in the rows of the starve devices, so they share the `tune` and `vp` bars. Beyond them are the power-down devices. The PMOS ones sit under the well contacts and the NMOS ones over the substrate contacts, and each phase's hold device reaches its track with one via stack.

The sizes are in one table at the top of `layout/tapro_ring.tcl` and match `spice/tapro_ring.spice`. A change of width, length or finger count is a one-line edit there. The row heights, the column pitch and the reach of the stage straps follow from the table, while the track spacing and the gap that holds the tracks are set in the floor plan lines below it.

## Building

`make layout` runs each script under `layout/` in Magic as

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tapro_ring.tcl
```

and writes `build/layout/tapro_ring.mag` and `build/layout/tapro_ring.gds`. CI runs it before the sign-off runs. Nothing under `build/` is committed. The script deletes its old output first, because Magic would otherwise load the old cell and draw over it. `make layout_plot` redraws `doc/layout.png` from whatever GDS files exist, with the kit's layer colours.

## Cell sizes

| Cell | Width | Height | Area | Devices |
|---|---|---|---|---|
| tapro_ring | 99.7 um | 28.9 um | 2884 um² | 30 |
| tapro_bands | not drawn yet | | | |
| tapro_bias | not drawn yet | | | |

The area comes from `signoff run signoff/tapro_osc.toml` on commit be1ad22 (figure tapro_ring.area_um2), and the width and height from the bounding box of the same GDS.

## Checks

`signoff/tapro_osc.toml` (kind analog) lists the three cells with their schematics and layouts, extracts capacitance only, and holds the extracted block to the row extracted_reach_600 through `benches/osc.sp`. That deck runs the bias, band legs and ring as listed cells, loaded by the schematic buffer with `tapro_div2` on `clkdiv` and eight `sg13g2_dfrbp_1` clock pins and 20 fF on `clkout`. `vctrl` comes from a source through 1 kohm. The deck walks from band 3 toward 600 MHz at vctrl = 0.6 V until a band lies farther from it than the last, and then runs the nearest band at the two levels on the side of 0.6 V where 600 MHz lies. `benches/osc_post.py` measures every table again, checks that the walk holds the band on the far side of 600 MHz from the chosen one, and prints `vctrl_600_v`.

| Check | tapro_ring | tapro_bands, tapro_bias |
|---|---|---|
| drc | no violation | no layout yet, listed |
| lvs | 30 devices and 9 ports match | no layout yet, listed |
| pex | 284.4 fF of wiring | no layout yet, listed |
| fault ring_input_track | caught by lvs | |
| extracted_reach_600 | see below | no value until both are drawn, listed |

These come from `signoff run signoff/tapro_osc.toml` on commit be1ad22, which ended SIGNOFF OPEN with every failure listed in `signoff/pending`. The run took 29 s, because the osc bench stops at once without the two missing layouts.

The phases carry 26.2 to 27.0 fF of wiring each in the extracted netlist, `tune` 26.6 fF and `vp` 58.2 fF. The table below compares the extracted ring with its schematic. Both columns come from the osc bench on commit be1ad22, in a copy of `signoff/tapro_osc.toml` that gives the band legs and the bias `layout = ""`, so they are simulated as schematics. The extracted column has the ring's layout and comes from `signoff run --only spec` on that copy, and the schematic column from `signoff sim` with `--schematic` at each corner. The figures are for the ring extracted and the rest as schematics, not for the drawn block as a whole.

| Corner | Band 3 at 0.6 V, schematic | Band 3 at 0.6 V, ring extracted | Ratio | vctrl for 600 MHz, ring extracted | Band |
|---|---|---|---|---|---|
| tt | 623.8 MHz | 581.2 MHz | 0.93 | 0.655 V | 3 |
| ss | 562.4 MHz | 508.9 MHz | 0.90 | 0.599 V | 5 |
| ff | 694.7 MHz | 666.5 MHz | 0.96 | 0.614 V | 2 |

The schematic column has no estimated phase loads, since the osc deck puts only 4 fF on `ph4` for its wire to the buffer. With the ring extracted and the others as schematics, the three corners took 4.3 CPU minutes in that `signoff run --only spec`, so a corner stays under 2 CPU minutes.

## The ring's layout in the vco bench

To see how the drawn ring moves the rows of `signoff/tapro.toml`, the vco bench was run with the ring's layout at every corner. The command was `signoff sim signoff/tapro.toml vco` in a copy of the tree on commit 8222a29, whose `signoff/tapro.toml` had one more `[[cell]]` giving `tapro_ring` its layout. The band legs, bias and the rest stayed schematics. The vco deck still puts its 4 fF estimate on every phase, on top of the extracted wiring, so these figures are a little slow. The CI figures on the schematic are from the README.

| Row | Limit | tt, ring extracted | tt, CI | ss, ring extracted | ss, CI | ff, ring extracted | ff, CI |
|---|---|---|---|---|---|---|---|
| reach_400 | 0.3 to 0.9 V | 0.6712 | 0.5622 | 0.6211 | 0.7105 | 0.4961 | 0.4386 |
| reach_500 | 0.3 to 0.9 V | 0.5817 | 0.6752 | 0.6264 | 0.634 | 0.5862 | 0.5259 |
| reach_600 | 0.3 to 0.9 V | 0.5504 | 0.5878 | 0.6627 | 0.618 | 0.6623 | 0.5979 |
| no_glitch | at least 0.8 | 0.8747 | 0.8783 | 0.9056 | 0.9108 | 0.8673 | 0.8785 |
| band_drift_low | at least 0.3 V | 0.5481 | 0.492 | 0.3292 | 0.3469 | 0.3939 | 0.4289 |
| band_drift_high | at most 0.9 V | 0.7204 | 0.7248 | 0.8904 | 1.1045 | 0.7955 | 0.7406 |

Each corner took 22 to 26.5 CPU minutes. Every row was met. The ss run met band_drift_high, which the schematic misses, and band_drift_low came within 29 mV of its limit there. The highest frequency at ff, band 7 with vctrl at AVDD, fell from 1221 MHz on the schematic to 1157.8 MHz. The model and loop benches were not run on the drawn ring.

## What was not checked

- The band legs and the bias have no layout in this tree, so their drc, lvs and pex items and the row extracted_reach_600 fail and stand in `signoff/pending`.
- Wire resistance is not extracted (parasitics "c"), antennas and metal density are not checked, and the cell has no LEF.
- The row was not run with mismatch.
- `signoff/tapro.toml` still simulates the ring's schematic with its estimated wire loads in the vco, model and loop benches. Only the vco bench has been run on the extracted ring.
