# Drawn oscillator core

The ring, the band legs and the bias are the one drawn block of Tapro. Each cell is drawn by its own short Magic Tcl script under `layout/`, which places the kit's device generators (`sg13g2::sg13_lv_nmos_draw` and `sg13g2::sg13_lv_pmos_draw`) and paints every wire and via by hand-written coordinates. There is no router and no schematic writer, so the script is the whole source of the layout. The band legs and the bias carry rppd resistors, and their scripts are followed by a KLayout step that adds the EXTBlock layer that Magic leaves out of an rppd (`doc/failures/layout-resistor-extblock.md`). Every script sources `layout/blocks.tcl`, which draws the large devices of the low-noise core, the MOS capacitors, mirror rows and high-ohmic resistor chains.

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

## How the large devices are drawn

The procedures in `layout/blocks.tcl` take their coordinates in um, whatever units the calling script has set. Each draws the kit's generator once for each size into a cell of its own (`blocks_nmos_w10_l4_f12_s1_v0` and the like) and places it. A cell that uses them must therefore end flattened, as the band legs and the bias do, and its pins must be labelled after the flattening, where its own metal lies under them. The ring's script saves its cell unflattened, so it needs the band legs' closing lines before it uses them.

| Procedure | Draws | Returns |
|---|---|---|
| `blocks::capacitor kind w l fingers rows x y` | a MOS capacitor from its lower left corner | its box, the rail's x, the gate riser's x, the taps and the gate bars |
| `blocks::capacitor_for kind pF height w l x y` | the same, with as many rows as fit the height and the fingers for the capacitance | the same, with the fingers and rows |
| `blocks::mirror kind w l devices gate x y rail track ?tap? ?gap?` | a mirror row centred on y | each device's stripes, the gate bar's y, each net's track and the row's right edge |
| `blocks::resistor kind w total segments x y ?space?` | an rhigh or rppd chain from its lower left corner | the two ends on Metal1 |
| `blocks::tap kind y x1 x2` | a substrate tap (nmos) or well tap (pmos) on Metal1 | |

### MOS capacitors

A capacitor is rows of one device, with gate, and source, drain and bulk on a rail. The rows alternate the side of their gate contacts, so two rows share one Metal1 gate bar and two rows share one tap. Every source and drain stripe runs straight down or up on Metal1 into its tap, which needs no via, and the stripes carry no Metal2, so Metal2 and above are free for wires over the block. An NMOS capacitor sits on the substrate tap (vss), and a PMOS capacitor in a well of its own on its well tap (avdd). A Metal1 rail at the left joins the taps, and a Metal2 riser at the right joins the gate bars by via1. The schematic carries the capacitor as one device whose w is the finger width times fingers times rows, with ng the fingers times rows. The match merges the fingers.

`blocks::capacitor_for` sizes the fingers from a gate density of 11.8 fF/um2 (NMOS) and 11.5 fF/um2 (PMOS) at 0.6 V across the oxide. These come from two extracted test blocks, driven at 1 MHz at tt, and they fall steeply below the threshold, as the table shows. A capacitor on a bias line must be sized at that line's own voltage.

| Gate voltage across the oxide | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|---|
| NMOS, 18 fingers of 5 by 4 um | 9.2 | 10.7 | 11.4 | 11.8 | 12.3 | 12.6 |
| PMOS, 20 fingers of 4 by 2 um | 4.5 | 8.9 | 10.8 | 11.5 | 12.0 | 12.2 |

The figures are fF per um2 of drawn gate, wiring included. Magic gives the diffusion of the whole rail, tap included, to one finger's source, so one finger of an extracted capacitor has a source area of tens of um2 and the others none. Its junction is shorted, so this does not matter, and `make extracted` folds the fingers into one device with their mean.

### Mirror rows

A mirror row is drawn as the band legs' mirror is. The devices share one finger width and length and stand side by side from the left, 1.2 um apart, with their gate contacts on top and one Metal1 bar over all of them. The sources drop on Metal2 to a Metal1 rail under the row, which lies on a tap unless tap is 0. The drains rise on Metal2 to a Metal3 track for each net, 0.6 um apart and in the order in which the nets first appear. A device whose drain is the gate net is a diode, and Metal1 joins its first stripe to the bar. A PMOS row gets its own well around the devices and the rail.

### High-ohmic resistors

A resistor chain is segments of the kit's rhigh or rppd, 0.3 um apart, joined at alternate ends on Metal1, which also pads the two free ends to the minimum Metal1 area. The total length is split evenly, and a segment off the 10 nm grid stops the script. Magic writes rhigh and rppd into the GDS alike, without EXTBlock, and rhigh also without the nSD that the kit draws over it. `layout/resistor_block.py` therefore reads the cell's flat `.mag` beside the GDS, where Magic keeps the two body layers apart, puts EXTBlock over the pSD of every resistor, heads included, and puts nSD over the same area of every rhigh. It stops on a body that the `.mag` does not hold, on an rhigh whose pSD also covers diffusion, and on a `.mag` with subcells. Without the nSD the match reads an rhigh as an rppd. A new cell with resistors must be added to `RESISTIVE` in the Makefile.

Each segment adds the resistance of its two heads in the kit's model, about 160 ohm for an rhigh of w = 0.5 um, so a schematic of one long resistor lies slightly under the drawn chain. `make extracted` keeps segments in series apart for that reason, and folds only segments in parallel into one device with m.

### Test blocks

Test cells drawn with these procedures, and not kept in the repository, passed DRC and LVS through the same checks as `signoff/tapro_osc.toml`. LVS failed, as it should, on an rhigh without its nSD and on a schematic resistor of half the drawn length. The values below come from Magic's extraction of those cells on commit 6aa7d68, simulated with ngspice at tt, the capacitors by their current at 1 MHz with 0.6 V across the oxide and the resistors at 0.1 V. The area of a capacitor is its whole block, and that of a resistor is its pSD.

| Block | Value | Area | Area per unit |
|---|---|---|---|
| NMOS capacitor, 4 rows of 12 fingers of 10 by 4 um | 22.6 pF | 2463 um2 | 109 um2/pF |
| PMOS capacitor, 4 rows of 12 fingers of 10 by 4 um | 22.1 pF | 2520 um2 | 114 um2/pF |
| NMOS capacitor for 5 pF in 25 um, 3 rows of 8 fingers of 5 by 4 um | 5.66 pF | 690 um2 | 122 um2/pF |
| rhigh, 20 segments of 17 um at w = 0.5 um | 1.107 Mohm | 293 um2 | 264 um2/Mohm |
| rppd, 20 segments of 27 um at w = 0.5 um | 0.277 Mohm | 453 um2 | 1636 um2/Mohm |

A PMOS mirror (5 by 2 um fingers, a diode of 2 and legs of 4 and 8) and an NMOS mirror (4 by 3 um fingers, a diode of 2 and legs of 6 and 12) passed as well.

## Building

`make layout` runs each script under `layout/` in Magic as

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tapro_ring.tcl
```

and writes `build/layout/tapro_ring.mag` and `build/layout/tapro_ring.gds`. For `tapro_bands` and `tapro_bias` it then runs `$PYTHON_EXE layout/resistor_block.py build/layout/CELL.gds`, which puts EXTBlock over each resistor and nSD over each rhigh, as described above. Without it the match finds no resistor. CI runs it before the sign-off runs. Nothing under `build/` is committed. The script deletes its old output first, because Magic would otherwise load the old cell and draw over it. `make layout_plot` redraws `doc/layout.png` from whatever GDS files exist, with the kit's layer colours.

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
- The large devices were drawn only in test cells, and their values were measured at tt alone.
