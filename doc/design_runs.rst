Design runs
===========

Runs that no row of the specification judges, each made once at tt (1.8 V, 27 C) on the
schematic with ``signoff sim signoff/runs.toml``, through the make target named. Figures are
copied from the run's printout; the decks are in ``benches/``.

run-overload
------------
``overload.sp``: cpr_rx at 200 uA pp PRBS7 from the operating point, tracking only, the TIA
differential output compared with 0 V over the settled half (330 to 660 ns).

========================================  ==========  ======================================
Figure                                    Result      Plan (architecture, cpr_tia)
========================================  ==========  ======================================
crossing spread at the TIA output         0.0013 UI   at most 0.05 UI
(1 - eye_h_ui)
INP excursion from its mean               31.2 mV     within 30 mV of the rest level
AGC level                                 1.58 V      shunt fully on
========================================  ==========  ======================================

The input excursion is 1.2 mV over the plan's figure; it is not a row of the specification and
the crossing spread it causes is the 0.0013 UI above.

run-clock
---------
``clock.sp``: the wake bench with CLK at 40 MHz (25 ns) and 55 MHz (18.18 ns).

=========  ========  =========  ===========  =============  =========================
CLK        Light     wake_us    bit_errors   eye after      PWD after READY
                                             READY (UI)     (UI)
=========  ========  =========  ===========  =============  =========================
40 MHz     10 uA     2.778      0            0.832          0.104
55 MHz     10 uA     2.026      0            0.776          0.140
40 MHz     200 uA    2.778      0            0.933          0.053
55 MHz     200 uA    2.026      0            0.890          0.085
=========  ========  =========  ===========  =============  =========================

Both ends of the clock range meet the 3 us wake-up limit. At 55 MHz and 10 uA pp the PWD right
after READY is 0.140 UI, close to the 0.15 UI limit of the eye rows; see run-offset-wake.

run-offset-wake
---------------
``wake_offset.sp``: the wake bench with a bench source of 10 mV, either sign, between the TIA
output and the limiter input; the acquisition path, which senses the TIA output, cannot see it.

=========  ========  =========  ===========  =============  =========================
Offset     Light     wake_us    bit_errors   eye after      PWD after READY
                                             READY (UI)     (UI)
=========  ========  =========  ===========  =============  =========================
+10 mV     10 uA     2.213      0            0.762          0.190
-10 mV     10 uA     2.213      0            0.863          0.037
=========  ========  =========  ===========  =============  =========================

With +10 mV the PWD right after READY is 0.19 UI, over the 0.15 UI limit: the tracking path
does not remove the offset between the fall of ACQ and READY. This case stays open in
``signoff/pending``.

run-wake-long
-------------
``wake_long.sp``: the wake bench run to 7.5 us on 24 periods of PRBS7, so that the tracking
path has about 5 us after READY. ``late_`` figures are the eye from 5 us on.

========  =========  ===========  =============  ==============  ===========  ============
Light     wake_us    bit_errors   eye after      PWD after       late eye     late PWD
                                  READY (UI)     READY (UI)      (UI)         (UI)
========  =========  ===========  =============  ==============  ===========  ============
10 uA     2.213      0            0.812          0.110           0.816        0.111
200 uA    2.213      0            0.922          0.063           0.922        0.063
========  =========  ===========  =============  ==============  ===========  ============

No bit errors over 5 us after READY. The PWD does not change between READY and 7.5 us, so the
0.11 UI at 10 uA pp is a standing figure of the whole receiver with its sequencer, not an error
that the loop leaves at READY; the eye bench of cpr_rx alone reads 0.05 UI at tt.

run-powerup
-----------
``powerup.sp``: cpr_top with VDDA, VDDD and the diode supply ramped from 0 to 1.8 V over 1 us
while PD follows the supply at 1, PD falling at 1.5 us, PRBS7 light on from 10 ns.

==================================  ==========
Figure                              Result
==================================  ==========
DOUT, highest before 3.5 us         66 mV
READY, highest before 3.5 us        58 mV
wake_us from PD release             2.224
bit_errors after READY              0
eye after READY                     0.786 UI
PWD after READY                     0.149 UI
==================================  ==========

With PD held at 1 through the ramp, DOUT and READY stay low until the full count and the
receiver then works. The PWD after READY is again close to the 0.15 UI limit.
