# Bands: the fast start's release fired twice under supply ripple

The band legs' fast start drives the filtered line from a boost pair for a few hundred nanoseconds after en rises. Its end is set by a timer, an rhigh resistor charging a MOS capacitor, which releases the boost through a NOR of the timer and enb.

## Symptom
With 10 mV of ripple at 100 MHz on AVDD, `fast` fell, rose again and fell a second time about 5 ns later. In scratch transients of bias and band legs on the schematic (band 3, vctrl at 0.6 V, eight phases of the ripple at each corner) this happened at tt with the ripple at 45 degrees, falls at 298.2 and 303.2 ns, and at ff with it at 270 degrees, falls at 280.9 and 286.8 ns. Each fall took about 31 ns from 80% to 20% of AVDD.

## Cause
The timer crosses the NOR's threshold at about 1.3 mV/ns, while the ripple moves that threshold by a few millivolts every 5 ns. The NOR's output therefore spent about 30 ns near mid-rail, followed the ripple, and crossed back. Every switch on `fast` and `fastb` was half on for that time. A second short boost leaves the line well away from its value, and the filter keeps that error for about 20 us.

## Fix
The NOR now drives a lightly loaded node, `trip`, which has its own inverter `tripb`. Once the NOR has fallen, `tripb` enables a second pull-down of the timer on `trip` (1 um by 0.5 um behind a 1 um switch), which lowers the NOR's threshold. Two inverters of 4 um and 2 um then drive `fast` and `fastb` and their switches. en rising still starts the fast start, because the timer is empty and the pull-down is off, and en falling still resets it, because enb empties the timer.

The hysteresis was set in a DC sweep of the NOR with the extra pull-down off and on.

| Corner | Hysteresis |
|---|---|
| tt, 27 C, 1.2 V | 78 mV |
| ss, 125 C, 1.14 V | 73 mV |
| ss, -40 C, 1.14 V | 75 mV |
| ss, -40 C, 1.26 V | 79 mV |
| tt, -40 C, 1.14 V | 79 mV |
| ff, -40 C, 1.26 V | 86 mV |
| ff, 125 C, 1.26 V | 76 mV |
| ff, 125 C, 1.14 V | 72 mV |

In the same ripple transients `fast` now pulses once in all 24 runs (tt, ss and ff, eight phases each), and it falls from 80% to 20% in 0.14 to 0.2 ns. The release comes at 297.7 to 303.4 ns at tt, 295.2 to 300.0 ns at ss and 280.7 to 285.6 ns at ff, within a few nanoseconds of where it came before.
