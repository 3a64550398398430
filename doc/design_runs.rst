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

The sections run-clock to run-wake-long were made once at tt before the DSC took its LVT mirror
(see run-dsc-trip) and were not run again since. run-overload was run again after the change,
from ``runs/receiver_runs.toml``, and read the same figures (2.1 CPU minutes).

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

=============  ===============  ===============  ==============  ==========
Corner         trip_error_mv    at DOUT (mV)     input CM (V)    30 mV
=============  ===============  ===============  ==============  ==========
tt             24.9             24.1             1.455           met
ss_cold        13.5             12.9             1.353           met
ss_hot         18.1             18.3             1.245           met
ff_hot         23.9             22.8             1.553           met
ff_lowv        22.8             23.3             1.267           met
ss_cold_lowrc  11.7             11.0             1.329           met
sf_lowv_cold   16.2             14.5             1.368           met
sf_highv_hot   18.8             15.9             1.581           met
fs_lowv_cold   23.3             23.7             1.340           met
fs_highv_hot   **35.8**         37.7             1.551           **missed**
=============  ===============  ===============  ==============  ==========

A positive error means the inverter trips with LAP above LAN. The target took 4.0 CPU minutes.

The first run of this deck, on the DSC as it then stood, read -16.5 mV at tt, -48.6 mV at
ss_cold, -34.2 mV at ff_hot, -48.4 mV at ss_cold_lowrc and -168.6 mV at sf_lowv_cold. The
standard pfet of the mirror has a threshold near 1.1 V there, so MIRROR sat at 0.45 V and the
pair was in triode, with a stage gain of 0.3. The mirror is now LVT (40/0.35) and the diode load
on the DSC output has a pfet 4.4 times its nfet, close to the output inverter's 6:1, so that the
rest level follows the trip point over the skews. Read at DOUT, a full 6:1 copy left 44 mV at
fs_highv_hot and 31 mV at ff_hot, and a pair at L = 0.5 um took fs_highv_hot only from 37.8 to
35.8 mV, so neither was kept. A second diode load on the MIRROR side made each of the four
corners tried worse (72 mV at tt).

What is left at fs_highv_hot comes from the mirror itself. A fast nfet pulls the inverter's trip
point down, the high supply lifts MIRROR, and the half volt between MIRROR and SWING then
unbalances the mirror through the devices' output conductance. The error is the same sign at
every corner, and the eye does not show it (0.992 UI, 0.004 UI of PWD there at 200 uA pp), but
the plan's budget is missed and the case stays open. A cascoded mirror, or a longer mirror at a
lower Vsg, may remove it; neither was tried.

The new DSC was checked on the eye bench at a 100 ps ceiling at the four locked corners (opening
at least 0.957 UI and PWD at most 0.037 UI, at ss_cold and 10 uA pp, no bit errors), at tt with
the bench's own 5 ps (0.986 UI and 0.011 UI at 10 uA pp, 0.989 UI and 0.010 UI at 200 uA pp, and
five mismatch samples within 0.012 UI of PWD), and on the pd bench at ff_hot (1.46 uA, as
before). The wake rows were not run again with it.

run-pd-glitch
-------------
``pd_glitch.sp``: the whole receiver (cpr_top, the sequencer as transistors) wakes with PRBS7 at
10 uA pp and a 50 MHz clock, so READY rises at about 2.26 us. PD then rises again at one eighth
of a bit steps into one of two bits of the light pattern, bit 926 (an isolated one, 2325 ns) and
bit 931 (an isolated zero, 2337.5 ns). The light takes about five eighths of a bit to reach DOUT
at ss_cold, so each set of eight phases catches DOUT steady, in its edge and steady in the other
state. ``tools/glitch.py`` reads the run from the moment PD crosses half the supply at the pin of
cpr_top: DOUT at that moment, the time until DOUT is below 10 % of VDDD, and the highest DOUT
once it has settled below 2 % of VDDD. It also checks that READY rose before PD and that DOUT
toggled in between.

A pulse is DOUT rising above 10 % of VDDD after PD (0.16 V at ss_cold, 0.2 V at ff_hot). That is
below an nfet threshold at every corner and well below the switching point of the kit inverter
that DOUT drives, so a bump under it cannot reach the next stage as data, and anything over it
is counted. A data edge that has already started when PD rises is allowed to finish or be cut
short, but DOUT must then be low within a gate delay or two.

