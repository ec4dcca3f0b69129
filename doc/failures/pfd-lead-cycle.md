# Pfd bench: no cycle within 5 ps of a 100 ps lead under mismatch

## Symptom

At ff the pfd bench's mismatch sample 2 stopped with "the sweep has no cycle with the reference leading by 100 ps", so row static_phase_error_mismatch was not measured there. The pump of that commit had gained its rest-level followers, and the sample's other rows were fine.

## Cause

The post picks the cycle in which the reference leads by 100 ps to check that UP is the wider pulse. It measures the phase between the buffered reference and fb edges, and mismatch in the two input buffers moves those edges by up to about 7 ps from the source's steps. Sample 2 measured 94.9 and 107.5 ps for the steps around 100 ps. The mismatch draws of a sample follow the devices in the netlist, so adding the pump's new devices changed every sample's draws, and this sample now fell outside the 5 ps the post allowed.

## Fix

The post takes the nearest cycle within 10 ps of a 100 ps lead. The source's steps lie 10 ps apart there, so some cycle is always within reach, and a cycle with the reference leading by 90 to 110 ps still checks that UP is the wider pulse. No row's limit changed.
