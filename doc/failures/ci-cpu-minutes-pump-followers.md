# CI over its CPU minutes after the pump's rest followers

## Symptom
CI on a clean clone of commit 86cb7b2 ended with the sign-off runs at 328.5 CPU minutes against the limit of 200, and `.ci/run` failed. Its figures were those of the runs before, and every row that had been met was still met.

## Cause
The open pump's outputs now rest on followers of vctrl and of their gate lines (`doc/failures/pump-open-outputs.md`). That made every deck that holds the pump far slower, and the pump is in the model bench's block measurement, the loop bench's settling and check runs, and the pfd, detector and pump benches.

| Deck at tt, run alone beside the other simulations of the machine | Before the followers | With them |
|---|---|---|
| the loop's settling run, the ring behavioural (commit 803c67e's pump against 86cb7b2's, same deck) | 245 s | 378 s |
| the pump's static run, 26 copies in one DC sweep | 6.4 s (eleven held copies, `doc/model.md`) | 421 s |

The DC sweep suffered most. Every copy in one deck is solved again at every point, and the sweep of all 26 copies fell back to gmin stepping at several of its 15 points. The loop bench took 35.2 CPU minutes at tt in signoff sim on 86cb7b2 and the model bench 20.2.

The machine adds its own spread. A short ring deck took 16 s alone and up to 24.5 s with seven copies beside it on the 8-core machine. The loop bench's check run took 192 s with one other run on the machine, and 4.3 to 5.7 minutes of wall time inside bench runs with six to ten others.

## Fix
The measurements stay as they were. Only how the decks are split and how ngspice chooses its time step changed.

- The static run is three decks: the held copies in an operating point of their own, and the open copies with pump_en high and low in a DC sweep each. At tt the three took 212 s against 421 s, with the same currents within 1e-14 A.
- The loop bench's near-lock runs measure the pump at its trim code and at code 3 alone, which is all that the forced comparison reads. The other codes' entries in its parameter file are the model's typical values, as the taps were already.
- The detector deck of the model and loop benches, the loop's settling run and the pfd bench let the time step follow the truncation error with trtol at 1, instead of a fixed maximum step. Each was checked against a run with a fixed step four or more times finer:

| Deck at tt | Fixed step before | Its error | trtol 1 | Its error | CPU time |
|---|---|---|---|---|---|
| detector deck, phases and charges | 20 ps | 3.5 ps, 0.12 fC | 1 ns cap | 0.38 ps, 0.04 fC | 276 s to 58 s |
| settling run, fb edges | 33 ps | 6.6 ps | 200 ps cap | 1.7 ps | 270 s to 115 s |
| pfd bench, gain ratio and offset | 100 ps | 0.997 and 98.8 ps against 0.877 and 96.0 ps | 1 ns cap | 0.872 and 97.8 ps | about the same |

- The pump bench keeps its DC copy out of the transient's matrix and sets its DC sweeps with alter instead of a reset before each. At tt it took 216 CPU seconds against 560, with every figure it prints the same to the last digit at tt, ss and ff. Its transient keeps its fixed step, because with the step left to the truncation error its pulse charges, which it takes from quiet windows of the current, came out wrong.
- The detector bench is as it was. A 100 ps step moved its fast case at N = 12 by 96 nA against a run at 25 ps, more than a tenth of its margin, and with the step left to the truncation error under a 1 ns cap, its fast case at N = 8 came 1.7% from a run at 12.5 ps, against 1.2% for the present 50 ps step.

The decks that hold the transistor ring keep their fixed step. There, trtol at 1 cost more CPU time than the fixed step of 50 a period and came no closer to a run with a finer step.

In signoff sim on commit 049a7cb, beside other runs, the loop bench then took 25.8, 24.3 and 27.1 CPU minutes at tt, ss and ff, and the model bench 14.0 and 15.1 at ss and ff, with every row as before.

## Second round
CI on a clean clone of commit 0f15968, with the cuts above and nothing else on the machine for most of its 73 minutes, took 228.8 CPU minutes and failed on the limit again. Every row it judged was met or listed. The loop and model benches print their own CPU minutes, and the other benches are single runs whose wall minutes in that run stand for theirs:

