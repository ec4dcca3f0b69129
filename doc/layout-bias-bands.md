# Band legs and bias layout

The band legs (`tapro_bands`) and the bias (`tapro_bias`) are drawn by two Magic scripts,
`layout/tapro_bands.tcl` and `layout/tapro_bias.tcl`, from the kit's device generators. Each script
keeps its device sizes in one table at the top, copied from the cell's schematic, and computes the
wiring from them, so a new width or finger count is a one-line edit. Every device is drawn at the
origin of a cell of its own and placed by the centre of its channel, and the finished cell is flattened
and written as `build/layout/CELL.mag` and `build/layout/CELL.gds`.

## Building the cells

Magic runs from the project's root, and a KLayout step then adds the EXTBlock layer that Magic leaves
out of an rppd resistor (`doc/failures/layout-resistor-extblock.md`).

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tapro_bands.tcl
$PYTHON_EXE layout/resistor_block.py build/layout/tapro_bands.gds
```

`tapro_bias` is built the same way. Without the second step the match finds no resistor.

## tapro_bands

The mirror sits in one row at the top with every finger in the same orientation. The diode `pd` comes
first and the legs of 1, 2, 4 and 5 units follow it side by side, all with 4 um fingers at L = 0.5 um.
Each leg's switch is placed directly under it, and a Metal3 plate between the two rows joins the leg's
sources to its switch's drains. The switches' sources drop to the well tap, which runs across the cell
on Metal1 as avdd and ties the N-well. The mirror's drains rise to a Metal3 track above the row, which
is `pt` over the diode and `tune` over the legs.

Below the switches lie the tracks of the switch gates, the well tap, the four inverters and `po`, and
then the NMOS row with the V-to-I device `nv`, its switch `nse`, the offset device `nb`, the tuning
diode `nt` and `nto`. Each inverter's PMOS and NMOS share one column, so a single Metal2 strip carries
the output from the NMOS drain up to its switch's gate track. The substrate tap at the bottom is vss.
`pt` and `tune` come down the two sides on Metal4 to the tracks over the NMOS row.

The 160 um V-to-I resistor is drawn as eight segments of 20 um at w = 0.5 um, joined at alternate ends
on Metal1, to the right of the NMOS row. The match merges them into one rppd of 160 um.

## tapro_bias

The PMOS devices form the upper row and the NMOS devices the lower row, with the mirrors of each kind
side by side (`p3` and `p4`, then `c3`, `c4` and `oc`, and `n1`, `n2` and `nd`). Every PMOS drain and
gate drops to a channel of eight Metal3 tracks under its row, one track a net, and every NMOS drain and
gate drops to a second channel under the NMOS row, which also holds `rs` and `ca`. Metal4 risers at
the left join the two tracks of each net. The PMOS sources rise to the well tap at the top (avdd), and
the NMOS sources rise to a substrate tap between the two rows (vss), which a Metal1 strap at the left
joins to the substrate tap at the bottom.

The two resistors stand to the right as series segments at w = 1 um, `r` as two of 15 um and `rc` as ten
of 17.3 um. Both ends of each chain lie at the bottom, one on its track and one on the substrate tap.

## Results

| Figure | tapro_bands | tapro_bias |
|---|---|---|
| DRC, kit's KLayout deck | no violation | no violation |
| LVS | 25 devices and 9 ports match | 23 devices and 5 ports match |
| Area | 1307 um2 | 1501.6 um2 |
| Wiring capacitance | 109.6 fF | 171.2 fF |

These come from `signoff run CONFIG --only drc,lvs,pex` on commit e06289b, with a configuration of kind
analog that lists the two cells with `layout = "build/layout/{cell}.gds"`.

The deck `benches/bias_bands_dc.sp` holds the bias with three band cells at codes 0, 3 and 7 and vctrl at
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
