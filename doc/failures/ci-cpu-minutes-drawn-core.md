# CI over its CPU minutes with the drawn core in the benches

## Symptom
With the drawn core's folded extraction in every bench that holds it, CI on a clean clone of commit cde7071 ended with the sign-off runs at 234.0 CPU minutes against the limit of 200, and `.ci/run` failed. CI on commit 56b8c3b, with the schematics, had taken 180.3.

## Cause
Most of the rise came from the machine. Benches that hold no part of the drawn core took longer in wall time than in the run on 56b8c3b, with four runs at once in both:

| Bench at tt | Commit 56b8c3b | Commit cde7071 |
|---|---|---|
| detector | 9.8 min | 13.6 min |
| pump | 4.7 min | 5.6 min |
| divider | 4.0 min | 4.9 min |
| logic | 2.0 min | 4.0 min |
| loop's settling run, which holds no ring | 3.0 min | 4.0 min |

Outside CI, one plain ngspice deck of the ring took 32.2 s alone and 37 to 44 s with four copies at once, so runs side by side on this machine cost 15 to 40% more than alone, and the share moves from hour to hour. The model and loop benches, which hold the drawn core, rose by about 13% more than the others. The model bench printed model_minutes of 15.9 to 16.6 against 11.4 to 11.6.

## Fix
The model's block measurement, which the model bench runs at every corner, the loop bench at tt and the assist fault once more, carried eleven held pumps through the tap transient of 4.55 us and through an AC run that solved their operating point a second time. The pump currents now come from a deck of their own with the DC run alone, and the filter's admittances and the taps' steps from a deck without the pumps. At tt the two took 14.7 s of CPU against 120.5 s for the one deck, with the same pump currents to seven digits and the same filter and tap figures (plain ngspice runs of the decks outside the repository).

CI on a clean clone of commit 0149a13 then took 194.4 CPU minutes. That leaves 3% against the limit, less than the machine's own spread, so a busy hour can take a run of the same tree over it again.

CI on a clean clone of commit 3947cfe, whose benches and circuits are those of 0149a13, took 210.7 CPU minutes and failed on the limit, with every figure the same as before. The limit is therefore not met reliably yet. It needs a cut of about 30 to 40 CPU minutes that keeps every measurement as it is.
