Design runs
===========

These are runs that no row of the specification judges. They sit in their own configuration,
``runs/receiver_runs.toml``, outside ``signoff/`` because CI runs every configuration there. It
includes the locked limits, so it has the four locked corners, and adds the corners below. Each
run goes through ``signoff sim runs/receiver_runs.toml`` from the make target named, on the
schematic (wire loads estimated, the TIA core not yet drawn) of the design as committed with this
file. Figures are copied from the run's printout and the decks are in ``benches/``. "After READY"
figures are the eye of DOUT from READY to the end of the run.

.. list-table:: Corners added for the design runs
   :header-rows: 1

   * - Corner
     - Process (nfet, pfet)
     - Supply
     - Temperature
     - Passives
   * - ff_lowv
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - sf_lowv_cold
     - slow, fast
     - 1.62 V
     - -40 C
     - typical
   * - sf_highv_hot
     - slow, fast
     - 1.98 V
     - 85 C
     - typical
   * - fs_lowv_cold
     - fast, slow
     - 1.62 V
     - -40 C
     - typical
   * - fs_highv_hot
     - fast, slow
     - 1.98 V
     - 85 C
     - typical

ff_lowv is the fast, hot, low-supply corner with high passives where the bandwidth first failed,
and ss_cold_lowrc is its slow, cold counterpart with low passives. Together they are the
crossings of passives against transistors. The skewed corners are there for the DSC, whose
output inverter has a pfet six times its nfet, so its trip point moves with the skew while the
rest level of the DSC output moves with the mirror's Vsg. Supply and temperature push that gap
the same way: a low supply and the cold both lower the rest level against the trip point
(the rest level follows the supply one to one and the trip point by half, and Vsg grows in the
cold), and a high supply and heat raise it. So the low-supply cold end and the high-supply hot
end are the two extremes of the gap, and each skew is run at both. The mixed ends (1.62 V and
85 C, 1.98 V and -40 C) lie between them and were not run.

The wake-type decks run with a 100 ps ceiling on the time step. An earlier set of these runs
used 0.5 ns and read 0.06 UI more PWD at 10 uA pp, a numerical error: the eye bench with the
same ceiling read 0.119 UI against 0.045 UI at 100 ps and 0.052 UI at its own 5 ps. Those
figures were discarded and every run below was made again.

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
``wake_stress.sp`` with tclk: the wake bench with CLK at 40 MHz (25 ns) and 55 MHz (18.18 ns).

=========  ========  =========  ===========  =============  =============
CLK        Light     wake_us    bit_errors   eye after      PWD after
                                             READY (UI)     READY (UI)
=========  ========  =========  ===========  =============  =============
40 MHz     10 uA     2.778      0            0.977          0.016
55 MHz     10 uA     2.026      0            0.932          0.044
40 MHz     200 uA    2.778      0            0.981          0.015
55 MHz     200 uA    2.026      0            0.958          0.028
=========  ========  =========  ===========  =============  =============

Both ends of the clock range meet the 3 us wake-up limit and open the eye at READY. At 55 MHz
the window from the fall of ACQ to READY is shortest, and the PWD after READY is highest.

run-offset-wake
---------------
``wake_stress.sp`` with vos: a bench source of 10 mV, either sign, between the TIA output and the
limiter input. The acquisition path, which senses the TIA output, cannot see it.

=========  ========  =========  ===========  =============  =============
Offset     Light     wake_us    bit_errors   eye after      PWD after
                                             READY (UI)     READY (UI)
=========  ========  =========  ===========  =============  =============
+10 mV     10 uA     2.213      0            0.882          0.100
-10 mV     10 uA     2.213      0            0.898          0.078
=========  ========  =========  ===========  =============  =============

Both are within the 0.15 UI of the eye rows.

run-acq-phase
-------------
``wake_stress.sp`` with trel: PD released at 50, 130, 210 and 290 ns, a quarter of the PRBS7
period apart, so that ACQ falls at four points of the pattern's running disparity.

=========  ========  =========  ===========  =============  =============
Release    Light     wake_us    bit_errors   eye after      PWD after
                                             READY (UI)     READY (UI)
=========  ========  =========  ===========  =============  =============
50 ns      10 uA     2.213      0            0.978          0.014
130 ns     10 uA     2.213      0            0.958          0.024
210 ns     10 uA     2.213      0            0.974          0.019
290 ns     10 uA     2.213      0            0.905          0.084
50 ns      200 uA    2.213      0            0.989          0.002
130 ns     200 uA    2.213      0            0.944          0.035
210 ns     200 uA    2.213      0            0.933          0.017
290 ns     200 uA    2.213      0            0.902          0.051
=========  ========  =========  ===========  =============  =============

The correction that ACQ holds does depend on where in the pattern it falls: the PWD after
READY moves from 0.014 to 0.084 UI at 10 uA pp. The worst of the four is within 0.15 UI. Only
tt was run.

run-powerup
-----------
``powerup.sp``: cpr_top with VDDA, VDDD and the diode supply ramped from 0 to 1.8 V over 1 us
while PD follows the supply at 1, PD falling at 1.5 us, PRBS7 light at 10 uA pp on throughout.

==================================  ==========
Figure                              Result
==================================  ==========
DOUT, highest before 3.5 us         68 mV
READY, highest before 3.5 us        58 mV
wake_us from PD release             2.223
bit_errors after READY              0
eye after READY                     0.928 UI
PWD after READY                     0.053 UI
==================================  ==========

With PD held at 1 through the ramp, DOUT and READY stay low until the full count, and the
receiver then works.

run-wake-long
-------------
``wake_long.sp``: the wake bench run to 7.5 us on 24 periods of PRBS7, so that the tracking
path has about 5 us after READY. ``late`` figures are the eye from 5 us on.

========  =========  ===========  =============  ==============  ===========  ============
Light     wake_us    bit_errors   eye after      PWD after       late eye     late PWD
                                  READY (UI)     READY (UI)      (UI)         (UI)
========  =========  ===========  =============  ==============  ===========  ============
10 uA     2.213      0            0.975          0.016           0.975        0.017
200 uA    2.213      0            0.989          0.0015          0.993        0.0014
========  =========  ===========  =============  ==============  ===========  ============

No bit errors over 5 us after READY, and the eye does not drift as the tracking path takes over
from the held acquisition.

run-dsc-trip
------------
``dsc_trip.sp``: a DC sweep of cpr_dsc and its inverter as they sit in the receiver. A bench
source drives the whole limiter differentially about VMID through 1 kOhm a side, so the DSC sees
the common mode and the source resistance of the limiter's last stage, with the tracking
ladders of cpr_ocl on the limiter output (the loop itself open). The inverter drives cpr_outbuf
with READY high, which drives the kit inv_2 and 30 fF. The deck sweeps in 0.5 mV steps, then in
2 uV steps over 1 mV around the trip, and reports the DSC input (LAP minus LAN) at which the
inverter output crosses VDDD/2 (trip_error_mv), the same at DOUT, and the input common mode. The
plan's budget is 30 mV either way at every corner and crossing, which holds the DSC's share of
pulse-width distortion to 0.04 UI.

Command: ``make run-dsc-trip``.
