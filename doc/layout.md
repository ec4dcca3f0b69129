# Drawn oscillator core

The ring, the band legs and the bias are the one drawn block of Tapro. Each cell is drawn by its own short Magic Tcl script under `layout/`, which places the kit's device generators (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`, the rppd and rhigh generators and `sg13g2::cap_cmim_draw`) and paints every wire and via by hand-written coordinates. There is no router and no schematic writer, so the script is the whole source of the layout. Every script sources `layout/blocks.tcl`, which places the generators' devices, taps, resistor chains, MOS capacitors and the MIM array, and every cell ends flattened with its ports labelled on its own metal. The band legs and the bias carry rppd and rhigh resistors, and their scripts are followed by a KLayout step that adds the EXTBlock and nSD layers that Magic leaves out, as the failure note "Layout: rppd resistors missing from the extracted bias and band legs" explains.

![The drawn cells side by side, the ring, the band legs and the bias from the left](layout.png)

The picture shows the three cells at one scale. The MIM array of the band legs' filter covers nearly all of that cell's rows, so only the riser columns at its left edge stand out.

## How the ring is drawn

Each of the five stages is one column of four device rows, and one loop body draws every stage, so the stages are identical. All stage devices have 4 um fingers, as in the schematic. The PMOS starve device is the widest, 32 fingers at L = 0.5 um, and sets the column pitch of 29.4 um. The rows lie as follows, from the bottom of the cell.

| Row | Contents | Centre |
|---|---|---|
| Substrate ties | vss on Metal1 across the cell | 17.05 um |
| NMOS starve | 16 fingers at L = 1 um, gate pads below | 20.0 um |
| NMOS switch | 10 fingers at L = 0.13 um, gate pads above | 25.2 um |
| Phase channel | five Metal3 tracks at 1.2 um and two shields | 26.8 to 34.0 um |
| PMOS switch | 20 fingers at L = 0.13 um, gate pads below | 36.8 um |
| PMOS starve | 32 fingers at L = 0.5 um, gate pads above | 42.0 um |
| Well ties | avdd on Metal1 across the cell | 44.95 um |

Inside a device, Metal2 bars pick up every other source or drain stripe through via1, so sources and drains never share a Metal1 run. The nets between two rows (`ns`, `ps` and the stage output) are Metal2 plates or straps between the bars of the two devices. The starve devices take their gate pads on the outer side, where the `tune` bar under the NMOS starve devices and the `vp` bar over the PMOS starve devices run across all five stages. The switches take theirs on the inner side, where a Metal1 bar joins them to the stage's input strap. The supplies are Metal2 plates over the starve devices, tied by via1 every 2 um to the substrate ties on `vss` and the well ties on `avdd`. One n-well covers every PMOS device.

The phases run between the NMOS and PMOS switches on the five Metal3 tracks of the 7.6 um channel. All five tracks have one length and run from the first stage to the right edge, so every phase sees the same wire. Each stage's output strap reaches its own track by via2, and its input strap reaches the previous stage's track. The tracks are stacked in the order ph0, ph2, ph4, ph1, ph3 from the bottom. Each phase then lies beside the phases two stages away, which switch the same way as it does, and no inverter's input runs beside its own output, where the coupling would count twice. A Metal3 shield on `avdd` above and below the five tracks gives the outer tracks the same neighbours as the inner ones.

The gate line capacitors sit at the left end, where `tune` and `vp` begin. The tune capacitor is an NMOS of 12 fingers of 4 by 4 um in two rows of six, standing on the substrate tie row. The vp capacitor is a PMOS of 6 fingers of 4 by 4 um in two rows of three, hanging from the well tie row. A Metal2 riser at each capacitor's right edge feeds its bar, so each gate line is decoupled to the rail of its sources right where it enters the stages.

The PMOS reference diode and the NMOS that copies `tune` into it sit to the right of the fifth stage, in the rows of the starve devices, so they share the `tune` and `vp` bars. Beyond them stands the gate line discharge pair, the PMOS that empties `vp` to `avdd` in the PMOS starve row over the NMOS that empties `tune` to `vss`. The small power-down devices come last. The `vp` pull-up, the en inverter's PMOS and the holds of ph0 and ph2 sit under the well ties, and the en inverter's NMOS and the holds of ph1, ph3 and ph4 over the substrate ties. Each hold's drain reaches its phase track with one via stack.

