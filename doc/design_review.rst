.. ---------------------------------------------------------------------------
.. design_review.rst      review cases of the Ikadro plan
.. ---------------------------------------------------------------------------

Ikadro design review
====================

1 Review cases
--------------

The plan was reviewed twice before design work by reviewers who had only the specification and the plan. The table below holds every case that applies to the design, its severity, the fix taken into the plan or the design, and the test or run that covers it. A case marked "not yet run" has its reason in the same cell, and its part stands in ``signoff/pending``.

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
     - ``phase_decode`` unit test (every bin against every target); ``phase_loop`` testbench at a fine fraction of 0.5. The model case and the jitter row are not yet run, because the model is not built.
   * - DR-2
     - The first gains gave 8.7 MHz and 1.34 dB at nominal gain, and missed bandwidth or peaking at a 25 % gain error.
     - high
     - Kp of 0.115 DCO cycle a cycle of error and Ki of Kp/64 on the discrete-time loop, in Q4.12 fixed point.
     - ``pi_filter`` unit test. The bandwidth and peaking rows are not yet run, because the model is not built.
   * - DR-3
     - A ±32 code trim over 16 cycles in whole counts errs by up to ±49 % at N = 8.
     - medium
     - The trim reads the total phase over 32 cycles about the code in use.
     - Not yet run: ``gain_trim`` is not built.
   * - DR-4
     - Four same-sign errors over one step tripped the selector on 42 to 48 % of ordinary hand-overs.
     - high
     - The selector also needs growth, is blanked for 24 cycles, and the hand-over retargets the nearest threshold.
     - Not yet run: ``loop_select`` is not built.
   * - DR-5
     - The band search kept bands that could not reach the target, and band steps inside the phase loop gave false locks.
     - high
     - One more step on the neighbouring band, run-out at the fine rail, band changes only in the frequency loop, writes through a move.
     - Not yet run: ``band_search``, ``freq_loop`` and ``regs`` are not built.
   * - DR-6
     - A twisted ring of eight inverters enabled from equal sides latches, and a noiseless run never leaves the latch.
     - high
     - The disabled ring is held differential (``p0`` low, ``p4`` high), and the sequencer checks the count after enable.
     - ``dco`` bench, which starts every run from the disabled ring with no initial condition, at every corner in CI.
   * - DR-7
     - A ±25 % spread on a 1.5 to 5.5 GHz ring leaves 3 to 6 % margin, and a resistor-mirrored DAC loses the band overlap at ss.
     - high
     - Range set from the corner runs, 64 bands with steps of at most 5 %, and a DAC whose full scale follows the ring's own current.
     - ``dco`` rows at every corner in CI, and the crossing runs recorded in the datasheet.
   * - DR-8
     - 300 ns of about 500 BSIM-CMG devices passes 30 minutes a corner.
     - medium
     - The cost is projected from a short run, CI takes the settling run with the behavioural oscillator and ten cycles on transistors, and the whole run is a make target.
     - ``loop`` bench figures ``settle_cpu_s`` and ``inlock_cpu_s``, and the recorded whole run.
   * - R2-1
     - Near the counter's edge a count and a three-bit phase cannot give the total phase, so one slip is a 20 % trim error at N = 8.
     - medium
     - The counter delivers ``half``, a flop on the opposite DCO edge, and ``phase_decode`` takes the total phase nearest the coarse estimate.
     - ``counter`` bench (``half_sweep_ok`` at every corner) and the ``phase_decode`` sweep of count and half. The counter delay in the model is not yet built.
   * - R2-2
     - Wrapped errors never show four growing values, so a 60 MHz supply step slips the loop while STATUS reports lock.
     - high
     - Errors are unwrapped beyond ±7/2 before the test, and growth means never smaller and larger overall.
     - Not yet run: ``loop_select`` is not built. The rule and its 60 MHz case stand in its pending row.
   * - R2-3
     - After calibration a BAND write that disables the needed bands is never reported as run-out.
     - medium
     - Every move checks the stored band against the enabled bands, and ``freq_loop`` reports run-out beyond the last enabled band.
     - Not yet run: ``sequencer`` and ``freq_loop`` are not built. The rule stands in their pending rows.
