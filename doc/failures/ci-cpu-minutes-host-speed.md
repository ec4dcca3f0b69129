# CI over its CPU minutes on a slow host

## Symptom
CI on commit 609f0aa failed because its sign-off runs took 225.9 CPU minutes against the limit of 200. Every row it judged was met or listed. Its decks were the same to the byte as those of commit 2689360, whose CI had passed at 192.4 CPU minutes, and of commit 8db80fd, whose CI took 235.2.

## Cause
The work itself had not grown. The host's speed moves it by about a fifth from one day to the next: three CI runs of the same decks took 235.2, 192.4 and 225.9 CPU minutes, and one of the decks before the last cuts 228.8 (`doc/failures/ci-cpu-minutes-pump-followers.md`). One detector case took 23.4 CPU s on the day of this note, against 30.1 s and 35.5 to 41.5 s on earlier days. Running more copies at once did not add to it here: three copies side by side took 24.2 CPU s each, while one alone took 27.1 s, with other simulations on the machine both times. The limit therefore has to hold for the work as the slow days measure it, and that work was 12 to 15% too large for the limit and about 28% too large for the 15% that CI should keep to spare.

Almost all of ngspice's time is spent evaluating devices, over 90% of it as matrix load time in every deck that was profiled. A whole-loop tuning run at tt took 6,014 Newton iterations for 1,439 time points, and a detector case 10,846 for 3,357. Looser tolerances and other solver settings cut that by 16% at most, and were not compared for their figures, so the work has to shrink by simulating less.

| Tried on one deck at tt | Newton iterations in the transient | ngspice's analysis time, s |
|---|---|---|
| loop tuning run as it is | 6,014 | 27.6 |
| reltol 2e-3 | 5,770 | 21.9 |
| vntol 1e-5 | 5,982 | 31.3 |
| abstol 1e-11 | 5,987 | 21.8 |
| vntol 1e-5, abstol 1e-11, chgtol 1e-13 | 5,603 | 24.8 |
| gear integration | 7,347 | 30.8 |
| KLU | 6,019 | 26.4 |

The times of these runs were taken with other simulations on the machine and scatter by more than the differences. The detector case took 10,846 iterations as it is and 9,111 with reltol 3e-3 and vntol 1e-5, 16% fewer. None of these settings was taken.

## Fix
Each bench was cut where it simulated time or operating points that no figure reads, with its figures compared at tt, ss and ff before and after. CPU seconds are from `signoff sim` of the old and new bench side by side, on the schematic, except the loop bench, whose new figures were compared with CI on commit 2689360.

| Bench | Change | CPU s at tt, ss and ff, old and new side by side | Figures |
|---|---|---|---|
| detector | each case's four start phases run as four beats of one run, with the div456 clock's low time stretched by a quarter step between beats, so 6 runs replace 24 and 18 operating points go | 523, 486, 515 to 438, 420, 438 | every sign row holds; mean currents within 1.4% at tt and ss and 3 to 7% at ff, where the old runs read the pump while it still settled from its operating point |
| pfd | a sweep phase held twice only where a figure reads it, 70 cycles in place of 82 | 44.8, 40.3, 39.2 to 37.7, 36.3, 34.6 | gain ratio within 0.015 and offset within 0.4 ps, and over the 10 mismatch samples within 0.022 and 0.7 ps |
| model | the timing deck holds each modulus for the fb periods it reads, 327 ns in place of 450 | 466, 430, 444 to 422, 400, 420 | fb's delays within 0.01 ps, a few figures in their last digit |
| divider | the first modulus change one N = 12 period earlier, and both runs stopped after the periods they read | 116, 136, 151 to 103, 122, 133 | four mean fb delays within 0.3 ps |
| vco | each run set by alter instead of alterparam and a reset | 224, 225, 218 to 205, 212, 203 | within what a 1 fs shift of the old deck's plateaus moves |
| loop | the three tuning runs read 15 to 30 ns instead of 15 to 45 ns, and the settling run at ff ends 2.4 us after its step, as at tt and ss | not run side by side; 19.4, 17.9 and 20.5 CPU minutes in CI on 2689360, and 13.7, 12.6 and 13.9 in signoff sim beside other runs on a faster day | every row met; the settled count at ff 76 against 125 cycles, check_flat_ps_per_cycle at most 0.40 |

