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
       and the frequency at 0.6 V in every band, with the corner spread in ``doc/datasheet.md``). On
       the drawn block, row extracted_reach_600 at tt, ss and ff in ``signoff/tapro_osc.toml`` on
       Magic's extraction of the ring, band legs and bias. The vco bench's reach rows run on the same
       extraction, its fingers folded as ``doc/failures/extraction-in-benches.md`` explains.
   * - DR2
     - serious
     - A pump current taken from the beta multiplier makes Icp x R1 vary as 1/(mobility x R), by
       1.76 at ss and hot and 0.61 at ff and cold. The trim sees only Kvco/N, so the bandwidth
       spreads to 1.1 to 3.3 MHz and the margin falls to 54 degrees.
     - I0 = (AVDD/4)/Rref, forced across an rppd resistor by a small OTA in tapro_cp, and
       Icp = I0 x (6 + code). Icp x R1 is then a resistor ratio times AVDD, and AVDD cancels against
       the taps.
     - The pump current at each code is printed by the pump bench (icp_ua_t0 to icp_ua_t7). Rows
       bandwidth and phase_margin, and bandwidth_n8 to phase_margin_n12, from the model bench at tt,
       ss and ff, which measures the pump at every code at that corner.
   * - DR3
     - serious
     - On loss of reference the watchdog sent the sequencer to OFF, which dropped en and stopped the
       ring. fb stopped with it, so the watchdog never saw the reference return.
     - The watchdog clears lock and the pump enable only. en stays high, vctrl holds on C0 and the
       return of the reference releases the sequencer into BAND.
     - Logic bench cases reference_stop_locked, reference_stop_band and reference_stop_trim.
   * - DR4
     - serious
     - At lock the fb edge that advances the window count coincides with the reference edge that
       samples it, so counts read 31, 32 or 33 at random and lock chatters.
     - The count is captured on the falling edge of ref, and the watchdog samples the reference
       toggle on the falling edge of fb.
     - Logic bench case fb_within_50ps (10,000 cycles), and the crossing in
       ``rtl/tapro_fb_counter.sv``.
   * - DR5
     - serious
     - A 3.5 us run is too short to show 50 settled cycles after a 1 ns step, and the eight load
       flops bring the loop to about 520 devices, which takes near 26 minutes a corner.
     - 0.5 ns of initial phase error, vctrl preset from the loop bench's own tuning sweep, and a
       4.5 us run. The run time is measured at tt first.
     - Rows lock_typical and lock (loop bench, which prints its run times and device count). Since
       the whole run outgrew 30 minutes, they are counted in the settling run of the two-run pair,
       and rows loop_count and loop_correction hold the ten cycles on transistors.
   * - DR6
     - moderate
     - The plan put the unity-gain crossover at 1.9 MHz. Read as the closed-loop -3 dB bandwidth,
       about 1.6 times the crossover at this margin, the typical part sits at 3.0 MHz.
     - The row is the closed-loop -3 dB bandwidth of the jitter transfer, centred at 1.9 MHz with
       the crossover at 1.27 MHz.
     - Row bandwidth, with the crossover printed beside it by the model bench.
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
     - Logic bench case lock_drop_time: lock falls within three fb cycles of the last reference
       edge.
   * - DR9
     - serious
     - A band chosen at one temperature end may lock near 0.85 V. If the die then moves to the other
       end with the code held, Kvco/f = 0.6 /V leaves only 3% of frequency before 0.9 V and 6%
       before the pump's limit, and the plan budgets no drift at a fixed code. Every row still
       passes, because the vco bench picks the best band afresh at each corner.
     - The vco bench picks the band at -40 and at 125 C for each target and sweeps it at the other
       end with the code held. Its control voltage must stay within 0.3 to 0.9 V.
     - Rows band_drift_low and band_drift_high (vco bench), met at tt, ss and ff on the drawn core's
       extraction. On the schematics the high row was missed at ss, and its attempts are in
       ``doc/attempts/band_drift.md``.
   * - DR10
     - serious
     - At N = 8 the target can fall midway between bands, and RELEASE leaves fb 4 to 8 MHz off the
       reference, far above the 1.27 MHz crossover, so the PFD must detect frequency. Nothing
       showed that the reset-free PFD does, since its bench covered only 200 ps of phase error and
       the loop starts at its lock voltage.
     - The pfd bench drives fb 20% above and below the reference with each N's fb duty cycle and
       requires the mean pump current to have the right sign. The model's PFD is to be built from
       these results.
     - Rows pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 (detector bench), met at tt,
       ss and ff once fb was made 50% at every N (DR14, ``doc/attempts/pfd_frequency.md``).
   * - DR11
     - serious
     - In BAND and TRIM fb is asynchronous to ref, so the falling-edge capture of a binary count can
       catch it changing, for example 143 to 144 read as 128. The trim then goes to its top code
       and the bandwidth rises to about 3.3 MHz with no error reported. RTL simulation changes all
       bits at once and never shows it.
     - The fb counter is gated off through a synchroniser and read only after it has stopped, or
       the count crosses in Gray code. The rule is in the description of the control logic.
     - Logic bench case count_on_carry (143 to 144). The count crosses in Gray code, which a
       zero-delay simulation cannot show, so the structure in ``rtl/tapro_fb_counter.sv`` is read
       for it.
   * - DR12
     - moderate
     - If the reference returns at 40 MHz and then settles at 50 MHz, the chosen band needs about
       1.02 V at N = 12, beyond the pump's range. vctrl saturates, no window has an exact count, and
       the sequencer waits in ACQUIRE with lock low and no error.
     - ACQUIRE returns to BAND when lock has not risen within a fixed number of reference cycles.
       The rule is in the description of the control logic.
     - Logic bench cases reference_frequency_change and acquire_timeout.

