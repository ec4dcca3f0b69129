# Oscillator bench: the operating point at ss and -40 C does not converge on the repaired band legs

## Symptom
With the band legs repaired for DR28 (the boost pair on its own node, parked at AVDD), the vco bench's
drift scans at -40 C at ss failed their operating point. Dynamic and true gmin stepping failed, source
stepping failed in some runs, and the run then crawled on. On the extraction at ss the plain deck had
written 14 of its 40 tables after about ten minutes, while the same deck with the shunt below had
finished and met every row (`signoff sim signoff/tapro.toml vco --corner ss` on both, side by side).
The deck of the drawn core before the repair already needed source stepping there.

## Cause
With the fast start released, the boost node sits at AVDD and every device on it, and on the node
between the boost diode and its switch, is off. At ss and -40 C those nodes see leakage of well under
a picoampere, and Newton's method has nothing to hold them. A lone operating point of the same
circuit converges by source stepping, but each of the bench's many tran runs repeats the search.

## Fix
The deck sets `.option rshunt=1e12`, a 1 Tohm shunt from every node to ground. It carries under
1.3 pA at AVDD, a thousand times less than the leakage that the filtered line is designed for, so no
figure depends on it. The circuit is left as it is.