The model bench's cut counts a fourth time in CI, where the fault assist_leg_length reruns it at tt, and the fault still fails its row (lock time 26.41 us against 20).

These were tried and not taken:
- The pump bench's DC sweeps as one sweep through all eight codes for each supply and side, so that each point starts from its neighbour's solution. Its DC Newton iterations fell only from 79,989 to 72,635 at tt, since points fail Newton from a neighbour's solution too and fall back to gmin stepping, and off_leak_na moved in its fourth digit.
- A sine for the detector bench's clock in place of its pulse. With no edge breakpoints a case took 12% fewer Newton iterations, and its mean current moved by 0.6%, but a sine can't carry the stretches between beats.
- The loop bench's lag check as the second static trial, which saves one run of 8 cycles a corner. The lag check then starts 15 ps from the settling run's phase rather than at the static lead, and its own flat trend read 0.903 ps a cycle at ff against the 1 ps of row loop_flat, with agreement_pct 10.9 there.
- Shorter oscillator plateaus in the model bench. Every plateau is still settling when its window opens.

## Result
CI on a clean clone of commit 8a58fb4, run alone by `.ci/run` with an empty HOME, passed with its sign-off runs at 132.7 CPU minutes, in 41 minutes of wall time. Every row it judged was met or listed. The machine ran fast that day, so the figure says little about the cuts by itself. The pump bench, whose deck did not change, took 8.1 CPU minutes against 12.5 in CI on commit 2689360.

| Bench | tt | ss | ff | All corners | CI on 2689360 |
|---|---|---|---|---|---|
| loop (bench_cpu_minutes) | 14.8 | 13.9 | 15.3 | 44.0 | 57.8 |
| model (model_minutes) | 6.97 | 6.50 | 7.09 | 20.6 | 29.4 |
| detector | 7.1 | 6.9 | 7.2 | 21.2 | 37.8 |
| vco | 3.1 | 3.1 | 3.2 | 9.4 | 12.2 |
| pump, unchanged | 2.6 | 2.6 | 2.9 | 8.1 | 12.5 |
| pfd, with the ten mismatch samples at tt | 0.7 | 0.6 | 0.6 | 8.0 | 12.4 |
| divider | 1.9 | 1.7 | 2.0 | 5.6 | 9.4 |

The single-deck benches are given by the wall minutes of their runs. The faults took 403 s of wall time against 523.

The side-by-side savings above, weighted by how CI on commit 2689360 split its 192.4 CPU minutes, come to about 7% of the work, with the loop bench's share taken from the time that its shortened runs no longer simulate, about 2 CPU minutes over its three corners. That is some 14 minutes on that day, and the same work would have taken about 178 minutes there. On a day like that of CI on commit 609f0aa it would take about 209, still over the limit. This is an estimate from the benches' own side-by-side runs, since no CI of the old decks ran on the day of this note.

## Still open
By that estimate the work must shrink by another 5 to 8% before CI passes on every day the host has shown (225.9 and 235.2 CPU minutes for the old work), and by about 20% before it keeps its 15% to spare on such days. No deck has that much left to cut without a change of method or of circuit. The largest shares left are these.
- The pump (177 devices) and div456 (142) hold most of the devices in the detector bench and in every run of the whole loop. A divider with fewer devices would cut those runs in proportion, but that is a change of design with its own benches.
- The detector bench could take a sine for its clock, which has no edge breakpoints and saved 12% of a case's Newton iterations, if the beats were moved by steps of the reference in place of the clock's stretches.
- The loop bench's lag check could serve as the second static trial if its lead were placed from the first trial's trend so that its own flat trend stays well under 1 ps a cycle at every corner.
- The pump bench's DC sweeps could start from a .nodeset of their own first point, set through parameters before one reset, which would leave out some of the gmin stepping of each fresh operating point.