The sizes are in one table at the top of `layout/tapro_ring.tcl` and match `spice/tapro_ring.spice`. A change of width, length or finger count is a one-line edit there. The row heights, the column pitch and the reach of the stage straps follow from the table, while the track spacing and the gap that holds the tracks are set in the floor plan lines below it. The ports `avdd`, `vss`, `en` and `tune` are labelled on Metal1, and ph0 to ph4 on Metal3 at the left ends of their tracks.

## How the band legs are drawn

The band legs are fourteen rows of devices stacked from the top, each on a tap along its upper edge that is also its devices' body. Under each row lies a channel of Metal3 tracks, 0.6 um apart, one for each of the row's nets other than its supply, in the order the devices meet them. Every device has its gate contacts at the bottom. Its source and drain stripes and its gate bar drop on Metal2 to their tracks, and a stripe on the row's supply rises to the tap instead. A device named in two rows has half its fingers in each. The rows are set in one table in `layout/tapro_bands.tcl`, beside the devices' sizes as in `spice/tapro_bands.spice`.

| Row | Tap | Devices | Tracks |
|---|---|---|---|
| 1 | avdd | the base static leg `s5` | 3 |
| 2 | avdd | the static legs `s2` and `s0` | 5 |
| 3 | avdd | the static leg `s1`, the reference diode `ds` and the V-to-I diode `dv` | 7 |
| 4 | avdd | the V-to-I legs `v5`, `v0`, `v1` and `v2` | 6 |
| 5 | avdd | the enable switches `ss5`, `ss2`, `ss1`, `ss0`, `sds` and `sdv` | 7 |
| 6 | avdd | the code switches `sv5`, `sv0`, `sv1` and `sv2`, and the boost switch `sdb` | 10 |
| 7 and 8 | avdd | the boost diode `db`, 48 fingers in each | 2 each |
| 9 | avdd | the steering PMOS `q0` to `q2`, `park`, `pod`, `pov`, and the PMOS of the inverters and the release | 22 |
| 10 | pd | the filter bypass `byq` | 3 |
| 11 | vss | the steering NMOS `t0` to `t2` and `u0` to `u2`, `byp`, `join`, `nto`, the timer's reset `tr`, and the NMOS of the inverters, the release and the boost gate | 24 |
| 12 | vss | half of the boost NMOS `nbb`, the V-to-I device `nv`, its switch `nse` and the offset device `nb` | 9 |
| 13 | vss | the other half of `nbb` and the tuning diode `nt` | 3 |
| 14 | vss | the resistors `rf`, `rt` and `rv` and the timer capacitor `ct` | 5 |

The first nine rows share one n-well with their taps. `byq` sits alone in a well of its own tied to `pd`, set far enough below it for the 1.8 um that wells on two nets need (NW.b1). The NMOS rows follow.

Metal4 risers to the left of the rows join each net's tracks in the rows it reaches. Nets share a riser column where their spans leave 1 um between them, and the risers take 22 columns, 0.6 um apart, along the cell's left edge. Two Metal2 straps to the right of the rows, `vss` and then `avdd`, tie every row's tap on Metal1.

The last row holds the passives. `rf` and `rt` are rhigh chains of 20 segments of 12.5 um at w = 0.5 um, 250 um each. `rv` is one rppd segment of 14 um at w = 4 um, and `ct` is a single NMOS of 6 by 8 um. The resistor bodies hang 1.5 um under the row's tap, which keeps their pSD clear of its diffusion. An end on a signal net drops to the row's tracks, and the `vss` end of `rv` runs up to the tap on Metal1.