| Bench | tt | ss | ff | All corners |
|---|---|---|---|---|
| loop (bench_cpu_minutes) | 21.1 | 19.5 | 22.7 | 63.3 |
| model (model_minutes) | 11.4 | 11.3 | 12.8 | 35.4 |
| detector | 15.6 | 15.4 | 16.0 | 47.0 |
| pump | 4.8 | 5.8 | 5.0 | 15.6 |
| pfd, with the ten mismatch samples at tt | 0.9 | 0.9 | 1.0 | 13.7 |
| vco | 4.1 | 4.2 | 4.4 | 12.7 |
| divider | 4.6 | 4.2 | 4.8 | 13.6 |

The faults, which rerun the model bench and the powerdown bench at tt and the logic bench once, took 543 s of wall time. The detector bench is now the largest part. Its 24 transient runs each hold the pump, and a coarser step moved its figures too far, so it needs a cut of another kind. About 30 CPU minutes had to go before the limit was met at all, and about 60 for the 15% that CI should have to spare.

Reruns of that CI's decks at tt, four at a time on an idle machine, showed where the time went inside the benches. The static pump decks took 171 CPU s of the model bench's 660, its timing deck 111 and its two oscillator runs 192. In the loop bench the two check runs took 509 s, the static trials 230, and the oscillator runs that it borrowed from the model bench for its presets 220. The following cuts were then made, each with every figure of its bench compared before and after at tt, ss and ff.

| Bench | Change | Its figures |
|---|---|---|
| model, and the loop's near-lock runs | The pump's held and open currents come from one copy, which alter sets through every code and state in one ngspice run, with reltol 1e-5, vntol 1e-8 V and abstol 1e-14 A. At tt it took 25 CPU s against 160 for the three decks of ten and eight copies. | every printed figure the same at tt and ss, and one static phase 0.01 ps apart at ff |
| loop | The presets come from one run of every band at AVDD/2 and the model bench's oscillator run of the chosen band's half, stopped after that band, instead of both whole oscillator runs. The static trials, the check runs and the check's phase run end 5 ns after the last reference edge that a figure reads. | every printed figure the same to the last digit at tt, ss and ff |
| loop and model | Their decks run one after the other, since signoff already runs a bench on each core that it may use. Eight copies of a detector deck on four cores each took 1.15 times the CPU time of four copies on four cores. | unchanged |
| detector | Each case is set by altering its sources instead of a reset, keeps only the three vectors it writes and stops at 125 ns, just after the measured beat. About 4% fewer time points and iterations a case. | each start phase's mean current within 1e-5 nA |
| pump | Its transient keeps only six vectors, and each DC sweep starts its operating point by gmin stepping. 15% fewer iterations in the DC sweeps. | the same at every printed digit |
| divider | div2 at 1.3 GHz is judged on the first 17.4 ns of the div456 run, which starts from power-up at the same clock, and div2 at 150 MHz runs at a 140 ps step. 94,581 iterations against 115,060 at tt. | the same, and q's levels within 1 mV of runs four times finer |
| taps | The step is held to 8 ns instead of 2 ns. | settling times within 0.4 ns |

The timing deck keeps its fixed step of 20 ps. Against a run at 5 ps, no step or trtol setting that was tried was both cheaper and as close.

CI on a clean clone of commit 8db80fd, which holds these cuts, took 235.2 CPU minutes and failed on the limit again, with every row as before. The machine ran slower in that run than in the one on 0f15968, as the benches that did not change show: the vco bench took 15.4 CPU minutes against 12.7, the pfd bench 17.5 against 13.7, and the model bench's jitter runs 3.19 minutes at tt against 1.95.

| Bench | tt | ss | ff | All corners |
|---|---|---|---|---|
| loop (bench_cpu_minutes) | 26.0 | 24.0 | 28.1 | 78.1 |
| model (model_minutes) | 13.6 | 11.9 | 11.9 | 37.4 |
| detector | 13.8 | 13.3 | 13.4 | 40.5 |
| pump | 4.1 | 3.8 | 4.4 | 12.3 |
| pfd, with the ten mismatch samples at tt | 1.2 | 1.2 | 1.4 | 17.5 |
| vco | 5.1 | 5.0 | 5.3 | 15.4 |
| divider | 3.1 | 3.1 | 3.3 | 9.5 |

