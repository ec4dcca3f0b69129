# Bias: the ring ran 59% faster from -40 to 125 C at a fixed band and vctrl

## Symptom
At tt, band 3 and vctrl = 0.6 V, the ring ran at 467, 578 and 744 MHz at -40, 27 and 125 C. A band
chosen at one end of the temperature range could not reach its target at the other end with vctrl
between 0.3 and 0.9 V. Kvco/f at 0.6 V also moved with temperature, from 0.83 /V at ff and -40 C to
0.44 /V at ss and 125 C.

## Cause
The offset current of the band legs was a copy of the beta multiplier, whose current rises as
mobility falls. It was about 70% of the tuning current at 0.6 V and rose by 80% over the range. The
V-to-I current also rises with temperature as the Vgs of its device falls, and the ring itself runs
about 9% faster at a fixed current when hot. Every term pushed the same way.

## Fix
The offset now comes from a Vgs/R cell in tapro_bias, whose current falls by about a quarter from
-40 to 125 C. The beta multiplier remains as the start-up of that cell and as the source of vbp. The
V-to-I resistor went from 150 to 160 squares to keep Kvco/f near 0.6 /V. In a short run with a
lumped output load, the same band at tt then ran at 581, 599 and 596 MHz at -40, 27 and 125 C. The
tuning current falls by 5% from cold to hot there, which the ring's own rise cancels.

The cancellation holds only near tt, because the ring's own temperature coefficient depends on
the process. In the vco bench at tt, f(3, 0.6 V) is 588, 604 and 601 MHz at -40, 27 and 125 C. At
ss the ring still runs about 15% faster hot than cold (band 0 at 0.6 V gives 325 MHz at -40 C and
376 MHz at 125 C), so a band chosen for 400 MHz at 125 C needs more than 0.9 V at -40 C. The
tuning current at ss is nearly flat over temperature, while the ring would need it to fall by about
12%. At ff the tuning current falls by 8% from cold to hot, where the ring needs it nearly flat.
The Vgs/R cell is less temperature dependent, relative to its current, where Vgs is high (ss), which
is the wrong way round for this ring.