The filter capacitor `cf` between `ps` and `avdd` is a 2 by 2 array of 55 um cap_cmim, four devices of 3025 um2 in parallel, because a single plate of 110 um fails the kit's MIM.g rule. It lies over the rows from about 26 um right of the cell's left edge to its right edge, and leaves only about 3 um free at the top and the bottom. The bottom plates share one Metal5 sheet on `avdd`, which a stack of vias from the `avdd` strap reaches at every well tap. The top plates share one TopMetal1 sheet. `ps` climbs its Metal4 riser to a Metal5 island above the array and reaches the top plate on TopMetal1.

The ports `avdd` and `vss` are labelled on their Metal2 straps. `en`, `vctrl`, `vbn`, `b0`, `b1`, `b2` and `tune` are labelled on Metal3 at the rightmost drop onto the first track that carries them.

## How the bias is drawn

The bias has two device rows, the PMOS row above the NMOS row, and its five resistor chains stand to their right, the longest over nearly the full height of the cell. Every device has its gate contacts below. Its sources sit on the even stripes and its drains on the odd ones, as the schematic's junction areas assume, and its gate bar runs to a drop 0.6 um to the right of its last stripe. The devices and resistors are listed in three tables at the top of `layout/tapro_bias.tcl`, and the channels and row heights follow from them.

| From the top | Contents |
|---|---|
| Well tap | `avdd` on Metal1 |
| PMOS row | `p3`, `p4`, `ob`, `ck`, `c3`, `c4`, `oc`, `tail`, `m`, `dump`, `ps`, `cpo`, `po` and `pi` |
| Upper channel | 10 Metal3 tracks for the PMOS row's nets |
| Middle tap | `vss` on Metal1 |
| NMOS row | `n1`, `n2`, `nd`, `ns`, `nk`, `c1`, `c2`, `od`, `rs`, `cno`, `no` and `ni` |
| Lower channel | 13 Metal3 tracks for the NMOS row's nets and the resistors' ends |
| Bottom tap | `vss` on Metal1, under the resistor chains |

The nine nets that both channels carry are joined by Metal4 risers at the left, 0.8 um apart. The PMOS sources rise to the well tap. A PMOS drain on `vss`, which is `dump`'s, crosses the upper channel down to the middle tap, and the NMOS sources rise to the middle tap as well. A Metal1 strap at the left edge joins the middle tap to the bottom tap. The n-well covers the PMOS row and the well tap.

The resistor chains stand side by side, 1 um apart, with their lower ends just under the lowest track of the lower channel.

| Resistor | Kind | w | Segments | Total length |
|---|---|---|---|---|
| `r` | rppd | 1 um | 2 of 15 um | 30 um |
| `rc` | rppd | 1 um | 5 of 17.3 um | 86.5 um |
| `rp` | rppd | 0.5 um | 28 of 23.25 um | 651 um |
| `rb` | rhigh | 0.5 um | 2 of 9 um | 18 um |
| `rt` | rhigh | 0.5 um | 13 of 23 um | 299 um |

An end on a signal net drops on Metal2 to its track in the lower channel. A supply end runs on Metal1 to its tap, along the chain's right side where it would otherwise cross the chain. We split `rp` into 28 segments because that is the fewest that put 651 um on the 10 nm grid and stay below the well tap. `rb` takes two segments because both ends of a single segment lie at one x, where their drops to two tracks would short it, and the script stops on such a resistor.

The ports `avdd` and `vss` are labelled on Metal1 on the well tap and the middle tap at the left end of the rows, and `en`, `vbn` and `vbp` on Metal3 beside their risers.

## How the large devices are drawn

The procedures in `layout/blocks.tcl` take their coordinates in um, whatever units the calling script has set. Each draws the kit's generator once for each size into a cell of its own (`blocks_nmos_w10_l4_f12_s1_v0` and the like) and places it. A cell that uses them must therefore end flattened, as all three cells do, and its pins must be labelled after the flattening, where its own metal lies under them. The ring draws its tune and vp capacitors with `blocks::capacitor`, the band legs and the bias draw their resistor chains with `blocks::resistor`, and the band legs' filter is one `blocks::mim`. No cell uses `blocks::capacitor_for` or `blocks::mirror` at present.