The faults took 635 s of wall time. One detector case run alone took 36.8 CPU s on the idle machine in the morning and 35.5 s after this CI, but 38.3 to 41.5 s with one to three copies beside it on other cores after this CI. How many simulations share the machine therefore moves a run's CPU time by about 10%, and the time of day by as much again. Scaled by the unchanged vco and pfd benches, the cuts took 15 to 20% off the work, not enough to pass the limit whatever the machine's state.

## Third reading, the same work on a faster day
CI on a clean clone of commit 2689360 passed, with its sign-off runs at 192.4 CPU minutes against the limit of 200. That is short of the 170 minutes that keep 15% to spare. Its decks are the same to the byte as those of 8db80fd, and all 2,505 figure lines that the benches printed were the same in both runs. Only the machine differed.

| Bench | tt | ss | ff | All corners |
|---|---|---|---|---|
| loop (bench_cpu_minutes) | 19.4 | 17.9 | 20.5 | 57.8 |
| model (model_minutes) | 9.6 | 9.4 | 10.4 | 29.4 |
| detector | 12.8 | 12.3 | 12.6 | 37.8 |
| pump | 4.2 | 3.5 | 4.7 | 12.5 |
| pfd, with the ten mismatch samples at tt | 0.9 | 0.8 | 0.9 | 12.4 |
| vco | 4.0 | 4.1 | 4.2 | 12.2 |
| divider | 3.3 | 2.9 | 3.2 | 9.4 |

The faults took 523 s of wall time. The loop bench took 26% less than on 8db80fd, the model bench 21% less and the detector bench 7% less. The probe deck, one detector case, took 30.1 CPU s alone before this run and 31.0 to 33.2 s with three copies beside it, against 35.5 to 41.5 s on the day of 8db80fd. Pinning the four copies to cores 0 to 3, to 4 to 7, or not at all made no difference. The whole CI therefore moves by about a fifth with the host's load, and the limit with its spare has to hold on the slow days.

Reruns of this CI's model and loop decks at tt, four at a time, show where the work now lies (CPU s):

| Deck | CPU s | Deck | CPU s |
|---|---|---|---|
| loop, check run with the lag step | 179 | model, timing | 100 |
| loop, check run with the lead step | 180 | model, oscillator bands 4 to 7 | 97 |
| loop, settling run | 88 | model, kick | 72 |
| loop, two static trials | 85 and 84 | model, oscillator bands 0 to 3 | 69 |
| loop, the chosen band's curve | 68 | model, detector | 41 |
| loop, three fit points | 27 to 29 each | model, ring noise | 25 |
| loop, lag run | 48 | model, static pump | 23 |
| loop, detector near lock | 43 | model, sources | 12 |

Four things were tried on these decks and did not help.
- ngspice's device bypass (option bypass=1) left a detector case's 14,311 iterations and 31.7 CPU s unchanged, since the PSP devices are evaluated through OSDI.
- With trtol at 1 and a step cap of 1 ns or 200 ps, the same case took 53 and 55 CPU s instead of 32 and moved its mean current from -591 to -507 and -502 nA.
- Each fresh operating point of the detector deck takes 1,345 Newton iterations of dynamic gmin stepping, about 2.6 CPU s. noopiter, itl1, gminsteps and gminfactor changed that by less than 15%, and source stepping alone took 35,552. A .nodeset of every node from a solved point brought it to 5 iterations.
- A transient stopped, saved with snsave and resumed did not converge on resuming.

## Still open
About 25 CPU minutes must still come off on a day like this one, and about 60 on a day like that of 8db80fd. No single deck holds that much. The fresh operating points are the largest share that adds no information. By the counts above they come to roughly 10 to 15 CPU minutes across CI, an estimate: 24 a corner in the detector bench at about 2.6 s each, about ten whole-loop runs a corner in the loop bench at about 7.5 s each, and the pump bench's 67 DC sweeps a corner, whose 79,989 iterations at tt average about 1,200 a sweep over 3 to 15 points, so most of them are gmin stepping. A nodeset taken from each bench's own first operating point would remove most of that. It can settle a flop of the divider or detector in another state than gmin stepping does, so it must be checked case by case against the present figures. Beyond that, the loop bench's two check runs share their first eight cycles, and only a restart that ngspice can resume would share them.

CI on commit 609f0aa, with these decks, then failed at 225.9 CPU minutes. The round of cuts that followed is in `doc/failures/ci-cpu-minutes-host-speed.md`.
