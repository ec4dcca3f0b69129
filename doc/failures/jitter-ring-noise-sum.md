# Jitter budget: the ring's noise summed by node cancelled between devices

## Symptom

The first ring noise deck sensed the whole noise current at each phase at 24 points of the cycle, and the budget weighted each node's amplitude by the node's sensitivity and averaged over the cycle. With tune held it gave 231 ps of free-running jitter from 10 kHz to 25 MHz at tt, but with the bias and band legs attached to tune, which can only add noise, it gave 107 ps.

## Cause

Averaging amplitudes over the cycle treats the noise at every point of it as one source whose strength varies. At a phase node it is not. The NMOS starve of a stage is noisy while its output falls and stays low, where the sensitivity has one sign, and the PMOS starve while it rises and stays high, where the sensitivity has the other. Their flicker noise is independent, but the average let them cancel. The noise of tune and of the ring's own PMOS reference, which reaches all five stages at once, was at the same time summed as if each stage had its own.

## Fix

The ring noise deck now writes every device's share of the noise at each node and point of the cycle (ngspice's per-device noise vectors, named from a short listing run). Each device's amplitudes are weighted by the sensitivity of the node they reach and summed over nodes and the cycle, and the devices then add in power. At tt this gives 812 ps free-running, an L(1 MHz) of -89.4 dBc/Hz at 600 MHz, led by the ring's own PMOS reference pair that turns tune into the PMOS starves' bias.
