Design review
=============

The review of the plan before design found R1 to R7; a second reading of the plan added cases
S1 to S4. A second round, run on the built receiver at cases that the sign-off configuration
did not hold, found R8 to R17, a third round, on the plan for burst mode, found R18 to R24, and
a fourth, run on burst mode as built, found R25 to R33. Each row gives the failing case as found,
its severity, the fix in the design, and the run that covers it. Figures are schematic runs of ``signoff sim`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One offset-loop crossover could not serve dark, 10 uA and 200 uA pp: about 20 MHz in the
       dark (Zt at 10 MHz low at ff_hot), and only half of the 100 uA average cancelled by READY
       at 200 uA pp.
     - serious
     - Tracking path sized in the dark; a second acquisition path from the TIA output runs while
       ACQ is 1 on the same integrator (``design/cpr_ocl.sp``).
     - ``ocl_loop`` (both paths, lower margin), ``ac`` at ff_hot (zt_10meg), ``wake`` and
       ``function`` at both light levels and every corner, ``make run-wake-long``.
   * - R2
     - READY came before the analog was ready at the slow corners: worst bias start-up not
       budgeted, no clock tolerance.
     - serious
     - ACQ for 80 clocks, READY at 110; CLK from 40 to 55 MHz.
     - ``wake`` and ``function`` at every corner, ``make run-clock`` (40 and 55 MHz).
   * - R3
     - The PWD budget used the clock-pattern factor 2 instead of 127/32 for PRBS7.
     - serious
     - Loop residual duty error at most 0.006; limited swing at the sense point at least 1.0 V pp;
       offset at the sense point at most 6 mV.
     - ``pwd_10u_mismatch`` over 20 samples; ``tests/test_eye.py`` (PRBS7 with the ones stretched
       by 0.04 UI reads 0.040 UI).
   * - R4
     - TIA overload at 200 uA pp: 0.5 to 0.9 UI of crossing spread at the slow corners.
     - serious
     - Gain-reduction shunt across each Rf, driven by the AGC level of ``cpr_ocl``, fully off
       below 20 uA average.
     - ``eye_h_200u`` and ``pwd_200u`` at every corner, ``tia_pm`` and ``cmfb_pm`` with the
       shunt fully on, ``make run-overload``.
   * - R5
     - DSC output level and inverter trip point drift apart over the supply range (about 0.05 UI).
     - minor
     - LVT mirror at L = 0.7 and a diode load near the inverter's ratio
       (``doc/design_failures.rst``).
     - ``make run-dsc-trip`` at the five corners and six crossings (``doc/design_runs.rst``).
   * - R6
     - DOUT could pulse when PD rises, squelched only through READY's reset.
     - minor
     - ``cpr_outbuf`` forms squelch = PD or not READY itself, and its last stage is a NOR with
       PD, so a data edge that passed the squelch gate just before PD is stopped at DOUT.
     - Rows dout_pulse_after_pd and dout_low_after_pd (bench ``outbuf_pd``, 61 offsets of a data
       edge 10 ps apart, every corner), ``make run-pd-glitch`` (eight phases, both data states,
       ss_cold and ff_hot) and one case at each crossing in ``make run-crossings``
       (``doc/design_runs.rst``).
   * - R7
     - Opening and PWD budgets used different PWD figures.
     - minor
     - One PWD figure, 0.11 UI, feeds both.
     - The eye rows.
   * - S1
     - At 10 uA pp the tracking path is too slow to remove a 10 mV limiter offset between ACQ and
       READY; the acquisition path cannot see it. Wake judged only time and bit errors.
     - serious
     - The tracking path no longer divides the limited swing by 20 (its dark crossover is
       0.26 MHz at tt), and the DSC no longer adds 0.05 UI of its own PWD. The wake bench's
       opening and PWD right after READY are now rows (wake_eye_h, wake_pwd at every corner and
       both light levels, wake_pwd_10u_mismatch over 5 samples).
     - ``make run-offset-wake`` (10 mV either sign at tt, 10 uA pp; ``doc/design_runs.rst``) and
       the three wake rows.
   * - S2
     - The eye bench starts from the operating point with the limiter linear, so it hides the
       loop's steady duty-cycle error with data; no run checked the 6 mV budget at the sense
       point, and a 25 mV sample would pass the mismatch PWD row.
     - serious
     - The budget is now a row: sense_offset_mismatch reads the offset at the sense point over
       20 mismatch samples (at most 6 mV; 4.75 mV worst after resizing the tracking pair, mirror
       and ladders). The eye bench still starts from the operating point, so its mismatch PWD
       can read up to 0.024 UI (3.97 x 6 mV / 1 V) below the steady state with data.
     - sense_offset_mismatch (ac bench, 20 samples).
   * - S3
     - The acquisition loop follows the PRBS7 disparity; releasing ACQ holds that error.
     - serious
     - No change was needed in the design as built: its acquisition crossover is 1.2 MHz at tt
       (0.6 to 1.9 MHz over the corners), not 2 MHz, and the PWD right after READY stays within
       0.089 UI at the four release points (tt only, run with the acquisition pair at 10 um).
     - ``make run-acq-phase`` (PD released at four points a quarter pattern apart, both light
       levels; ``doc/design_runs.rst``).
   * - S4
     - Power-up with PD low leaves the sequencer without a reset; READY could rise before the
       bias settles.
     - serious
     - PD must be 1 until VDDA and VDDD are in range (README, using the macro).
     - ``make run-powerup``: supplies ramp with PD at 1, then PD falls; DOUT and READY stay low.
   * - R8
     - At ff, 1.62 V, 85 C with high passives the ac bench read 242 MHz (limit 250); at ss,
       1.62 V, -40 C with low passives Zt was 76.7 dBohm, 0.7 dB above its limit. The TIA loop was
       overdamped (70 to 76 degrees).
     - serious
     - Input pair at half the width and 1.8 times the current, Rf 4.7 kOhm, tail widened for its
       headroom, the CMG-driven loads kept small. With the wiring budgets in the schematic the ac
       bench reads at least 285.7 MHz and 77.28 dBohm at the five corners and the low-passive
       crossing. The failing crossing is the fifth corner ``ff_lowv`` of the receiver
       configuration.
     - Every receiver row at ``ff_lowv``; ``make run-crossings`` for the other crossings.
   * - R9
     - Extraction would take the bandwidth below its limit (about 5 % from 25 fF per input and
       30 fF per output).
     - serious
     - As R8. The budgets stood as capacitors in ``cpr_rx`` until the layout existed; the
       receiver now simulates the extracted core. The outputs carry about 75 fF of extracted
       wiring against 30 fF of budget (``doc/layout.rst``), and the rows still hold.
     - zt_10meg and bw_3db on the extracted core at every corner; bw_3db of ``core_ac`` in
       ``signoff/tia_core.toml``.
   * - R10
     - With constant light and no data the V-to-I converter is four to six times steeper than at
       the dark bias, and the tracking path crossed at 0.96 MHz with 31.8 degrees at ff_hot;
       ocl_pm judged only the dark.
     - serious
     - The tracking OTA drives the V-to-I gate through 4 kOhm in parallel with 3.3 pF into the
       integrator, a lead from about 1.4 to 12 MHz that the acquisition path does not see. The
       V-to-I mirrors are 80 um with 2 kOhm, so the correction also reaches 130 uA at ss_cold.
     - ocl_pm_light (bench ``ocl_light``, both paths at 30 and 100 uA of constant light, every
       corner) and ocl_pm (dark).
   * - R11
     - Long input fingers would hide about 530 ohm of gate resistance from a capacitance-only
       extraction.
     - serious
     - Fingers of 5 um contacted at both ends, A B B A over B A A B. The gate resistance worked
       out from the drawn geometry is 10.3 ohm per device (14.7 ohm at the high corner).
     - ``doc/layout.rst``; LVS of the drawn core.
   * - R12
     - A model fitted to the figure that it is compared with cannot fail; a fault in the drawn
       core cannot move a model figure.
     - serious
     - The model bench takes every parameter from block runs at its own corner (the core with
       its loads, one limiter stage, the DSC's trip point, the offset loop's decks, the noise
       bench), never from the receiver's ac bench that model_bw compares it with
       (``doc/model.rst``). The circuit fault ``fault_circuit_model`` sits in cpr_ocl, which is
       not drawn.
     - model_bw (bench ``model``, every corner). The fault is caught by zt_10meg, and on the
       faulty copy the model bench read bw_error_pct of 27.72 % at tt and 30.65 % at ff_hot
       against 2.27 % and 3.64 % clean (``doc/design_runs.rst``, core extracted).
   * - R13
     - The loop benches must still break the drawn core's loops; the CMFB is the thinnest loop.
     - minor
     - FBP, FBN, CMO and CMG stay ports of the drawn cell; M5 and M6 sit under M7. The CMFB
       keeps at least 63.8 degrees on the extracted core.
     - tia_pm and cmfb_pm on the extracted core at every corner.
   * - R14
     - Mirror-image wiring is impossible with the common-centroid pair.
     - minor
     - Equal length and equal neighbours for the differential nets; P and N rise on opposite
       sides.
     - core_psrr in ``signoff/tia_core.toml`` (at least 20 dB at 100 MHz, both photodiodes
       dark), which 20 fF on one output of the extracted core lowers by 1.3 to 9.1 dB over
       the four corners (``doc/layout.rst``).
   * - R15
     - The model's offset loop must use the tracking gain with data, or a PRBS15 run droops.
     - minor
     - k_trk is set so that the model's tracking crossover with data equals the transistors'
       (``model/decks/data_gain.sp`` with the correction gain of ``ocl.sp``, 16.6 to 57.6 kHz
       over the corners). With the dark gain the model read 0.060 UI of PWD on the PRBS15
       segment (``doc/design_failures.rst``).
     - The model bench at every corner (model_bw, sensitivity_oma), which prints the tracking
       crossover with data (fc_track_data_khz), and ``make run-model-prbs15`` at tt.
   * - R16
     - The design-run configuration sat in ``signoff/``, where CI runs every configuration.
     - minor
     - It moved to ``runs/receiver_runs.toml``; ``make test`` runs each configuration in
       ``signoff/``.
     - ``make test``.
   * - R17
     - A linear high-pass cannot stand for the tracking path in the model.
     - serious
     - The model's tracking path integrates its own limited output and its acquisition path
       integrates the TIA output while ACQ is 1, as in the circuit (``model/cpr_rx.va``).
     - ``make run-model-prbs15`` (``doc/design_runs.rst``, tt only, core extracted): on the
       first 1400 bits of PRBS15 at 10 uA pp the model reads 0.862 UI and 0.107 UI of PWD,
       the transistors 0.875 UI and 0.093 UI.
   * - R18
     - On the first 1400 bits of PRBS15 at ff_hot and 10 uA pp the transistors read 0.158 UI
       of PWD: tracking at 57.6 kHz with data servos the limiter's duty cycle to the segment's
       ones density of 0.43.
     - serious
     - SLOW: the tracking tail drops from about 0.41 uA to about 0.054 uA, from a reference of its
       own (``design/cpr_ocl.sp``). The model's tracking crossover with data reads 4.59 to
       17.6 kHz in SLOW against 18.0 to 62.3 kHz without (``doc/model.rst``).
     - model_prbs15_pwd_slow_10u and model_prbs15_pwd_slow_200u (bench ``model``, every
       corner); ``make run-prbs15``, the transistors at every corner (``doc/design_runs.rst``).
   * - R19
     - One fixed fast gain could not keep its margin and its settling over 3 to 100 uA of
       correction, and a simple OTA's slew is tied to its crossover.
     - serious
     - The fast OTA is a degenerated differential-difference OTA, each pair with a tail of about
       120 uA on each side and the degeneration between its sources: its gain is set by the
       degeneration, its slew by the tails, which the gain does not touch, and its gain fades
       over about 10 ns at the end of the window (tens of ns at ss_cold), so the preamble's
       ripple is not frozen into VINT. The gain is fixed; the margin holds at both ends of the
       range (rows below), and the settling after dark to 200 uA pp at the slow corners misses
       the 0.5 uA budget when FAST ends (``signoff/pending``, ``doc/design_runs.rst``).
     - fast_pm (``ocl_loop``, dark) and fast_pm_light (``ocl_light`` at 100 uA a photodiode),
       both at least 45 degrees at every corner; the burst rows at every corner;
       ``make run-burst-settle`` for the uncancelled current and the AGC level when FAST ends,
       at the five corners and the four changes of level.
   * - R20
     - Each FAST window returned the integrator to the acquisition null and threw away the
       tracking trim of the limiter's offset.
     - serious
     - The fast OTA compares the acquisition pre-filter's output with a store of it that follows
       while SLOW is 1 (1 MOhm and 9.8 pF a side, 10 us) and is precharged while ACQ is 1 (R25). It moves the correction only by the
       change of the TIA output since the last payload, so the tracking trim survives.
     - burst_eye_h_10u_mismatch and burst_pwd_10u_mismatch (bench ``burst``, 5 mismatch
       samples at tt).
   * - R21
     - FAST at a wake-up would freeze the PRBS7 pattern into the correction.
     - serious
     - The sequencer's wake-up FAST (16 clocks) is followed at once by 32 clocks of ACQ, whose
       slower loop averages the pattern before tracking starts (``doc/logic.rst``).
     - wake rows (wake_time, wake_errors, wake_eye_h, wake_pwd, every corner, both light levels,
       and the mismatch row); ``logic_bench``.
   * - R22
     - A BURST held high would stretch FAST into the payload.
     - serious
     - FAST starts only on a sampled rising edge of BURST; a level held high does nothing more.
     - ``logic_bench`` on the RTL and the netlist at 40 and 55 MHz, and the planted fault
       ``logic_fast_restarts_on_burst_level``; ``make run-burst-top`` with BURST held for 30
       clocks (``doc/design_runs.rst``).
   * - R23
     - The CI budget did not close with the burst rows.
     - serious
     - The power-down bench runs 120 ns instead of the microseconds it took, and READY comes
       64 clocks after the synchronised release instead of 110, which shortens every wake run.
     - The CPU minutes of the whole ``.ci/run`` against 200 (README, Run time).
   * - R24
     - A settling target of 1 % of the step leaves 0.95 uA uncancelled after 200 to 10 uA pp, a
       PWD of about 0.17 UI.
     - minor
     - The residual when FAST ends is held as an absolute current: at most 0.3 uA at 10 uA pp
       and 0.5 uA above 20 uA of correction.
     - The burst rows at every corner (200 to 10 uA pp); ``make run-burst-settle`` reads the
       uncancelled current and the AGC level 10 ns after FAST falls, at the five corners for the
       four changes of level (``doc/design_runs.rst``); the figures that miss the budget stand
       in ``signoff/pending``.
   * - R25
     - The first burst after a wake-up was lost at ss_cold: BURST 0.32 us after READY at 40 MHz,
       10 uA pp, 33 payload bit errors and 0.455 UI of PWD; at 55 MHz DOUT stayed high. The
       store was parked at VSS while PD was 1 and still near VSS at READY (0.077 V against the
       live 0.78 V).
     - serious
     - While ACQ is 1 the two sides of the store are joined and charged to the TIA output's
       common mode from two 10 kOhm resistors on TIAP and TIAN, through LVT switches; the
       pre-filter is not loaded. A floor on the correction while FAST is 1 lifts VINT to the
       V-to-I converter's threshold after a dark wake-up, where the loops saw only the pre-bias.
       The store is still parked at VSS while PD is 1.
     - burst_wake rows: dark at every corner at 40 and 55 MHz, 200 uA pp into 10 uA pp at two
       release phases, 10 uA pp over 5 mismatch samples; ``burst_top`` runs in
       ``doc/design_runs.rst`` with the store's common mode printed.
   * - R26
     - The eye right after READY had no margin: 0.140 UI of PWD over 5 mismatch samples at
       50 MHz, 0.797 UI of opening at ss_cold, 200 uA pp; 55 MHz and the release phase each move
       it by about the margin.
     - serious
     - The acquisition tail runs from its own reference and fades over about 180 ns after ACQ
       falls, with the output switch held closed until SLOW rises, so the pattern is not frozen
       into the correction; the acquisition mirror is 40/1, which brings the acquisition null
       within about 3 mV of the tracking null. Two capacitors return the mirrors' gate charge
       that the fade and the rise of SLOW put into VINT (0.3 pF from AFADE onto MIRA, 52 fF from
       SLOW's gate onto MIR). The wake eye is read from one bit after READY. The target of
       0.10 UI and 0.8 UI is met in the corner runs that read worst before (ff_hot and ss_cold
       at both clock ends, 10 uA pp), and missed in two of the 10 mismatch samples (0.104 and
       0.123 UI) after four recorded designs (``doc/design_runs.rst``, run-wake-rx and "Charge
       returns in the offset loop").
     - wake rows at 40 and 55 MHz at every corner, ``wake_pwd_10u_mismatch`` with 10 samples at
       55 MHz; ``make run-wake-rx``.
   * - R27
     - A switch across the store resistors while ACQ is 1 would put 9.8 pF a side on the
       acquisition pre-filter, a pole near 0.74 MHz under the acquisition crossover.
     - serious
     - The precharge takes the common mode from the TIA output through its own resistors, never
       from AP and AN.
     - ocl_loop (acquisition path with the precharge on) and ocl_light at every corner.
   * - R28
     - A store sampled fast at the end of ACQ would hold the PRBS7 pattern (1.4 mV rms at 10 uA
       pp) or the acquisition null.
     - serious
     - The two sides of the store are joined while charged, so its difference starts from zero
       when ACQ falls, and follows slowly through 1 MOhm while SLOW is 1.
     - burst_wake at 200 uA pp into 10 uA pp at two release phases; burst_wake over 5 mismatch
       samples.
   * - R29
     - The sign-off run took 285 CPU minutes and 38 minutes on 8 cores, about 115 to 140 on
       two; a cpr_top run spends 80 % of its time in the sequencer's kit cells.
     - serious
     - The wake and burst_wake benches co-simulate the sequencer's gate netlist in Icarus
       (d_cosim), its outputs through kit buffers, with CLK given to it as digital events; one
       cpr_top run stays at tt (wake_top). The eye and burst benches run at a 30 ps ceiling and
       the co-simulated benches at 200 ps, each from a halving check, and the eye bench settles
       for 50 ns instead of 330 ns, from a check of its window.
     - README, Run time: the CPU and wall minutes of the whole run on 8 cores and pinned to two.
   * - R30
     - A DC trip-point row for the drawn DSC cannot fail on a capacitance-only extraction.
     - serious
     - The drawn DSC's own row is its PWD at DATA for a limited 400 Mb/s input; the DC trip
       stays a design run. The DSC is not drawn yet.
     - Not built yet (the drawn small leaves).
   * - R31
     - A one-clock slip of the co-simulated sequencer moves ACQ's end by 8 bits; BURST launched
       0.3 ns after CLK was not timed for hold.
     - minor
     - The comparison holds every edge of ACQ, FAST, SLOW and READY on the same CLK edge; the
       SDC gives BURST a minimum input delay of 0.3 ns (hold slack 0.372 ns at the fast corner).
     - ``make run-cosim-compare`` (``doc/design_runs.rst``); flow_hold.
   * - R32
     - The step-ceiling check compared only the eye; KLU must stay out of .noise, .ac and the
       model's noise fit.
     - minor
     - The halving check compares opening, PWD and bit errors at tt and ss_cold; KLU is used in
       the co-simulated transients only (on the eye bench it first lost the operating point at
       200 uA pp, and later moved the opening by 0.005 UI at ff_hot).
     - Step-ceiling sections of ``doc/design_runs.rst``; made again when a layout key is set.
   * - R33
     - The drawn blocks' rows lacked their loads and limits (bias lines, output edge).
     - minor
     - Written into the plan for the drawn small leaves.
     - Not built yet (the drawn small leaves).
   * - R34
     - A 10 uA pp burst after 200 uA pp and 1 or 3 us of dark was lost.
     - serious
     - The store follows only while a null window finds the limiter at its null.
     - burst_gap rows, every corner.