| Procedure | Draws | Returns |
|---|---|---|
| `blocks::device kind w l fingers side vias x y` | one MOS centred on its diffusion, gate contacts on top or at the bottom | its stripes, its gates, its edges and the gate contacts' y |
| `blocks::capacitor kind w l fingers rows x y` | a MOS capacitor from its lower left corner | its box, the rail's x, the gate riser's x, the taps and the gate bars |
| `blocks::capacitor_for kind pF height w l x y` | the same, with as many rows as fit the height and the fingers for the capacitance | the same, with the fingers and rows |
| `blocks::mirror kind w l devices gate x y rail track ?tap? ?gap?` | a mirror row centred on y | each device's stripes, the gate bar's y, each net's track and the row's right edge |
| `blocks::resistor kind w total segments x y ?space?` | an rhigh or rppd chain from its lower left corner | the two ends on Metal1 |
| `blocks::mim side count x y` | a count by count array of cap_cmim centred on x y | the Metal5 and TopMetal1 sheets |
| `blocks::upper_via cut x y` | a via4 or TopVia1 on its own pads | |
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

A mirror row puts devices of one finger width and length side by side from the left, 1.2 um apart, with their gate contacts on top and one Metal1 bar over all of them. The sources drop on Metal2 to a Metal1 rail under the row, which lies on a tap unless tap is 0. The drains rise on Metal2 to a Metal3 track for each net, 0.6 um apart and in the order in which the nets first appear. A device whose drain is the gate net is a diode, and Metal1 joins its first stripe to the bar. A PMOS row gets its own well around the devices and the rail.

### High-ohmic resistors

A resistor chain is segments of the kit's rhigh or rppd, 0.3 um apart, joined at alternate ends on Metal1, which also pads the two free ends to the minimum Metal1 area. The total length is split evenly, and a segment off the 10 nm grid stops the script. Magic writes rhigh and rppd into the GDS alike, without EXTBlock, and rhigh also without the nSD that the kit draws over it. `layout/resistor_block.py` therefore reads the cell's flat `.mag` beside the GDS, where Magic keeps the two body layers apart, puts EXTBlock over the pSD of every resistor, heads included, and puts nSD over the same area of every rhigh. It stops on a body that the `.mag` does not hold, on an rhigh whose pSD also covers diffusion, and on a `.mag` with subcells. Without the nSD the match reads an rhigh as an rppd. A new cell with resistors must be added to `RESISTIVE` in the Makefile.

Each segment adds the resistance of its two heads in the kit's model, about 160 ohm for an rhigh of w = 0.5 um, so a schematic of one long resistor lies slightly under the drawn chain. `make extracted` keeps segments in series apart for that reason, and folds only segments in parallel into one device with m.

### MIM array

`blocks::mim` places count by count cap_cmim devices of one side, 0.6 um apart (MIM.b), and paints one Metal5 sheet under all the bottom plates and one TopMetal1 sheet over all the top plates, so the array has two terminals. The kit allows at most 5625 um2 of MIM in one device (MIM.g), which is why the band legs' 18 pF is four squares of 55 um. The calling script reaches the two sheets itself, with `blocks::upper_via` for the cuts above Metal4.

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

and writes `build/layout/tapro_ring.mag` and `build/layout/tapro_ring.gds`. For `tapro_bands` and `tapro_bias` it then runs `$PYTHON_EXE layout/resistor_block.py build/layout/CELL.gds`, which puts EXTBlock over each resistor and nSD over each rhigh, as described above. Without it the match finds no resistor. CI runs it before the sign-off runs. Nothing under `build/` is committed. Each script deletes its old output first, because Magic would otherwise load the old cell and draw over it, and a failed run then leaves nothing for make to find. `make layout_plot` redraws `doc/layout.png` from the GDS files with the kit's layer colours.

## Cell sizes and checks

`signoff/tapro_osc.toml` (kind analog) lists the three cells with their schematics and layouts, extracts capacitance only, and holds the extracted block to the row extracted_reach_600 through `benches/osc.sp`. That deck runs the bias, band legs and ring as listed cells, loaded by the schematic buffer with `tapro_div2` on `clkdiv` and eight `sg13g2_dfrbp_1` clock pins and 20 fF on `clkout`, with `vctrl` from a source through 1 kohm. It walks from band 3 toward 600 MHz at vctrl = 0.6 V until a band lies farther from it than the last, and then runs the nearest band at two more levels. `benches/osc_post.py` measures every table again and prints `vctrl_600_v`. The fault `ring_input_track` puts each stage's input via on its own output track, and LVS must catch it.

