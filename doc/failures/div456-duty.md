# div456: fb high for more than half its period at N = 10 and 12

## Symptom

fb was high for 2 of 4, 3 of 5 and 4 of 6 input cycles, 50, 60 and 67% in the divider bench. The reset-free detector sets UP only while fb is low and DN only while the reference is low, so with fb high for most of its period neither fires over part of the cycle. While the loop slips cycles the mean pump current then discharges vctrl whether fb is fast or slow, and the frequency detection at N = 10 and 12 fails.

## Cause

fb was decoded as q0 or not q2 from the Johnson count alone. That decode rises on every loaded state, which keeps every period whole, but its high time is fixed at the four states 000 100 110 111 less the states that a shorter modulus skips. A high time of N/4 input cycles needs the modulus in the decode, and the divide-by-5 needs a half cycle that no rising-edge state can give.

## Fix

A two-bit register now takes s0 and s1 as q1 falls on entering the terminal state 001, and both the load and the fb decode read the register instead of the inputs. fb is not q2, plus q0 at N = 8, which makes 2, 2 and 3 high cycles at N = 8, 10 and 12. At N = 10 a latch open while the clock is low copies not q2 half a cycle late, and fb is the OR of the two, which adds the half cycle. Because the register changes only in state 001, where q0 and not q2 are both low, a change of code can't move an fb edge inside a count. In the divider bench on commit bcb8515 (schematic), with the ring clock at 1.3 GHz through the buffer and div2, fb is high for 50.3 to 50.8% of its period at tt, ss and ff.
