# Behavioural stand-ins and the first closed loop

Each file here is a behavioural copy of one leaf of `tapro_pll`, with the same subcircuit name and ports in the same order as the transistor leaf in `spice/`. A closed-loop deck includes either copy of each leaf, so a swap changes one `.include` line and nothing else. The stand-ins use B sources, ideal R and C and one capacitor integrator. No sign-off bench uses them.

## The stand-ins

| Cell | Model |
|---|---|
| tapro_bias | vbn at 0.45 V and vbp 0.45 V below AVDD while en is high, both off otherwise |
| tapro_bands | puts the ring frequency on tune, in GHz per volt: f = (5 + band) × 73 MHz × (1 + 0.6 /V × (vctrl − 0.6 V)), zero while en is low or vbn is missing |
| tapro_ring | integrates tune into a phase and gives five phases, each lagging the one before by 0.6 of a cycle, with edges of about 110 ps at 600 MHz |
| tapro_buffer | squares ph4 onto clkout and clkdiv, without delay |
| tapro_div2 | master-slave latch pair toggling on the rising edge of clk |
| tapro_div456 | three-stage Johnson counter, divide by 4, 5 or 6 for s1 s0 = 00, 01, 10, self-correcting from any state |
| tapro_refbuf | squares refin, without delay |
| tapro_pfd | tri-state PFD of two resettable flip-flops and a 30 ps reset, up active low and dn active high as in the transistor PFD |
| tapro_cp | 1.43 µA × (6 + trim) into vctrl from up (active low) and out from dn, a DN bleed of Icp/125 and assist legs of 4·Icp into `zero`, the pump gated by en and pump_en and the assist legs by en, each source fading within 0.15 V of its rail |
| tapro_lf | ideal R1 = 20 kΩ, C0 = 39.6 pF and C2 = 1 pF, with the inner node `zero` |
| tapro_taps | forces 1/4, 1/2 or 3/4 of AVDD onto vctrl and onto `zero`, each through 10 kΩ |

The oscillator law gives Kvco/f = 0.6 /V at 0.6 V and 584 MHz in band 3 at 0.6 V, so 600 MHz is reached at 0.6457 V in band 3. With trim 3 the pump gives 12.9 µA.

Note that the oscillator stand-ins pass a frequency on `tune`, not a bias voltage. For that reason tapro_bias, tapro_bands and tapro_ring are swapped together. The buffer can be swapped alone, because ph4 is a real waveform. The stand-ins also take vss as the ground node. The divide-by-4/5/6 stand-in takes a new modulus at once, unlike the transistor divider, so it serves runs at one N only.

Every edge in the stand-ins is kept 50 ps or more wide, and the latches have 10 pF state nodes with 20 ps time constants. A sharper edge can fall inside one 33 ps time step, and its time then snaps to the step and adds several picoseconds of jitter.

## Running the loop

`closed_loop.py` writes and runs a plain ngspice deck of `tapro_pll` at N = 12 (s1 s0 = 10) and prints the lock figures. Every leaf is behavioural unless it is named in `--transistor`:

```
python3 bench/behavioural/closed_loop.py
python3 bench/behavioural/closed_loop.py --transistor tapro_lf,tapro_taps --corner ss
```

The run folder is `build/behavioural/<corner>_<swapped leaves>/` unless `--name` is given. A transistor oscillator needs `--band` and `--vctrl` from its own tuning sweep. Otherwise the band and lock voltage come from the stand-in law above. The trim is 3 unless `--trim` is given.

The deck loads the corner's MOS, resistor and capacitor models, holds band, trim and N from sources, loads clkout with eight sg13g2_dfrbp_1 clock pins on their own DVDD plus 20 fF, and feeds the reference through 50 Ω with 100 ps edges. vctrl and the filter's node `zero` are preset to the lock voltage with `.ic`, and a transistor ring also gets ph0 preset low, without which its operating point does not converge. A first run of 140 ns with the pump held off finds the phase of fb. The second run places the reference 0.5 ns ahead of the first fb edge after 100 ns, and starts the pump 3 ns before that reference edge. It then runs 2.4 µs, the loop bench's run length at tt, at a maximum step of 1/(50 × 600 MHz).

A tri-state PFD holds either UP or DN for a steady phase offset, depending on how it started, so 0.5 ns of lead can also read as 19.5 ns of lag. One extra reference pulse two cycles before the pump starts sets the PFD so that UP leads.

The script prints these figures:

| Figure | Meaning |
|---|---|
| initial_phase_ps | fb minus refin at the first reference edge after the pump starts |
| locked_cycles | reference cycles, counted from the end, whose fb edge lies within 20 ps of the final mean phase |
| phase_error_ps | mean of fb minus refin at 50% crossings over the last 20 cycles |
| run_minutes | wall-clock time of the closed-loop ngspice run |
| devices | kit devices in the run, the eight flops included |
| clkout_mhz, vctrl_final_v | output frequency and mean vctrl over the last 20 cycles |

The eight flops take most of the run time, about 40 minutes at tt. `--quick` replaces them by 44 fF (about 3 fF a clock pin and 20 fF of wire) for screening a swap in a few minutes. A quick run is not the loop's load and its figures are labelled as such.
