# Pump: open outputs conducted backwards at the ends of the vctrl range

## Symptom

With both switches open, tapro_cp should put only its DN bleed of Icp/125 into the filter. An operating-point sweep of the pump alone at ss, code 5, AVDD 1.14 V and pump_en high gave +788 nA into vctrl and zero at 0.30 V and -473 nA at 0.90 V, against the bleed's -89 nA at 0.60 V. With pump_en low it leaked +0.87 uA and -0.38 uA at the same points, so vctrl drifted by 10 to 20 mV/us on C0 after a lost reference. The lock voltages of the drift rows at ss (0.367 and 0.841 V) lie where this current is two to five times the bleed, so the static phase error there could reach 200 to 700 ps. No row saw it, because the pump bench read the bleed at 0.6 V alone and pump_match runs with the switches on.

## Cause

Each output is switched in its source, and while its switch was open the source was clamped to the output's own gate line, dns to vbn (about 0.51 V) and ups to vbpu (about 0.68 V). That holds the device just off only while vctrl lies between the two lines. Below vbn the NMOS output's drain becomes its source and the device conducts from the clamp into vctrl, and above vbpu the PMOS output conducts from vctrl into its clamp. The four-unit assist legs on zero were clamped the same way and gave most of the current.

## Fix

The assist legs are now switched at their gates. Their gates are passed vbpu or vbn while assist_up or assist_dn is high and are otherwise parked at avdd or vss, so an off leg is off at any voltage on zero. Their source switches stay in series, unclamped, to cut the off legs' leakage.

An open main source now rests at dnrest or uprest instead of the gate line. dnrest is the lower of vbn and vctrl, and uprest the higher of vbpu and vctrl. Between the lines nothing changes from the former design, and beyond them the open source sits at vctrl, so the device has no drain voltage. Each rest node has two followers that pull only one way, one on vctrl and one on the gate line, against a fixed current the other way, so the follower with the further target turns fully off. An early version chose the lower or higher gate with a shared input pair, and the unselected input still took several percent of the tail 0.2 V away, which moved dnrest by 3.5 mV. Near the range ends an open output conducts about 10 uS at zero drain voltage, so 1 mV of follower offset is 10 nA, a sixth of the smallest bleed. The followers on vctrl are therefore two-stage amplifiers with self-cascoded inputs and mirrors, and the uprest follower's inputs are level-shifted by NMOS source followers so that it keeps its gain with vctrl at 0.95 V and AVDD at 1.14 V. Their offset at the range ends is under 0.2 mV in the operating-point runs. Each rest node carries 1 pF, which takes the source node's charge when the clamp closes after a pulse, as vbn and vbpu did before. The input devices on vctrl are small, because the pump bench measures the pump's port current, and charge held on gates inside the pump at the end of a cycle is missing from the pulse charge.

The bleed came from a long narrow device on vbn, which is in strong inversion and lost 10 to 14% of its current at vctrl = 0.25 V at ss. It is now a self-cascode copy, in weak inversion, of Icp/125 taken from that same device with its drain near 0.7 V, and stays within 2% from 0.25 to 0.95 V.

A note on the kit's models: a single-finger sg13_lv_pmos of 32 um gave less current than one of 16 um in an operating-point check at ss, so every device here keeps its fingers at 16 um or less.

## Results

The pump bench now sweeps vctrl = zero from 0.25 to 0.95 V with both switches open and the assists off, at every trim code and at AVDD 1.14 and 1.26 V, with pump_en high and low. Row pump_open_bleed holds the net current with pump_en high to within 10% of the bleed, taken as the same sweep's current at 0.6 V, because the bleed follows Icp and so AVDD. Row pump_off_leak holds its magnitude with pump_en low to 40 nA. The match sweeps now also hold zero at vctrl, where the former pump's assist legs loaded vbn and raised pump_match at ss from 3.7% to 7.8%.

| Row | Limit | Former pump, ss | tt | ss | ff |
|---|---|---|---|---|---|
| pump_open_bleed | at most 10% | 3452% | 1.81% | 6.80% | 1.70% |
| pump_off_leak | at most 40 nA | 3720 nA | 0.34 nA | 7.03 nA | 0.20 nA |
| pump_slope_up | 0.9 to 1.1 | 1.094 | 1.002 | 1.058 | 0.955 |
| pump_slope_dn | 0.9 to 1.1 | 0.942 | 0.937 | 0.931 | 0.901 |
| pump_q0_up | -0.3 to 0.3 fC | -0.249 fC | -0.130 fC | -0.260 fC | -0.034 fC |
| pump_match | at most 5% | 7.81% | 2.32% | 2.90% | 2.91% |
| pump_start | at most 21 ns | 19.56 ns | 19.55 ns | 19.56 ns | 19.54 ns |

The new pump's columns come from CI on commit b538775 (`.ci/run` on a clean clone, schematic). A first version of the new pump switched the bleed in its source. Its weak-inversion lower device then needed about 100 ns to reach its current at ff, so the first UP pulse after pump_en was 6% short and pump_start read 39.54 ns there. The bleed now runs all the time and is steered between vctrl and avdd. The follower inputs and the bleed's steered drain hang on vctrl inside the pump and keep a little of each pulse's charge from the port that the bench measures, which is why the slopes fell by 2 to 5%. pump_slope_dn at ff has 0.1% left.

The former pump's column comes from `signoff sim signoff/tapro.toml pump --corner ss` with the extended bench of commit cd6902a and the pump of commit 4181792.