The decks run at a 0.5 ns step ceiling. The data only has to reach DOUT, not with an accurate
width, and the PD edge is a breakpoint, so the step shrinks around it. The peaks of up to 72 mV
after a high DOUT falls are the trapezoidal ringing of that fall at this ceiling: at ss_cold,
phase 0, the samples after the fall read +45, -17, +8 and -4 mV.

Command: ``make run-pd-glitch``.

ss_cold

=====  ==========  ==========  ==========  ==========  ==========  ==========
Phase  One: DOUT   low after   peak after  Zero: DOUT  low after   peak after
(1/8)  at PD (V)   PD (ns)     (mV)        at PD (V)   PD (ns)     (mV)
=====  ==========  ==========  ==========  ==========  ==========  ==========
0      0.00        0.00        0.0         1.62        0.58        45.2
1      0.00        0.00        0.0         1.62        0.59        40.2
2      0.00        0.00        0.1         1.62        0.56        18.3
3      0.00        0.00        0.0         1.62        0.58        71.8
4      0.00        0.00        1.3         1.62        0.40        25.7
5      0.79        0.56        6.0         1.22        0.07        19.8
6      1.62        0.51        8.2         0.00        0.00        0.0
7      1.62        0.56        16.0        0.00        0.00        0.0
=====  ==========  ==========  ==========  ==========  ==========  ==========

ff_hot

=====  ==========  ==========  ==========  ==========  ==========  ==========
Phase  One: DOUT   low after   peak after  Zero: DOUT  low after   peak after
(1/8)  at PD (V)   PD (ns)     (mV)        at PD (V)   PD (ns)     (mV)
=====  ==========  ==========  ==========  ==========  ==========  ==========
0      0.00        0.00        0.1         1.98        0.29        4.3
1      0.00        0.00        0.1         1.98        0.29        1.2
2      0.00        0.00        0.2         1.98        0.30        45.6
3      0.00        0.00        24.6        1.39        0.05        6.5
4      1.98        0.30        11.4        0.00        0.00        0.1
5      1.98        0.29        26.8        0.00        0.00        0.1
6      1.98        0.29        33.1        0.00        0.00        0.1
7      1.98        0.28        16.0        0.00        0.00        0.1
=====  ==========  ==========  ==========  ==========  ==========  ==========

No case shows a pulse at either corner. When PD rises with DOUT high, DOUT is below 10 % of
VDDD 0.40 to 0.59 ns later at ss_cold and 0.28 to 0.30 ns later at ff_hot. At phase 5 at
ss_cold, DOUT was halfway up the isolated one (0.79 V) when PD rose, and the edge was cut short. The target took 57.9 CPU minutes (58 minutes at -j 1), twice the
30 CPU minutes aimed at: each case repeats the whole 2.3 us wake.

run-crossings
-------------
Each block's shortest bench, once at each crossing on the schematic: ``start`` (cpr_bias),
``tia_loop``, ``cmfb_loop`` and ``ac`` (cpr_tia), ``ocl_loop`` (cpr_ocl), ``pd`` (power-down of
cpr_top), ``noise``, ``dsc_trip`` (cpr_dsc), ``pd_glitch`` (cpr_outbuf, one case: PD three
eighths of a bit into the isolated one) and the eye at 10 and 200 uA pp. The eye here is the
eye bench at a 100 ps step ceiling (``build/runs/eye_coarse.sp``, which make writes from
``benches/eye.sp``), because the bench's own 5 ps takes about five CPU minutes a run. At tt the
two read within 0.012 UI of each other (10 uA pp: 0.997 against 0.986 UI of opening, 0.002
against 0.011 UI of PWD; 200 uA pp: 0.977 against 0.989 UI, 0.021 against 0.010 UI).

Command: ``make run-crossings``.

Limits are the specification's, and the plan's budgets are in parentheses. Each column is a
corner of the table at the top, its name split over two lines.

=====================  =========  =========  =========  =========  =========  =========  =================
Figure                 ss_cold    ff_lowv    sf_lowv    sf_highv   fs_lowv    fs_highv   Limit (plan)
                       lowrc                 cold       hot        cold       hot
