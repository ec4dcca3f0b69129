# Loop bench: the whole transistor run outgrew 30 minutes

## Symptom

In CI on commit 1a250b7 the whole transistor loop took 35.9, 37.9 and 52.1 minutes of ngspice at ss, tt and ff, and the sign-off runs took 391.4 CPU minutes against CI's limit of 200. In CI on commit 8c3d28b the same runs had taken 15.6, 16.7 and 25.6 minutes.

## Cause

The deck had grown by only the ring's eight power-down devices, 676 to 684. `signoff sim signoff/tapro.toml loop --corner tt` run side by side on copies of commits 8c3d28b and 0e21d01 took 31.9 and 31.8 minutes for the whole run, so the machine that CI now runs on is about half as fast as the one behind the earlier figures, and the deck is not to blame. On this machine eight ngspice runs at once also take about 1.5 times the CPU time of one run alone (a 300 ns run of the oscillator core took 51 s alone, 55 to 69 s with four beside it and 77 to 84 s with eight), and the sign-off runs eight at once.

Of the loop deck's 684 devices, 272 were the eight load flops, although a flop that holds its data loads the clock only through its first clock inverter. The same eight flops were 69% of the vco deck's devices.

## Fix

Every corner now takes the specification's two-run pair, fixed in `signoff/tapro.toml`. The settling run keeps the reference buffer, detector, pump, filter and taps on transistors and puts a behavioural oscillator and divider in place of the rest (`benches/loop_settling.spice`). Its frequency is the parabola through three runs of the whole loop's own transistor oscillator, 60 mV apart about the lock voltage that the band curves give, and fb's phase is the integral of f/N against the ideal reference clock. The second run is ten reference cycles of the whole loop on transistors, started from the settling run's vctrl and zero with fb 100 ps later than the phase it settled at. It prints the ring cycles between fb edges and how much of the extra lag the loop takes back, and the power.

The load flops of the vco, supply, powerdown and divider benches and of the loop's transistor run are now `benches/flop_clock_pin.spice`, the flop's two clock inverters with the latch gates they drive as capacitors. A 600 MHz clock through 300 ohm drew the same charge each edge into one sg13g2_dfrbp_1 holding a 1, one holding a 0 and the stand-in, to 1 part in 10^5, with the same delay to within 1 fs.

The oscillator decks that measure the band curves for the model and the loop now take 50 steps a period of the fastest band that each deck holds, so the deck of bands 0 to 3 steps at 23 ps against 15 ps. At ss in `signoff sim` the model bench's rows moved by 0.3% at most (bandwidth_n10 2.7042 MHz against 2.7121 MHz in CI on commit db0bc9d). In CI on commit 56b8c3b, however, the counts from which the logic picks the pump trim crossed a code boundary at tt (N = 12, code 3 to 4) and ff (N = 8, 1 to 2, and N = 12, 3 to 2), so the model's rows there moved with the trim, within their limits (bandwidth_n8 at ff 1.861 MHz against 1.638 MHz in CI on commit 1a250b7, lock_time at tt 17.27 us against 17.91 us in CI on commit 1a250b7), and the loop at tt started from trim 4. The detector bench's 24 runs now step at most 50 ps, 55 steps a period of div456's fastest clock, which moved its mean currents at tt by 2.3% at most. `.ci/run` gives the sign-off four of the machine's cores, where the runs slow each other less.