The figures below come from the drawn layout, through `make -B layout` and then `signoff run signoff/tapro_osc.toml --only drc,lvs,pex` on commit 27c3825, which passed all three checks and ended SIGNOFF PARTIAL because the other checks were left out. The area is the one LVS reports, and the wiring capacitance is Magic's extraction of capacitance only, without wire resistance.

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| tapro_ring | 208.7 by 28.9 um | 6037 um2 | 602.8 fF | no violation | 34 devices and 9 ports match |
| tapro_bands | 137.6 by 117.1 um | 16113 um2 | 2687.5 fF | no violation | 76 devices and 9 ports match |
| tapro_bias | 155.4 by 27.1 um | 4208 um2 | 447.8 fF | no violation | 31 devices and 5 ports match |

The three cells take 26358 um2 together, and the band legs 61% of it. The table below gives the wiring of the nets that matter most, summed from the extracted netlists of the same run. A net's figure adds every capacitor on it, so a capacitor between two listed nets counts in both.

| Cell | Net | Wiring capacitance |
|---|---|---|
| tapro_ring | each of ph0 to ph4 | 52.1 to 52.9 fF |
| tapro_ring | `tune` | 142.8 fF, 123.0 fF of it to `vss` |
| tapro_ring | `vp` | 144.0 fF, 111.1 fF of it to `avdd` |
| tapro_bands | `ps` | 409.8 fF, 168.9 fF of it to `avdd` |
| tapro_bands | `tune` | 278.6 fF |
| tapro_bands | `pv` | 233.8 fF |
| tapro_bias | `vbn` | 50.6 fF |
| tapro_bias | `vbp` | 35.7 fF |

Most of the ring's gate line wiring lies between each line and the rail of its sources, so it adds to the decoupling and couples nothing into the lines.

This run left out the row extracted_reach_600 and the fault ring_input_track, so neither has a figure on the redrawn cells yet. The fault's patch still applies to the redrawn `layout/tapro_ring.tcl`.

## DC figures of the band legs and bias

The deck `benches/bias_bands_dc.sp`, which no configuration runs, holds the bias with three band cells at codes 0, 3 and 7 and vctrl at 0.6 V, and copies each output into 0.6 V through a device of its own. It was last run on the earlier drawing of the two cells, with `signoff sim CONFIG dc --corner tt` on commit e06289b, once on the extracted netlists and once with `--schematic`. There the extracted currents lay 1.1 to 1.6% under the schematic's, mostly because every rppd segment adds the resistance of its two heads in the kit's model, which a schematic of single resistors leaves out. The schematic can carry the same segments, which the match merges just as it does here. The deck has not been run on the redrawn cells.

## The extraction in the other benches

Every bench of `signoff/tapro.toml` that holds the three cells simulates Magic's extraction of them, built by `make extracted`. That target folds the identical fingers of each device into one kit device with `m` set to their count and the mean junction area and perimeter, which is the same circuit at about a quarter of the cost. On the earlier drawing of the core, band 3 at 0.6 V ran at 578.8008 MHz at tt in both forms, as the failure note "The drawn core's extraction in the benches of signoff/tapro.toml" records. The estimated wire loads of the ring's phases left `spice/tapro_pll.spice` with this, and what stays there is the wiring between the drawn cells and on to the buffer.

## What was not checked

- Wire resistance is not extracted (parasitics "c"), antennas and metal density are not checked, and the cells have no LEF.
- The redrawn cells have not been simulated in `benches/osc.sp` for the row extracted_reach_600, and the fault ring_input_track has not been run on the redrawn ring.
- The row extracted_reach_600 has never been run with mismatch.
- The deck `benches/bias_bands_dc.sp` has not been run on the redrawn band legs and bias.
- The MOS capacitors' densities were measured on test blocks at tt alone.