Review of the first loop
------------------------

The first transistor loop locked at tt, ss and ff, and its benches showed faults that the plan had
not seen. The plan was changed for each finding below and the change was read once more against the
specification. The pump's replica amplifier (see DR13) and the larger bleed (see DR15) were added
while the pump and the model were built, and their reading is in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR13
     - serious
     - The pump's switches sat between its current legs and vctrl, and each leg node rested at a
       rail while open. A 10 ps pulse moved 0.88 fC and a 100 ps pulse 15.6 fC at 12.9 uA, so the
       gain near lock was five to nine times Icp, with a crossover of 5 to 9 MHz and 10 to 38
       degrees of margin.
     - A switched-source pump. Each side has one output device with its drain on vctrl and a switch
       in its source, clamped to its own bias line while open, and the trim sits on the static
       reference branch. A replica of both outputs and a small amplifier hold the up current to the
       dn current over the whole vctrl range.
     - Rows pump_slope_up, pump_slope_dn, pump_q0_up and pump_match at tt, ss and ff (pump bench),
       and bandwidth and phase_margin from the model built on the measured transfer
       (``doc/failures/cp-charge-sharing.md``).
   * - DR14
     - serious
     - The detector sets UP only while fb is low and DN only while the reference is low. With fb
       high for 3 of 5 or 4 of 6 cycles, neither fires over part of the beat, so the mean pump
       current was a discharge whether fb was fast or slow at N = 12.
     - fb is high for half its period at every N, the divide-by-5 adding half an input cycle from a
       latch on the falling clock edge. The frequency runs average over whole beats with fb from the
       divider chain.
     - Rows div456_duty_n8, div456_duty_n10 and div456_duty_n12 (divider bench), and
       pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 at tt, ss and ff (detector bench).
       The event simulation ``tapro/detector_events.py`` and ``doc/attempts/pfd_frequency.md`` hold
       the evidence.
   * - DR15
     - serious
     - Near lock only one switch fires a cycle, so a fixed charge Q0 of the pulse's sign acts as a
       bang-bang term, 6.6 times Icp at 5 ps of error with Q0 = 0.3 fC.
     - A DN bleed while pump_en is high, so every cycle near lock carries an UP pulse and Q0 keeps
       one sign. The plan's Icp/250 parked the loop at 25 to 45 ps, where the detector's UP pulse is
       about 45 ps wider than the phase and the pump gives 1.25 to 2.56 times Icp per unit phase,
       which put the bandwidth at up to 5 MHz in the model. The bleed is therefore Icp/125, which
       parks the loop near 90 ps with about Icp per unit phase (``doc/attempts/bandwidth.md``).
     - Rows pump_q0_up (pump bench), static_phase_error and reference_spur (loop bench), and the
       bandwidth row measured in the model with 15 ps of reference phase modulation.
   * - DR16
     - serious
     - The pump's bias lines were parked at the rails by pump_en and took 1.5 to 3 us to come up,
       while the loop bench made its phase step 1 ns after pump_en with DN already set.
     - The pump's reference branch runs with en, and pump_en gates only the switches and the bleed.
       The loop bench runs the reference from the start and enables the pump a quarter period
       before the step.
     - Row pump_start (pump bench), and the loop bench's step response compared with the model in
       row model_agreement.
   * - DR17
     - serious
     - ASSIST as first planned moved the frequency 0.4% a cycle and needed over 340 cycles in the
       worst case, and its 512-cycle timeout counted from ASSIST then fired before lock for ever.
     - Assist legs of about 4 x Icp into C0, a bounded feed-forward from the trim counts,
       corrections scaled by the measured response, the timeout counted from ACQUIRE, and cal_error
       after eight counts that miss.
     - Logic bench cases band0_fast_n8, assist_correction, acquire_timeout and
       cal_assist_runs_out, and the rows lock_time and lock_time_n8 to lock_time_n12 (model bench).
   * - DR18
     - serious
     - With trim_override set TRIM was skipped, KVCO read 0 and the sequencer retried for ever.
     - TRIM still makes its two counts under the override and skips only the choice of code, and
       ASSIST scales its feed-forward by the forced code.
     - Logic bench cases trim_override_0 to trim_override_7.
   * - DR19
     - serious
     - The ring's supply coefficient is +218 MHz/V at ss in band 3 at 0.6 V, 11.6 ps of edge
       deviation against the 12 ps row and more at 600 MHz.
     - The supply bench found the term at 100 MHz much larger than the static one, about +465 MHz/V
       in phase at ss, because the PMOS gate lines pt and vp lag AVDD and tune picks up the ripple.
       Capacitors of cap_cmim from pt and vp to avdd and from tune to vss met the row at every
       corner (3.78, 7.35 and 8.86 ps at tt, ss and ff on commit 6caa395), but they slowed the path
       from vctrl to tune so much that the vco bench's plateaus no longer settled at ss, and they
       were taken out again. With the capacitors on vp and tune alone the row was met (7.23, 8.77
       and 5.37 ps), but the vco bench at ss still saw unsettled plateaus and read band_drift_low
       0.2834 V, so those were taken out as well. The failure note on supply ripple and the
       attempts at the supply edge deviation row give the runs. What remains is a choice between
       such capacitors, with longer vco plateaus and the loop's lower margin accepted, and the
       local regulator that the plan keeps as the fallback.
     - Row supply_edge_deviation (supply bench), missed and listed in ``signoff/pending``. With
       ``signoff sim signoff/tapro.toml supply --corner C`` on commit b6a47e8 (schematic) it reads
       26.02, 25.61 and 22.56 ps at tt, ss and ff.
   * - DR20
     - moderate
     - The whole transistor loop took 26 to 28.5 minutes a corner for 4.5 us, near the 30 minutes
       above which two runs may serve, and CI's 160 CPU minutes left little room on 2 cores.
     - The whole loop was first kept at every corner, shortened to what the repaired loop needs to
       settle within 10 ps for 50 cycles. On a slower machine it then took 36 to 52 minutes a
       corner in CI, so every corner now takes the two-run pair, fixed in ``signoff/tapro.toml``:
       the settling run with the oscillator and dividers behavioural, fitted at the corner to the
       whole loop's own transistor ring, and ten reference cycles of the whole loop on
       transistors from its lock. The load flops of the benches are their clock inverters alone.
       Each run prints its minutes and ``.ci/run`` prints the CPU minutes of its sign-off runs and
       fails above 200.
     - Rows lock_typical and lock on the settling run, loop_count and loop_correction on the
       transistor run, with settling_run_minutes, check_run_minutes and devices printed by the
       loop bench, and the CPU total printed by ``.ci/run``, 194.4 CPU minutes in CI on commit
       0149a13 with the drawn core's extraction in every bench that holds it, and 228.8 in CI on
       commit 0f15968, over the limit since the pump's rest followers
       (``doc/failures/ci-cpu-minutes-pump-followers.md``).
   * - DR21
     - moderate
     - The taps charged C0 through R1 and took about 4 us to settle within 6 mV, twice in TRIM.
     - The taps also switch onto the filter's zero node, so C0 charges through the tap alone.
     - Row taps_settle at tt, ss and ff (taps bench), and lock_time in the model.

