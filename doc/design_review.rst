.. ---------------------------------------------------------------------------
.. design_review.rst      review cases of the Ikadro plan
.. ---------------------------------------------------------------------------

Ikadro design review
====================

1 Review cases
--------------

The plan was reviewed twice before design work by reviewers who had only the specification and the plan, and again after the first transistor loop against its netlists, decks and runs (cases RV-1 to RV-13), after the model, corner and logic landings (cases RV-14 to RV-29), and after the flow, fault and repair landings, with a reading of the plan's work beyond the specification (cases RV-30 to RV-42). The table below holds every case that applies to the design, its severity, the fix taken into the plan or the design, and the test or run that covers it. A case marked "not yet run" has its reason in the same cell, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A mid-bin target leaves a dead zone one TDC step wide, so the locked phase wanders across 31 ps (about 9 ps rms).
     - high
     - The target is a sampler threshold and the error takes the odd half-step values, so the loop dithers about one threshold.
     - ``phase_decode`` unit test (every bin against every target); ``phase_loop`` testbench at a fine fraction of 0.5; the hand-over sweep of the ``logic`` testbench, which retargets the nearest threshold from every start phase; the ``model`` bench's jitter row at tt.
   * - DR-2
     - The first gains gave 8.7 MHz and 1.34 dB at nominal gain, and missed bandwidth or peaking at a 25 % gain error.
     - high
     - Kp of 0.115 DCO cycle a cycle of error and Ki of Kp/64 on the discrete-time loop, in Q4.12 fixed point.
     - ``pi_filter`` unit test; the bandwidth and peaking rows of the ``model`` bench at N = 8, 12 and 16 after the gain trim, at every corner; the trim cases of the ``logic`` testbench with the DCO gain 40 % off.
   * - DR-3
     - A ±32 code trim over 16 cycles in whole counts errs by up to ±49 % at N = 8.
     - medium
     - The trim reads the total phase over 32 cycles about the code in use.
     - ``logic`` testbench: the trim at N = 8 with the DCO gain 40 % low and 40 % high, on the DCO table of every corner, must land within 15 %.
   * - DR-4
     - Four same-sign errors over one step tripped the selector on 42 to 48 % of ordinary hand-overs.
     - high
     - The selector also needs growth, is blanked for 24 cycles, and the hand-over retargets the nearest threshold.
     - ``logic`` testbench: a hand-over sweep of the start phase over ±4 steps with no frequency error (no trip, locks) and with a 20 MHz error (one trip, then lock), at N = 8 and 16 on every corner's table; the ``model`` bench's relock row over all 72 moves.
   * - DR-5
     - The band search kept bands that could not reach the target, and band steps inside the phase loop gave false locks.
     - high
     - One more step on the neighbouring band, run-out at the fine rail, band changes only in the frequency loop, writes through a move.
     - ``logic`` testbench: targets 6, 7 and 8 % below a band centre, a band step at each fine rail, a BAND write while locked, and start errors of 33, 56, 83 and 125 MHz of both signs at N = 8, 12 and 16, on every corner's table.
   * - DR-6
     - A twisted ring of eight inverters enabled from equal sides latches, and a noiseless run never leaves the latch.
     - high
     - The disabled ring is held differential (``p0`` low, ``p4`` high), and the sequencer checks the count after enable.
     - ``dco`` bench, which starts every run from the disabled ring with no initial condition, at every corner in CI.
   * - DR-7
     - A ±25 % spread on a 1.5 to 5.5 GHz ring leaves 3 to 6 % margin, and a resistor-mirrored DAC loses the band overlap at ss.
     - high
     - Range set from the corner runs, 128 bands with steps of at most 5 % (RV-1), and a DAC whose full scale follows the ring's own current.
     - ``dco`` rows at every corner in CI, and the crossing runs recorded in ``doc/failures.md`` (section 3.7).
   * - DR-8
     - 300 ns of about 500 BSIM-CMG devices passes 30 minutes a corner.
     - medium
     - The cost is projected from the run itself. The two-run method cost more than the whole run (RV-13), so CI takes the whole transistor run cut to 48 reference cycles after the step, and the 300 ns run is a make target.
     - ``loop`` bench figures ``loop_cpu_s``, ``transistor_cpu_s_per_ns`` and ``projected_full_min``, the recorded ``make loop-full`` run, and the CI time printed by ``.ci/run``.
   * - R2-1
     - Near the counter's edge a count and a three-bit phase cannot give the total phase, so one slip is a 20 % trim error at N = 8.
     - medium
     - The counter delivers ``half``, a flop on the opposite DCO edge, and ``phase_decode`` takes the total phase nearest the coarse estimate.
     - ``counter`` bench (``half_errors`` and ``count_errors`` at every corner), the ``phase_decode`` sweep of count and half, and the ``logic`` testbench's total phase across counter edges on the model, whose counter takes the retimer point and load delay measured by the ``model`` bench at each corner.
   * - R2-2
     - Wrapped errors never show four growing values, so a 60 MHz supply step slips the loop while STATUS reports lock.
     - high
     - Errors are unwrapped beyond ±7/2 before the test, and growth means never smaller and larger overall.
     - The rule was replaced by the unwrapped drift of RV-7. ``logic`` testbench: a 60 MHz step in lock must trip the selector, clear the lock flag within two DCO cycles of slip and flag loss of lock, at every corner.
   * - R2-3
     - After calibration a BAND write that disables the needed bands is never reported as run-out.
     - medium
     - Every move checks the stored band against the enabled bands, and ``freq_loop`` reports run-out beyond the last enabled band.
     - ``logic`` testbench: a BAND write after calibration with the top enabled band three below the band in use must report run-out and never lock, at every corner.
   * - RV-1
     - The dco bench gives 3.94 GHz at the top band at ss and stops early at ff, and covering 1.8 to 4.4 GHz everywhere needs a 6.9 to 1 range that 64 bands of 5 % cannot span.
     - high
     - A 128-band bank (band[6:0]) with a top step of at most 5 % and a fine range of at least 1.55 steps at every corner, on a ring scaled twelve times in width.
     - ``dco`` bench at tt, ss and ff (dco_low, dco_high, band_overlap). Short sweep: tt 0.928 to 6.85 GHz, ss 0.517 to 4.48 GHz, least overlap 55.4 % (tt) and 47.9 % (ss), largest step 4.14 % (tt) and 4.96 % (ss). The crossings are listed in ``doc/failures.md``.
   * - RV-2
     - The 0.11 mW ring gives about −80 dBc/Hz at 1 MHz, about 3 ps rms from the DCO alone against its 1.5 ps share.
     - high
     - The ring scaled in width to about 1 to 1.5 mW, and a ``noise`` bench from the impulse sensitivity function and ``.noise``.
     - ``noise`` bench at tt (``make noise``): −93.0 dBc/Hz at 1 MHz from 4.0 GHz at 1.54 mW of top-level power, with the share of each device group, and the phase-noise PNG. The jitter row waits for the model.
   * - RV-3
     - The whole transistor run refined its preset at a 4 ps step and settled at 5 ps, so the ring ran about 5 MHz off and the phase held at −70 ps.
     - high
     - Every deck of one loop run, walks included, uses one largest step, and a collapse starts the whole sequence again at a smaller step.
     - ``loop`` bench at tt, ss and ff (lock_typical, lock_corners), which prints ``step_ps``: every deck ran at 4 ps at every corner. The ring's frequency against the largest step is recorded by the ``steps`` bench (``make steps``) in ``doc/failures.md``, section 1.9.
   * - RV-4
     - The dco bench holds its samplers in precharge, so its preset for 4.0 GHz is 17 codes off the loop's own.
     - medium
     - The dco bench instantiates the top level, so its phase nets carry exactly the loop's loads, and its samplers decide at every 250 MHz reference edge.
     - ``dco`` bench on the top level with ``ref_in`` at 250 MHz. The ``loop`` bench prints the first walk's offset (``preset_offset0_mhz``).
   * - RV-5
     - The dco bench stops 27 ns into its sweep at ff, and the loop's walks at ff stop at every step tried.
     - medium
     - The cause was found in the decks. At ff the receiver's output edge is faster than a 4 ps step, and the samplers' first decision on it collapsed the step, so ``ref_in`` carries breakpoints along its edges. Ideal sources on the kit buffers' inputs stalled the step too, so every logic-side input is driven through 100 Ω.
     - ``dco``, ``phases`` and ``loop`` benches completing at ff at a 4 ps largest step (``doc/failures.md``, section 1.8).
   * - RV-6
     - The band search visits up to about 5 GHz, and a TSPC counter that miscounts there sends the search the wrong way.
     - medium
     - The counter counts right at every corner up to 6.6 GHz or the DCO's top frequency there.
     - ``counter`` bench at tt, ss and ff at 6.625 GHz (5.625 GHz at ss, whose limit is about 6.4 GHz against a 4.48 GHz top band) and at 0.6 GHz, every count right.
   * - RV-7
     - Above one step the detector gives only 3/2, 5/2 and 7/2 steps, so the growth rule is dead, and read as "never shrinking" it trips under the bandwidth stimulus.
     - high
     - The selector hands back when the unwrapped error stays beyond ±4 steps for four samples.
     - ``loop_select`` unit test and the ``logic`` testbench: the bandwidth stimulus (two steps peak at 4, 5.5 and 7 MHz) and the ±62.5 ps step must not trip the selector, and ±20 and ±60 MHz steps must, at every corner.
   * - RV-8
     - A model started from an exact preset gives 56 to 88 ns of settling, but 104 ns at 1 MHz off, so a 20 % agreement needs the transistor deck's own preset error.
     - high
     - The model starts from the preset error, phase and fine fraction of the transistor deck's own walk, and both figures are averaged over one limit cycle.
     - ``loop`` bench at every corner: after the whole transistor run, the model repeats it from the last walk's frequency offset, the deck's own DCO gain, the measured start error and the same register writes, and ``agreemeas`` averages both over one limit cycle. agree_settling is met at every corner. agree_overshoot stays open after three recorded attempts, because the averaged transistor overshoot is 0.03 to 0.6 % of the step (``doc/failures.md``, section 4.5).
   * - RV-9
     - Both fine ends of 128 bands, each from a disabled ring, cost about 2.5 hours a corner.
     - high
     - One continuous run for each fine end, stepping the band once a reference cycle. CI sweeps a short list of bands (the range ends, the top step and both sides of the two upper carries), and ``DCO_SWEEP=full`` sweeps every band that reaches 1.8 to 4.4 GHz.
     - The ``dco`` bench prints ``cpu_s`` at every corner, and ``.ci/run`` prints the CI time.
   * - RV-10
     - The count is loaded one to two DCO periods after the reference edge and read 2 ns later, which collide near 0.5 to 1.05 GHz.
     - medium
     - The count is read at the next rising reference edge, paired with the sampler word of the same edge, and the half flag is loaded with the count.
     - ``counter`` bench at 0.6 GHz at every corner (load at most 3.46 ns after the edge) and at its top frequency (earliest change 185 ps after the edge at ff), the count pairing case of ``ikadro_logic_tb``, and the ``logic`` testbench's search from band 64 on the ss table at N = 8 and 16.
   * - RV-11
     - With 128 bands, N = 16 at ss with only the top band disabled still locks, so the run-out report is never exercised.
     - medium
     - The run-out case lowers the top enabled band until the highest enabled band tops out below 3.8 GHz.
     - ``logic`` testbench: N = 16 on the ss table with the top enabled band lowered to 123 (3.76 GHz at fine 255) must report run-out. The bring-up code's report is not built yet.
   * - RV-12
     - The in-lock sign check compared the first errors with the edge threshold at 0 ps, while the loop settles about the samplers' own threshold near −14 ps.
     - high
     - The in-lock run starts at the samplers' own threshold, and the sign is judged from the fine code's move against the sampled error.
     - The split mode of the ``loop`` bench starts at the settled loop's own threshold and judges each kick by the fine code's move against the sampled error. CI runs the whole transistor loop at every corner, so the split mode runs in no CI corner.
   * - RV-13
     - The behavioural settling run cost 5.9 s a simulated ns against 5.6 s for the transistors, so the two runs cost more than the whole run.
     - medium
     - CI runs the whole transistor loop cut to the length that settling needs, wherever it fits.
     - ``loop`` bench at tt, ss and ff in CI, each printing ``loop_cpu_s`` and ``projected_full_min`` (2502 to 2795 s of CPU for the walks and the run, 8.6 to 10.0 s a simulated ns), and the CI time printed by ``.ci/run``.
   * - RV-14
     - The clean-clone CI took 4768 s of wall time and 18127 s of CPU on 8 cores, past CI's 120 minutes on a 2-core machine, before the faults and the flow.
     - high
     - The loop bench's DCO search probes the ring's short deck with one walk of the whole loop deck, a pre-roll of nine cycles and its model part on its own point run; the model bench's block runs use short decks with their real loads; the phases seeds end a cycle and a half earlier; one bench module holds the shared helpers. The largest step stays 4 ps, since the walk at ff collapsed at 5 ps (``doc/failures.md``, section 1.10).
     - ``.ci/run`` prints its time: the clean-clone run at 8220cf4 took 1858 s of wall time and 7409 s of user CPU on 8 cores (124 minutes, within 200), and the run at bf7ecc2, with the start-up, pushing, output-enable and model cases added, 1921 s and 8557 s (143 minutes). The README gives each bench's CPU before and after. With the flow and the five planted faults, the run at 71c8116 took 46.4 minutes of wall time and 204.5 minutes of CPU, of which 27.5 and 128.2 before the faults and the flow. No 2-core run has been made.
   * - RV-15
     - The bandwidth taken from a two-step stimulus alone hides the one-step figure, which fell to 3.99 MHz at N = 8, because the mid-rise detector's gain depends on the error's size.
     - high
     - The rows take the worst over one, one and a half and two TDC steps peak at N = 8, 12 and 16. The trim's target rose from 0.115 to 0.13 DCO cycle a cycle of error, which left 4.13 to 4.30 MHz at the old gain (``doc/failures.md``, section 4.6). The quarter- and half-step transfer is reported beside the rows, since below one step the limit cycle sets the detector's gain.
     - ``model`` bench at tt, ss and ff (``bandwidth_mhz``, ``peaking_db`` and each amplitude and N). On the model bench's parameter files: 4.71 to 8.34 MHz and at most 0.41 dB over one to two steps, 16.7 to 22.3 MHz at a quarter step.
   * - RV-16
     - Relock counted 66 of the 72 moves at tt as relocked at cycle 4, before the phase loop runs.
     - medium
     - Relock is the first cycle from which the lock flag holds and the phase, with the phase loop running, stays within one step for 64 cycles, measured by one library function that the model and the logic testbench share.
     - ``model`` bench (``relock_cycles``, with each move's flag return and phase settling in its csv), and the ``logic`` testbench's ``relock_after_handover`` case at every corner's table, which fails with 431 failures on the old definition.
   * - RV-17
     - The jitter figure is mostly the limit cycle, and was called an estimate from device noise.
     - medium
     - The row's figure is named as the integrated jitter of the model's run with device noise, limit cycle included. The noiseless run and the random part are printed beside it, and the split by source runs through a linear loop matched to the two-step bandwidth at N = 16.
     - ``model`` bench at tt (``jitter_ps``, ``deterministic_ps``, ``random_estimate_ps``, ``split_bandwidth_mhz_n16_2step`` and the share of each source).
   * - RV-18
     - The ring runs on vdd less the header's drop, so it pushes about 0.2 % a mV, and no bench shows it.
     - high
     - Measured, not repaired: a regulated or current-starved ring is a redesign beyond the specification. The dco bench prints the pushing at the 4.0 GHz point, and the model runs a ±10 mV supply step and a supply tone. A 10 mV step drops lock at every corner, and the relock after −10 mV takes 238 to 254 cycles, past the relock row's 200 (``doc/failures.md``, section 4.11). At tt the jitter row allows a supply tone of 0.20 to 0.62 mV from 1 to 50 MHz.
     - ``dco`` bench at tt, ss and ff (``pushing_pct_per_mv``: 0.265, 0.268 and 0.239 % a mV, ``fine_margin_mv``: 3.4, 2.3 and 5.1 mV) and ``model`` bench (``supply_step_*``, ``supply_tone_mv_at_5ps_*``), both in the clean-clone CI run at bf7ecc2.
   * - RV-19
     - The DAC's sources work in triode, so the DCO gain halves across the fine range and the linear margin overstates it.
     - medium
     - Margins come from the measured curve (a monotone cubic through five measured codes), and the model drifts the locked code by 32 codes either way. Lock holds in every drift, but the gain trimmed at calibration stays, so the bandwidth moves to between 3.83 and 10.50 MHz, past the 4 to 10 MHz row at tt, ss and ff in one direction or the other (``doc/failures.md``, section 4.11).
     - ``dco`` bench at tt, ss and ff (``fine_margin_codes``: 48.6, 33.5 and 67.6 on the curve against 70.8, 61.2 and 81.6 linear) and ``model`` bench (``drift_*``), clean-clone CI run at bf7ecc2.
   * - RV-20
     - The twisted ring can latch at enable, because p0 is released after p4.
     - medium
     - A start-up case at band 127 and fine 255 with a 200 ps enable edge. The old ring started at every corner and crossing but released p0 39 to 79 ps after p4. p0 and p4 are now released by matched true and complement enable tapers (``doc/failures.md``, section 3.9).
     - ``dco`` bench at tt, ss and ff, row ``dco_start_top`` (at most 2 ns): 0.693, 1.044 and 0.461 ns, with p0 released within 1.14 ps of p4, in the clean-clone CI run at bf7ecc2, and at the four crossings (``doc/failures.md``, section 5.1).
   * - RV-21
     - ``out_en`` gates ``clk_out`` at an arbitrary point of the output cycle, so a first or last pulse can be a runt.
     - high
     - ``out_en`` passes a retiming latch and an enable latch that is transparent only while the clock is low, and the gate takes the clock two inverters late. The enable latch is cleared while ``dco_en`` is low, so ``clk_out`` rests low from power-up (``doc/failures.md``, section 2.7).
     - ``outbuf`` bench at tt, ss and ff, 32 enable and 32 disable offsets: row ``outbuf_pulse`` (at least 40 %) at 49.0, 48.3 and 49.4 % against 0, 11.7 and 8.1 % before, and row ``outbuf_powerup`` (at most 10 %) at 0.002 % or less against 102 to 104 % without the clear, in the clean-clone CI run at bf7ecc2 and at the four crossings.
   * - RV-22
     - Averaged over one limit cycle the overshoot is a fraction of a picosecond, set by where the limit cycle starts, so the 20 % agreement is out of reach.
     - medium
     - The row stays unmet and printed with its best figures, and the three attempts were repeated at the shipped gain of 0.13 at tt, ss and ff (``doc/failures.md``, section 4.5). The loop bench prints the unaveraged overshoot and the limit cycle of both runs.
     - ``loop`` bench at every corner (``overshoot_error_pct``, ``overshoot_raw_pct_*``, ``limit_cycle_*``) and ``make overshoot-attempts``: best 42 % at tt, 64 % at ss and 38 % at ff. The row stays in ``signoff/pending``.
   * - RV-23
     - The corner environment, ``.spiceinit`` writer, ngspice runner and code drivers were written four times in ``benches/``.
     - low
     - One module, ``benches/benchlib.py``, holds them, and the decks of fixed text are ``.sp`` files.
     - ``duplicates --repo benches``, run at this review: one pair of nine lines alike in shape alone (``dco.py`` and ``noise.py``), none identical.
   * - RV-24
     - Only the dco bench ran at the crossings.
     - high
     - ``make crossings`` runs the shortest case of every block: the dco bench with its start-up case, the outbuf bench, the counter's top case at the lower of 6.6 GHz and the DCO's top there, the sampler, receiver and bias benches and the phases bench on its worst seed. Every block works and meets its check or row at every crossing. Two bias testbench faults were mended (``doc/failures.md``, sections 5.2 and 5.3).
     - ``make crossings`` at 612ee5c, all 28 runs passed, with the table in ``doc/failures.md``, section 5.1.
   * - RV-25
     - While locked the table stored only the code, so after a band step at the rail a move back loaded the old band with the new band's code.
     - high
     - While locked with no band override the table stores the band in use with the code. Under an override the band is never stored and the code only when the override band is the stored band, and neither is stored on a move request (``doc/failures.md``, section 4.14).
     - ``logic`` testbench, ``table_band_after_step`` at tt, ss and ff: the move back to N = 16 relocked in 194, 210 and 226 cycles before and in 74 after. ``band_write_in_lock`` now requires the return from an override within 200 cycles: 194, 210 and 206 before, 74 after.
   * - RV-26
     - A failed gain trim stored the nominal D, so the loop gain could fall to under half of what the trim sets.
     - medium
     - A trim outside half to twice the nominal flags the failure and clamps D to the bound it crossed. The testbench reads KDCO for every N.
     - ``logic`` testbench, ``gain_trim_clamp`` at tt, ss and ff with the fine gain at 0.4 and 2.5 of nominal: KDCO at the bound wherever the true D lies beyond it. The clamped gain gives 2.7 to 3.2 MHz and 10.6 to 14.5 MHz at N = 16 and one step on the model, outside the bandwidth row, which ``doc/logic.md``, section 6, states for an N whose trim failed.
   * - RV-27
     - A start write in lock left ``out_en`` high through the recalibration, so the SoC was clocked above the requested frequency.
     - high
     - ``start`` clears ``out_en`` and takes the selector out of the phase loop on the next edge, and the sequencer enters START one edge later. The output returns at the next lock (``doc/failures.md``, section 4.15).
     - ``logic`` testbench, ``output_off_in_calibration`` at tt, ss and ff: 91, 75 and 108 enabled cycles above 1.005 N f_ref before (up to 5.12 GHz at ff), none after, and the output back locked at N.
   * - RV-28
     - N outside 8 to 16 was clamped and a band override beyond the top enabled band was driven, both without a flag.
     - medium
     - Such a write is refused and sets the ``request`` flag (ERROR bit 5), and the register reads back unchanged. An override left from manual mode beyond the top enabled band is flagged at every start and move and clamped to the top enabled band.
     - ``logic`` testbench, ``unserved_requests`` and ``override_beyond_top_at_start`` at tt, ss and ff: 18 and 2 missed checks a corner before, none after. ``ikadro_logic_tb`` checks the refusals.
   * - RV-29
     - A start write early in a gain trim let the old trim's result be stored.
     - medium
     - ``start`` restarts the trim from any state, and the sequencer ignores a trim's or a band search's end in the cycle it starts one, since the band search had the same race (``doc/failures.md``, section 4.13).
     - ``logic`` testbench, ``restart_in_trim`` at tt, ss and ff, a start at every cycle of the first trim: 1, 3 and 10 of 101 writes stored a stale D before, none after. ``restart_in_search`` at tt, ss and ff, a start at every cycle of the searches of N = 8, 12 and 16: 2 of 105 writes stored N = 8 on another band before, none after.
   * - RV-30
     - The overshoot row's out-of-reach entries were sentences, and signoff reads each as the path of a record file, so the row could not be read as out of reach.
     - medium
     - The locked row names three record files, and each attempt has its record with its method, gains, runs by commit, figures at tt, ss and ff and the best figure over the three (58 %, attempt 2, at bf7ecc2).
     - ``doc/attempts/agree_overshoot_1.md`` to ``_3.md``; ``signoff run`` in the clean-clone CI run prints the row as unmet and recorded out of reach, and ``signoff/pending`` gives its best figure.
   * - RV-31
     - At tt a supply step of 2 mV moves the ring by 21 MHz, past the proportional path's reach, and drops the lock flag.
     - high
     - Not repaired in this DCO: the regulated DCO of the plan, section 7.1, removes it. The model's supply case finds by bisection, to 0.25 mV, the largest step that holds the flag and the smallest that drops it, each way, and the datasheet states them as a limit of this DCO beside the supply tone that the jitter row allows.
     - ``model`` bench at b4ba2e3 (``supply_hold_*_mv``, ``supply_drop_*_mv``) on the ring on its header: held 1.75, 1.50 and 1.75 mV up and 1.50, 1.50 and 1.75 mV down at tt, ss and ff; model test ``supply_bracket``. The regulated DCO: ``dco`` bench rows ``dco_push_dc`` and ``dco_push_step`` (0.0164 and 0.0132 % a mV at tt at 54f4c91, 0.0081 and 0.0061 at ss and 0.0113 and 0.0087 at ff at 8a1ac98, all met; on the first reference at a38e193 0.029 to 0.174 and 0.038 to 0.095 % a mV, missed), and the ``model`` bench's ``supply_step_hold`` row, a 10 mV step held for 80 µs (on the first reference at 6e1e62e the largest step held was 7, 5 and 3 mV at tt, ss and ff). On the rebuilt blocks the model holds a 10 mV step for the whole 80 µs at tt and ss (``model`` bench at 54f4c91); ff stops on the settling fit (``doc/failures.md``, section 7.16).
   * - RV-32
     - The lock point's sub-code offset alone spreads the bandwidth at tt over 4.30 to 9.12 MHz, 0.30 MHz inside the row, and at twice the wire load it falls to 3.93 MHz.
     - high
     - No fix in the design that the specification closes: the bandwidth and peaking rows already take the worst over every offset. The first-order modulator on the fine code (plan, section 7.2) is the later work that holds the bandwidth within 15 %.
     - ``model`` bench at every corner, bandwidth over one to two steps and eight sub-code offsets (least 4.30, 4.51 and 4.45 MHz at bf7ecc2); ``doc/wire_study.md`` for twice the load. Not yet run with a modulator, which is work beyond the specification.
   * - RV-33
     - The DAC's sources work in triode, so the DCO gain halves over the fine range, and a drift of 32 codes after the trim moves the bandwidth to 3.81 MHz at tt and 11.3 MHz at ss and ff.
     - medium
     - Not repaired in this DCO, written down as a limit (``doc/failures.md``, section 4.11). The regulated DCO's current DAC on the reference node (plan, section 7.1) is to hold the gain over codes 32 to 223 within ±15 %.
     - ``model`` bench drift case at tt, ss and ff; ``dco`` bench's fine margin on the measured curve. The regulated DCO's current DAC after the reference buffer holds the gain: ``dco_gain_flat`` 1.15, 4.87 and 0.88 % at tt (54f4c91), ss and ff (8a1ac98), and 1.22, 6.36 and 0.50 % at tt, ss and ff on the first reference at a38e193, against ±15 %. The drift case has not yet been run on the regulated DCO's loop, which the next work closes.
   * - RV-34
     - The routed logic draws 1.12 mW at 250 MHz at the slow corner, 167 µW of it leakage of the LVT and SLVT cells, near the DCO's own power.
     - low
     - None now. The datasheet gives the logic's power beside the analog power. Gating the calibration blocks' clocks after calibration is later work.
     - ``flow`` bench in every CI run (``logic_power_uw``, with the leakage read from its power report); ``doc/datasheet.md``, section 6.
   * - RV-35
     - The doubled-wire table named its runs by absolute paths of the machine that made them.
     - low
     - ``doc/wire_study.py`` names each run by its folder from ``build/`` on and by its commit, and refuses a folder outside a ``build/`` tree. The table's text was changed to match.
     - ``doc/wire_study.md``, section 3; ``make wire-table``.
   * - RV-36
     - CI took 69.2 minutes of wall time and 288.8 of CPU on the review's machine, past the budget, and the two model faults reran the model bench at three corners one after another.
     - medium
     - Each model fault aims at the project row ``bandwidth_tt``, the bandwidth row's figure and limits at tt alone, so it reruns one model bench. ``.ci/run`` prints the faults' wall time apart.
     - The clean-clone CI run at b64bac9: faults 563 s of wall time after the rows (1135 s at 71c8116), ``header_length`` caught at tt at 3.955 MHz. That run shared the machine with four model bench runs and took 59.6 minutes of wall time and 292.3 of CPU, past the budget (README, section 3).
   * - RV-37
     - Under the DAC-mirror fault the model bench's threshold deck at ff stopped on a collapsed time step at the kit buffer of ``pll_en``, so the row had no figure, and the loop bench retried the same deck with a nudged clock edge.
     - medium
     - The deck's step collapsed because a 5 ps step taken while the counter's flops still switched after a clock edge left NaN in the solution, and every retry started from it. The deck now runs at a 2 ps largest step throughout, on the default solver, without its breakpoint grid, and the loop bench's retry with a nudged clock edge is gone.
     - Threshold deck alone at 40 slopes and rise times a corner, 0 collapses at tt, ss and ff (20 of 40 at ff before); ``model`` bench with and without the DAC-mirror fault at tt, ss and ff at d2e9ed5, every run complete; the clean-clone CI run at b64bac9, where the loop bench's deck ran first time at every corner.
   * - RV-38
     - With the regulator's reference a low-passed fraction of the supply, the ring still follows the supply below 10 kHz, and the code reaches its rail 4.5 to 12.6 µs after a 10 mV step.
     - high
     - Plan, section 7.1: a supply-independent reference, RC-filtered for noise and precharged at start, a DC pushing row, and an 80 µs supply-step case in the model with the filter in it.
     - ``vref`` bench at 8a1ac98 at tt, ss and ff: level 0.582, 0.597 and 0.574 V, line 0.0011, 0.0094 and 0.0006 V/V, move 30 to 50 ns after a 10 mV step 0.019, 0.265 and 0.010 mV, start 33, 55 and 24 ns to within 0.5 mV, all rows met; ``dco_push_dc`` 0.0164, 0.0081 and 0.0113 % a mV at tt, ss and ff (``dco`` bench at 54f4c91 and 8a1ac98). The model's 80 µs supply-step row ``supply_step_hold`` was missed on the first reference (6e1e62e) and is met at tt and ss on the rebuilt one (54f4c91), while ff stops on the settling fit.
   * - RV-39
     - At ss the ring reaches 4.48 GHz only through the fully-on header, which leaves no headroom for a regulator or for DAC sources in saturation.
     - high
     - Plan, section 7.1: the ring must reach 4.4 GHz at ss at a regulated node near 0.61 V, by cutting the bank's fixed capacitance and switch parasitics, and the DAC sources from the supply into the ring node are dropped. A short feasibility bench at ss comes first.
     - Feasibility runs at ss (``doc/failures.md``, section 7.1); bank cut at c4d9bb3 (fixed load 9 fF a phase, unit 1.45 fF); ``dco`` bench at 8a1ac98 at ss: band 127 reaches 4.83 GHz on the regulated node, ``dco_high`` met with 0.83 GHz of margin, and the regulator keeps 70 mV across its pass device. At slow and cold and at fast, hot and low every ``dco`` row holds (5.51 and 7.22 GHz at band 127, 54f4c91). At twice the wire load every row holds at ss and ff (4.59 and 7.93 GHz). Not yet run at the passive crossings (sections 7.8 and 7.10).
   * - RV-40
     - A code current ahead of the reference filter settles in 16 µs, and a DAC on the regulated node is cancelled by the regulator's loop, so the trim would see an eighth of the gain.
     - high
     - Plan, section 7.1: the code enters after a buffer of the filtered reference, into a series resistor, with the ring-node DAC removed, and a 32-code step reaches 90 % within 2 ns.
     - ``dco`` bench rows ``dco_fine_step`` and ``dco_fine_tail``: 0.51, 0.926 and 0.329 ns with 1.82, 1.52 and 3.20 % at tt (54f4c91), ss and ff (8a1ac98), all met, and 0.743, 1.171 and 0.700 ns with 2.71, 2.68 and 10.07 % (missed at ff) at tt, ss and ff on the first reference at a38e193. The ring-node DAC is gone from the regulated ring (``analog/dcoreg.sp``), and the code enters after the reference buffer into Rset (``analog/ldo.sp``).
   * - RV-41
     - A fast move trusted a table entry stored before a drift, and could raise the lock flag at the wrong harmonic for up to 256 cycles.
     - high
     - Plan, section 7.2: the stored code is shifted by the present N's drift since it was stored, a harmonic check runs at the start of every fast move with the flag held low until it passes, and the 45-cycle target is judged after the drift case.
     - Not yet run: fast moves are work beyond the specification. The present moves take the frequency loop before the phase loop and relock within the relock row (``model`` bench, ``make test-bringup``).
   * - RV-42
     - With a modulator on the fine code, integer plus carry at code 255 wraps to 0 and drops the DCO by its whole fine range for a cycle.
     - medium
     - Plan, section 7.2: integer plus carry is clamped at the top code, the rail rule reads the PI filter's integer part, and the trim's target follows the modulator's CTRL bit.
     - Not yet run: the modulator is work beyond the specification. The present PI filter saturates at 0 and 255 (``pi_filter`` unit test).
