# Jitter budget: the ring's noise summed by node cancelled between devices

## Symptom

The first ring noise deck sensed the whole noise current at each phase at 24 points of the cycle, and the budget weighted each node's amplitude by the node's sensitivity and averaged over the cycle. In runs of that deck at tt, outside the bench, it gave 231 ps of free-running jitter from 10 kHz to 25 MHz with tune held, but 107 ps with the bias and band legs attached to tune, which can only add noise.

## Cause

Averaging amplitudes over the cycle treats the noise at every point of it as one source whose strength varies. At a phase node it is not. The NMOS starve of a stage is noisy while its output falls and stays low, where the sensitivity has one sign, and the PMOS starve while it rises and stays high, where the sensitivity has the other. Their flicker noise is independent, but the average let them cancel. The noise of tune and of the ring's own PMOS reference, which reaches all five stages at once, was at the same time summed as if each stage had its own.

## Fix

The ring noise deck now writes every device's share of the noise at each node and point of the cycle (ngspice's per-device noise vectors, named from a short listing run). Each device's amplitudes are weighted by the sensitivity of the node they reach and summed over nodes and the cycle, and the devices then add in power. The model bench at tt on commit 6a019f0 then gives the ring an L(1 MHz) of -89.5 dBc/Hz at 600 MHz, led by the ring's own PMOS reference pair that turns tune into the PMOS starves' bias. The same cancellation is why the bias and band legs stay out of this deck and enter through Kvco (`doc/jitter.md`, Checks).