Review of the pump, the transistor check and the model
------------------------------------------------------

The pump's replica amplifier and the bleed of Icp/125, which DR13 and DR15 brought in, were read
against the specification after the first loop landed. The replica loop has at least 51.7 degrees
of margin and starts the right way, its noise in the UP current is about 0.05 ps, and the bleed
leaves 100 to 143 ps of static phase error and a spur of -50 to -57 dBc at the lock point. That
reading also found the faults below. Three lay between the blocks and their benches, and each is
fixed and now has a row that would have caught it. Two lay in the drawn oscillator core, whose jitter
estimate and supply edge deviation were five and three times their limits. The arithmetic of the
jitter budget was read and found sound (one-sided spectra, units and shaping), so those figures are
the circuit's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR22
     - serious
     - With both switches open each pump output's source was clamped to its own gate line, so below
       vbn the NMOS outputs and above vbpu the PMOS outputs conducted backwards into the filter,
       the assist legs on zero most of all. At ss, code 5 and AVDD 1.14 V the open pump put
       +788 nA into the filter at 0.30 V and -473 nA at 0.90 V against a bleed of -89 nA, and it
       leaked +0.87 uA with pump_en low. After a temperature swing the loop locks at 0.367 or
       0.841 V at ss, where the static phase error would reach 200 to 700 ps.
     - The assist legs are switched at their gates. An open main source rests at the lower of vbn
       and vctrl on the DN side and the higher of vbpu and vctrl on the UP side, from followers,
       so beyond the gate lines the open output has no drain voltage. The bleed is a
       weak-inversion copy steered between vctrl and avdd (``doc/failures/pump-open-outputs.md``).
     - Rows pump_open_bleed and pump_off_leak at tt, ss and ff (pump bench, every code, AVDD 1.14
       and 1.26 V, vctrl 0.25 to 0.95 V), with the pump rows that held before.
   * - DR23
     - serious
     - The jitter estimate was 59 to 64 ps against 12 ps. Every device that set the tuning current
       was common to all five stages, so its flicker noise was frequency noise, and each was a
       mirror input of 1 to 13 um2 driving 4 to 40 times its area. With 6.1 GHz/V at the tune node
       that gave about 245 Hz/sqrt(Hz) of frequency noise at 300 kHz. The ring alone reached only
       -89.5 dBc/Hz at 1 MHz, and the PLL used 1.2 mW of its 14 mW.
     - The band's fixed current comes from a static line filtered to 10 kHz or lower, and the
       V-to-I from vctrl adds its current downstream of the filter, so no filter sits on a line
       that carries tuning. The remaining mirrors have gate area, low gm/I or degeneration and
       ratios of 1:4 at most, at a larger current. The budget is 5 ps for the ring's devices, 5 ps
       for the tuning chain and 3 ps for the pump, R1 and the reference together.
     - Rows jitter and jitter_stretch at tt, ss and ff on the extraction (model bench, which prints
       each source's share), with the attempts in ``doc/attempts/jitter.md``.
   * - DR24
     - serious
     - The supply term at 100 MHz was +591 to +635 MHz/V on the extraction, 33 to 35 ps of edge
       deviation against 12 ps. The PMOS gate lines hung from AVDD on 10 and 40 uA with poles near
       30 to 40 MHz, so at 100 MHz they followed AVDD only through capacitive division. The
       capacitors that met the row on the schematic slowed the same weak lines that carry the
       tuning, past what the vco bench's fixed plateaus waited for.
     - Each gate line is referred to the rail of its sources and stiffened by the larger currents
       of DR23, so the pole from vctrl to the ring's frequency stays at 20 MHz or more. A local
       regulator for the ring stays the fallback. The vco bench measures each plateau settled
       instead of waiting a fixed time.
     - Row supply_edge_deviation at tt, ss and ff on the extraction (supply bench), and rows of our
       own supply_term (within 150 MHz/V either way, supply bench) and tuning_pole (at least 20
       MHz, loop bench), with the attempts in ``doc/attempts/supply_edge_deviation.md``.
   * - DR25
     - serious
     - The transistor check started cold from the settling run's vctrl with the pump off through
       the pre-roll. A frequency offset of 0.05% between the behavioural fit and the transistor
       ring moves fb by 100 ps in 200 ns, as much as the step, so loop_correction passed a fast
       ring and failed a slow one whatever the loop did, and fb_count = 12 holds locked or not.
     - The check starts at vctrl corrected by one transistor run of the ring, with the pump on from
       the start and the reference at the transistor loop's own static phase, found by two short
       trial runs. It takes a step of +100 ps in one run and -100 ps in another, each after six
       flat cycles (``doc/failures/loop-check-start.md``).
     - Rows loop_flat, loop_correction, loop_lead_correction and loop_count at tt, ss and ff (loop
       bench).
   * - DR26
     - serious
     - The model carried the bleed as a constant and nothing with pump_en low, so it could not show
       the leak of DR22, and it was compared with the loop at tt alone, against the settling run
       whose oscillator answers vctrl at once. The last comparisons with the whole transistor loop
       had missed at ss and ff.
     - The model carries the open pump's measured static currents into vctrl and zero as tables of
       vctrl at every code, with pump_en high and low, and the ring's measured lag from vctrl to
       frequency where the loop bench compares it. The loop bench compares the model with both
       steps of the transistor check at every corner, from the blocks measured near lock
       (``doc/failures/model-pump-static-current.md``, ``doc/attempts/model_agreement.md``).
     - Rows model_static_phase_error (model bench, lock voltages 0.3 to 0.9 V) and
       model_agreement at tt, ss and ff (loop bench).

Review of the redesigned oscillator core before it is drawn
-----------------------------------------------------------

The ring, band legs and bias redesigned for DR23 and DR24 were read before they were drawn, with
short DC and transient decks of the cells. The five faults below were found in the schematics. Each
was repaired on the schematic before the cells were redrawn, so that nothing had to be drawn twice.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR27
     - serious
     - pv sat one PMOS Vgs below AVDD, so the V-to-I's NMOS left saturation once vctrl passed about
       0.65 to 0.8 V. In band 7 at ss, 125 C and 1.14 V the tune current's relative slope fell from
       0.59 /V at 0.55 V to 0.13 /V at 0.88 V. The trim's secant over 0.3 to 0.9 V then overstated
       the gain at high lock points, and in triode the V-to-I followed AVDD.
     - The V-to-I's PMOS diode and legs are three times as wide at the same length, so pv sits 0.10
       to 0.19 V higher. The NMOS now stays saturated to 0.80 to 0.91 V, and the local gain from
       0.35 to 0.85 V stays within 0.86 to 1.10 of the secant at 125 C. At ss and -40 C it falls to
       0.56 at 0.35 V, where the NMOS is near its threshold
       (``doc/failures/bands-vto-i-saturation.md``).
     - Rows of our own drift_bandwidth_low, drift_bandwidth_high and drift_phase_margin (model
       bench, band and trim chosen at one temperature end and the loop locked at the other). The
       vco bench's rows of the local gain over the trim's secant are listed in ``signoff/pending``
       until the deck that measures their curves fits CI's time.
   * - DR28
     - serious
     - Once the fast start let go, its 336 um boost NMOS leaked 11 to 21 uA out of the reference
       diode at ff and 125 C, and devices driven by en at DVDD level leaked into the filtered line.
       The line then moved by 26 to 40 mV over 12 to 20 us, the ring by -12 to +8%, through the band
       search, both trim counts and ASSIST. No bench ran past 190 ns after en.
     - The boost pair sits on its own node, joined to the reference only while the fast start runs
       and parked at AVDD after it. No device gated at DVDD level touches the filtered line or the
       tuning current (``doc/failures/bands-fast-start-leakage.md``).
     - Row of our own first_count_frequency (powerdown bench run on to the settled ring, at both
       temperature ends and with AVDD and DVDD at opposite ends of their range).
   * - DR29
     - serious
     - The timer crossed the release's threshold at about 1.3 mV/ns, so 10 mV of ripple at 100 MHz
       made the fast start fire again and left the static line 31 mV high for about 20 us.
     - The release has hysteresis, so it fires once per enable and en rising still starts it
       (``doc/failures/bands-release-double-fire.md``).
     - Row of our own fast_pulses (powerdown bench, 10 mV at 100 MHz on AVDD through the release).
   * - DR30
     - moderate
     - Xm subtracted a MOS-defined current from a resistor-defined one, so the reference current
       spanned about 29 to 86 uA at -40 C between ff devices with slow passives and ss devices with
       fast ones, against the plan's 1.45:1.
     - Apart from a small share of the beta multiplier, every current into the reference diode is
       a copy of the resistor-defined cell, and a PMOS pair splits one more copy between the
       reference and vss, so the reference follows the resistor at the crossings
       (``doc/failures/bias-crossing-spread.md``).
     - The oscillator bench run once at the two crossings, outside CI, with reach and Kvco/f
       recorded with its command in the failure note.
   * - DR31
     - moderate
     - With the PMOS side starved four times lighter, ph4 rises fast and falls slowly, and the
       buffer's input threshold turned that into a clkout duty near 44%, 90 ps at 600 MHz for a DDR
       serializer.
     - The buffer's input threshold is set for 50% at tt with the ring as drawn, and the supply
       term is re-centred after it (``doc/failures/buffer-output-duty.md``).
     - Row no_glitch at tt, ss and ff, and the buffer bench's duty_cycle row once that bench is
       built.
