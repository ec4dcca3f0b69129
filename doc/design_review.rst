Design review of the Tapro plan
===============================

The plan was reviewed before design work by readers who had no part in it and who had only the
specification and the plan. They worked concrete cases through it at the worst corner and reported
only faults they could show. A second reading of the plan later added the cases DR9 to DR12. The
plan was fixed for each finding, and no limit was eased. The last column names the test or run that
covers the finding. Where that test belongs to a part not built yet, the finding stays listed in
``signoff/pending`` until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR1
     - serious
     - With band legs of a base plus 1, 2 and 4 units, the top band is (B + 7)/B times the bottom
       one. A 1.9:1 ring spread with Kvco/f = 0.42 /V needs B under 2.8 for coverage but B of 5 or
       more for the bands to overlap, so at a fast part N = 8 falls in a gap between band 0 and 1.
     - A base leg of 5 units, every leg mirrored from one tuning current, Kvco/f of 0.6 /V, and a
       beta-multiplier bias that holds the ring's corner spread near 1.45:1, with 15% kept for
       extraction.
     - Rows reach_400, reach_500 and reach_600 at tt, ss and ff (vco bench, which also prints Kvco/f
       and the frequency at 0.6 V in every band, with the corner spread in ``doc/datasheet.md``). The
       extracted ring is a later part.
   * - DR2
     - serious
     - A pump current taken from the beta multiplier makes Icp x R1 vary as 1/(mobility x R), by
       1.76 at ss and hot and 0.61 at ff and cold. The trim sees only Kvco/N, so the bandwidth
       spreads to 1.1 to 3.3 MHz and the margin falls to 54 degrees.
     - I0 = (AVDD/4)/Rref, forced across an rppd resistor by a small OTA in tapro_cp, and
       Icp = I0 x (6 + code). Icp x R1 is then a resistor ratio times AVDD, and AVDD cancels against
       the taps.
     - The pump current at each code is printed by the pfd bench (icp_ua_t0 to icp_ua_t7). The
       bandwidth and phase_margin rows need the model and stay pending.
   * - DR3
     - serious
     - On loss of reference the watchdog sent the sequencer to OFF, which dropped en and stopped the
       ring. fb stopped with it, so the watchdog never saw the reference return.
     - The watchdog clears lock and the pump enable only. en stays high, vctrl holds on C0 and the
       return of the reference releases the sequencer into BAND.
     - Logic bench case with the reference stopping in LOCKED, BAND and TRIM. Pending with the logic.
   * - DR4
     - serious
     - At lock the fb edge that advances the window count coincides with the reference edge that
       samples it, so counts read 31, 32 or 33 at random and lock chatters.
     - The count is captured on the falling edge of ref, and the watchdog samples the reference
       toggle on the falling edge of fb.
     - Logic bench case with fb within 50 ps of ref for 10,000 cycles. Pending with the logic.
   * - DR5
     - serious
     - A 3.5 us run is too short to show 50 settled cycles after a 1 ns step, and the eight load
       flops bring the loop to about 520 devices, which takes near 26 minutes a corner.
     - 0.5 ns of initial phase error, vctrl preset from the loop bench's own tuning sweep, and a
       4.5 us run. The run time is measured at tt first.
     - Rows lock_typical and lock (loop bench, which prints its run time and device count).
   * - DR6
     - moderate
     - The plan put the unity-gain crossover at 1.9 MHz. Read as the closed-loop -3 dB bandwidth,
       about 1.6 times the crossover at this margin, the typical part sits at 3.0 MHz.
     - The row is the closed-loop -3 dB bandwidth of the jitter transfer, centred at 1.9 MHz with
       the crossover at 1.27 MHz.
     - Row bandwidth, with the crossover printed beside it. Pending with the model.
   * - DR7
     - serious
     - The reset-free PFD has no overlap pulse, so near lock the pump sees a single pulse as wide as
       the phase error. At ss an inverter takes 30 to 55 ps, so a 10 ps pulse may never switch the
       pump, which is a dead zone.
     - Small pump switches driven straight from the PFD. The pulse transfer was measured at ss
       before the pump was sized.
     - Rows pfd_gain_near_zero at tt, ss and ff, and static_phase_error_mismatch (pfd bench).
   * - DR8
     - moderate
     - When the reference stops low at N = 12, DN stays high and the output runs about 20% slow,
       while lock stays high for 16 fb cycles and two synchroniser cycles.
     - The watchdog acts after two fb cycles while locked, eight elsewhere, and clears lock and the
       pump enable asynchronously.
     - Logic bench case: lock falls within three fb cycles of the last reference edge. Pending with
       the logic.
   * - DR9
     - serious
     - A band chosen at one temperature end may lock near 0.85 V. If the die then moves to the other
       end with the code held, Kvco/f = 0.6 /V leaves only 3% of frequency before 0.9 V and 6%
       before the pump's limit, and the plan budgets no drift at a fixed code. Every row still
       passes, because the vco bench picks the best band afresh at each corner.
     - The vco bench picks the band at -40 and at 125 C for each target and sweeps it at the other
       end with the code held. Its control voltage must stay within 0.3 to 0.9 V.
     - Rows band_drift_low and band_drift_high (vco bench). The high row is still missed at ss and
       listed, with its attempts in ``doc/attempts/band_drift.md``.
   * - DR10
     - serious
     - At N = 8 the target can fall midway between bands, and RELEASE leaves fb 4 to 8 MHz off the
       reference, far above the 1.27 MHz crossover, so the PFD must detect frequency. Nothing
       showed that the reset-free PFD does, since its bench covered only 200 ps of phase error and
       the loop starts at its lock voltage.
     - The pfd bench drives fb 20% above and below the reference with each N's fb duty cycle and
       requires the mean pump current to have the right sign. The model's PFD is to be built from
       these results.
     - Rows pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 (pfd bench). All three are
       missed and listed: the pump's switch dumps decide the sign, see ``doc/attempts/pfd_frequency.md``.
   * - DR11
     - serious
     - In BAND and TRIM fb is asynchronous to ref, so the falling-edge capture of a binary count can
       catch it changing, for example 143 to 144 read as 128. The trim then goes to its top code
       and the bandwidth rises to about 3.3 MHz with no error reported. RTL simulation changes all
       bits at once and never shows it.
     - The fb counter is gated off through a synchroniser and read only after it has stopped, or
       the count crosses in Gray code. The rule is in the description of the control logic.
     - Logic bench case and the crossing structure. Pending with the logic.
   * - DR12
     - moderate
     - If the reference returns at 40 MHz and then settles at 50 MHz, the chosen band needs about
       1.02 V at N = 12, beyond the pump's range. vctrl saturates, no window has an exact count, and
       the sequencer waits in ACQUIRE with lock low and no error.
     - ACQUIRE returns to BAND when lock has not risen within a fixed number of reference cycles.
       The rule is in the description of the control logic.
     - Logic bench case with a reference that changes frequency after the band search. Pending with
       the logic.