=====================  =========  =========  =========  =========  =========  =========  =================
start_ns               106.8      108.9      121.1      92.9       154.2      92.9       500 (500)
tia_loop pm_deg        70.8       73.9       73.0       73.5       71.2       71.2       45 (45)
cmfb_loop pm_deg       70.9       59.5       63.9       52.6       67.3       52.6       45 (50 extracted)
ac zt_10meg_dbohm      76.69      79.80      78.11      78.67      78.11      78.68      76 (77)
ac bw_3db_mhz          360.8      **242.4**  297.0      296.2      303.3      305.6      250 (265)
ac sense_offset_mv     1.70       0.10       2.16       1.84       1.42       1.83       (6)
ocl_loop pm_deg        70.5       72.3       68.2       60.2       72.7       62.1       45 (60 tracking)
ocl_loop fc_track_khz  184        140        224        328        143        285        (500)
noise in_rms_ua        0.062      0.070      0.059      0.074      0.059      0.074      0.2 (0.16)
pd idd_pd_ua           0.49       0.94       0.49       0.73       0.50       1.01       2 (0.5)
dsc_trip trip_mv       11.7       22.8       16.2       18.8       23.3       **35.8**   (30)
eye_h_ui, 10 uA        0.974      0.986      0.953      0.987      0.979      0.992      0.6 (0.71)
pwd_ui, 10 uA          0.022      0.012      0.046      0.009      0.016      0.002      0.15 (0.11)
eye_h_ui, 200 uA       0.980      0.997      0.953      0.996      0.978      0.992      0.6 (0.71)
pwd_ui, 200 uA         0.019      0.001      0.046      0.003      0.020      0.004      0.15 (0.11)
bit_errors, both       0          0          0          0          0          0          (0)
pd_glitch peak (mV)    **1627**   0.1        0.1        0.1        0.1        0.1        (no pulse)
=====================  =========  =========  =========  =========  =========  =========  =================

Every row of the specification holds at the crossings except the bandwidth at ff_lowv, 242.4 MHz
against at least 250 MHz, the failure of review finding R8, which is still in the TIA as
committed. The transimpedance at ss_cold_lowrc, 76.69 dBohm, meets its limit but not the plan's
77 dBohm. Both belong to cpr_tia, which was not changed here.

The DSC's trip error at fs_highv_hot, 35.8 mV, is over the plan's 30 mV (see run-dsc-trip).
The eye there is still 0.99 UI with 0.004 UI of PWD, so the budget's share for the DSC is not
used up at the eye. The power-down current is highest at fs_highv_hot (1.01 uA), above the
plan's 0.5 uA and within the limit of 2 uA. The CMFB margin is lowest at the hot, high-supply
crossings (52.6 deg), which leaves 2.6 deg for extraction against the plan's 50 deg.

The one pd_glitch case at ss_cold_lowrc shows a pulse. DOUT is at 0 V when PD crosses half the
supply, starts to rise 50 ps later, reaches 1.63 V at 0.34 ns and is back below 0.16 V at
0.56 ns, about 0.33 ns (0.13 UI) wide at half height. This is the isolated one itself: its
edge had already passed the NOR in cpr_outbuf when the squelch, two gates behind PD, arrived
there, so the bit is cut short rather than made up. At the other five crossings the same phase
falls before that edge and DOUT stays below 0.2 mV. Because the squelch is asynchronous, some
phase at every corner will leave such a cut-short bit (at ss_cold it lies between phases 4 and
5, where phase 5 catches DOUT already at 0.79 V). By the rule of run-pd-glitch it is a failure,
and it stays listed as one. Whether a bit already at the output stage may be cut short, rather
than fully suppressed, is a question for the specification's reading of "no DOUT pulse".

The target took about 32 CPU minutes: 20.0 for the block benches (measured, with a finer DSC
sweep than the committed one, which saves about 4 of them), 2 for the twelve eye runs and 11 for
the six pd_glitch runs (wall time at ``-j 1``).

Run time
--------
CPU time of each new target, measured with ``/usr/bin/time`` around ``make`` at ``JOBS=1``
(``make JOBS=2`` halves the wall time).

=================  ============  ==============================================
Target             CPU minutes   Note
=================  ============  ==============================================
run-dsc-trip       4.0           ten DC sweeps
run-crossings      about 32      see run-crossings
run-pd-glitch      57.9          32 wake runs of 2.3 us, over the 30 minutes aimed at
=================  ============  ==============================================

Not run
-------
The crossings ran once, on the schematic, with the TIA core not yet drawn. The mixed ends of the
skewed corners (1.62 V hot, 1.98 V cold) were not run. The eye at the crossings uses a 100 ps
step ceiling, not the eye bench's own 5 ps, and has no mismatch samples. pd_glitch ran at
10 uA pp only, and at the crossings at one phase only. The wake rows (wake, wake_eye_h,
wake_pwd, function) were not run again after the DSC change, and neither were run-clock,
run-offset-wake, run-acq-phase, run-powerup and run-wake-long.

