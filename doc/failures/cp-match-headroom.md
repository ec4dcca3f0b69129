# Pump: up and dn currents drifted apart at the ends of the vctrl range

## Symptom

The pump bench's row pump_match, the largest UP/DN mismatch over vctrl 0.25 to 0.95 V and every trim code with AVDD at 1.14 V, read 10.9%, 13.0% and 10.6% at tt, ss and ff on the first switched-source pump (commit 22906a7), against a limit of 5%. After the up output was shortened for speed (commit 9d56d4f) it read 16.0%, 18.7% and 14.7%.

## Cause

Each output copied a fixed reference diode, so each followed its own output resistance and headroom. The up output has only 0.19 V between AVDD and vctrl at the top of the range, less its switch and enable. At ss and 125 C that is close to the edge of saturation for any practical size, and the up current fell by 7 to 9% between 0.6 and 0.95 V. The dn self-cascode rose by a similar amount over the same span. The two errors have opposite signs, so they add. Sizing alone could not bring both sides within about 2.5% at ss in the trial sweeps, since the pulse rows need short devices with small source nodes.

## Fix

The pump now holds the up current to the dn current wherever vctrl is (commit f676b6a). A replica of both outputs, each with its switch and enable held on, has its two drains joined at a node rep. A small trim amplifier compares rep with vctrl and adds or takes a current at the up reference diode, which moves vbpu until rep sits at vctrl. The replica up device then carries exactly the replica dn current at the output's own drain voltage, and so does the output. The amplifier has an NMOS pair for vctrl above about 0.45 V and a PMOS pair below about 0.65 V, both feeding vbpu through mirrors. Its tail currents scale with Icp and I0, so its reach follows the trim. The 2 pF on rep is the loop's dominant pole. A trial step of vctrl by 0.35 V settled in about 300 ns at ss and 150 ns at ff without ringing, which is fast against the loop's own movement of vctrl. The up output and switch were also widened (12 um and 3 um) so that the replica stays near saturation at 0.95 V.

| Corner | pump_match (f676b6a) |
|---|---|
| tt | 2.0% |
| ss | 4.1% |
| ff | 2.1% |

These come from the pump bench on the schematic.
