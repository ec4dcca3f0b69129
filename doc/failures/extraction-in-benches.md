# The drawn core's extraction in the benches of signoff/tapro.toml

## Symptom
With the drawn ring, band legs and bias given their layout in `signoff/tapro.toml`, every bench that holds them simulated Magic's extraction with one device for every finger. The ring grew from 30 devices to 233, the band legs from 28 to 62 and the bias from 25 to 45. At tt the vco bench took 13.5 CPU minutes against 4.7 on the schematics, the supply bench 3.2 against about 1, and the model bench ran past its 15-minute time-out (`signoff sim signoff/tapro.toml BENCH --corner tt` on copies of commit b526a1f, five runs at once on 8 cores). Over every bench that holds the oscillator, CI's sign-off runs would have needed about 280 CPU minutes against their limit of 200.

## What did not serve
An earlier script merged each device's fingers into the kit's multi-finger form (total w, ng fingers, summed junction areas and perimeters), as the schematics write them. That form did not simulate the same circuit. Band 3 at vctrl = 0.6 V at tt ran at 587 MHz on Magic's per-finger netlist, at 718 MHz merged with the extraction's `pre_layout=0`, and at 515 MHz merged with `pre_layout=1`. The kit's model treats ng fingers of one device differently from ng separate devices, so neither merged form was the extraction.

## Fix
`layout/merge_fingers.py` folds the fingers that share model, nets, width and length into one kit device with `m` set to their count, each junction area and perimeter being the fingers' mean. The kit's device hands `m` to the model as its multiplier, and a junction's charge is linear in its area and perimeter, so the folded device is the same circuit as its fingers. `make extracted` builds the folded netlists from `signoff extract`, and the `extracted` keys of `signoff/tapro.toml` point the benches at them.

The folded netlist reproduced Magic's own, at a quarter of the cost:

| Run on Magic's extraction at tt | One device a finger | Folded |
|---|---|---|
| Band 3 at 0.6 V, 300 ns (plain ngspice deck outside the repository) | 578.8008 MHz in 130.5 s | 578.8008 MHz in 34.1 s |
| supply bench, `signoff sim` | 34.593 ps in 3.2 CPU minutes | 34.592 ps in 1.1 CPU minutes |
| powerdown bench at ss, `signoff sim` | start-up 87.17 ns in 1.75 CPU minutes | 87.17 ns in 0.7 CPU minutes |

`tests/test_merge_fingers.py` checks the folding and runs the kit's model on two fingers drawn in opposite directions against their folded device. The drawn block's own sign-off, `signoff/tapro_osc.toml`, keeps Magic's per-finger netlist.
