# Model bench: the detector run stopped on its held vctrl

## Symptom

The first detector run of the model bench at tt stopped at 984 ns with "Timestep too small ... trouble with node vhold#branch". With a fixed 10 ps step it stopped again at 724 ns, this time on vzero#branch. In the last points before each stop the current of the source holding vctrl alternated by about 35 nA from one time point to the next, and UP sat at 1.30 V.

## Cause

tapro_cp's output and the zero node were held by ideal voltage sources, with nothing in series. The pump's device capacitances on those nodes then rang from step to step under trap integration until the step control gave up. The timing run of the earlier bench held the same nodes in the same way and finished, so the failure depends on the time points that each sweep happens to take.

## Fix

Each node is now held through 100 ohm, with the wire loads of tapro_pll on vctrl and zero. The node returns to the held voltage within a few ps after a pulse, so the source still carries the pump's whole charge over a cycle. The run finishes at tt, ss and ff, in about 80 s of ngspice at tt.
