# Attempts at the band drift rows

The rows band_drift_low (at least 0.3 V) and band_drift_high (at most 0.9 V) hold the control voltage for 400, 500 and 600 MHz when the band is chosen at one end of the temperature range and kept at the other. All figures are from the vco bench on the schematic.

| Attempt | Change | drift_vctrl_min_v and drift_vctrl_max_v at tt, ss and ff |
|---|---|---|
| 1 | first cut: the band offset current copied from the beta multiplier, which rises by 80% from -40 to 125 C | not measured by the bench then; band 3 at 0.6 V and tt ran at 467, 578 and 744 MHz at -40, 27 and 125 C, far outside the window |
| 2 | the offset from a Vgs/R cell whose current falls with temperature, V-to-I resistor at 160 squares | 0.492 and 0.725 V at tt, 0.347 and 1.104 V at ss, 0.429 and 0.741 V at ff |

At ss the ring itself still runs about 15% faster hot than cold at one tuning current, while the Vgs/R current falls least there, so band 0 chosen at 125 C for 400 MHz needs 1.10 V at -40 C. At ff the drift runs the other way by about 10% and stays inside the window. A fix needs an offset current whose temperature slope follows the process the other way, which has not been tried yet.
