# Model bench: the first plateau of the oscillator runs ended before the ring had started

## Symptom
On the repaired core's extraction at ss the model bench stopped with "0 edges are too few to give a
frequency" (`signoff sim signoff/tapro.toml model --corner ss`). Its two oscillator runs hold vctrl
at 0 V for the first 100 ns after en and then read the ring over the last 12 ns of that plateau, and
the ring's first rising edge on ph4 came 126 and 130 ns after en.

## Cause
The repaired bias follows its resistor through a gate line that a 1.2 Mohm divider charges, and the
band legs' fast start lets go some 275 to 300 ns after en (powerdown bench, release_ns). The ring now
starts later and reaches its frequency only as the fast start ends. At tt and ff the ring ran within
the 100 ns, but the powerdown bench at ff showed it still 4% slow at 100 ns, so those first plateaus
read a ring that was still speeding up.

## Fix
The first plateau lasts 400 ns, past the release at every corner. The loop bench's oscillator
presets use the same deck and follow it.
