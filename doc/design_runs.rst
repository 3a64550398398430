Design runs
===========

These are runs that no row of the specification judges. They sit in their own configuration,
``runs/receiver_runs.toml``, outside ``signoff/`` because CI runs every configuration there. It
includes the locked limits, so it has the four locked corners, and adds the corners below. Each
run goes through ``signoff sim runs/receiver_runs.toml`` from the make target named, with the
TIA core extracted from its layout and every other block from its schematic with estimated wire
loads, on the design of the commit that a section names, or where it names none, on the
design as committed with that section. Figures are copied from the run's printout
and the decks are in ``benches/``. "After READY" figures are the eye of DOUT from READY to the
end of the run.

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

Every run below was made again after the TIA was resized, the offset loop gained its tracking
lead and the DSC its L = 0.7 mirror, with the core extracted. The acquisition pair of cpr_ocl
went from 10 to 6 um after these runs (for margin under constant light); of the runs that it can
move (those with a wake-up), only the wake bench at ss_cold was made again with it, and it read
0.965 UI and 0.020 UI after READY at 10 uA pp and 0.923 UI and 0.068 UI at 200 uA pp.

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
crossing spread at the TIA output         0.0018 UI   at most 0.05 UI
(1 - eye_h_ui)
INP excursion from its mean               35.5 mV     within 30 mV of the rest level
AGC level                                 1.59 V      shunt fully on
========================================  ==========  ======================================

The input excursion is 5.5 mV over the plan's figure, up from 31.2 mV before the TIA's Rf went
from 4.4 to 4.7 kOhm; it is not a row of the specification, and the crossing spread it causes is
the 0.0018 UI above (5.4 CPU minutes).

run-clock
---------
``wake_stress.sp`` with tclk: the wake bench with CLK at 40 MHz (25 ns) and 55 MHz (18.18 ns).

=========  ========  =========  ===========  =============  =============
CLK        Light     wake_us    bit_errors   eye after      PWD after
                                             READY (UI)     READY (UI)
=========  ========  =========  ===========  =============  =============
40 MHz     10 uA     2.778      0            0.960          0.021
55 MHz     10 uA     2.026      0            0.913          0.069
40 MHz     200 uA    2.778      0            0.985          0.002
55 MHz     200 uA    2.026      0            0.948          0.037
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
+10 mV     10 uA     2.213      0            0.908          0.074
-10 mV     10 uA     2.213      0            0.897          0.080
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
50 ns      10 uA     2.213      0            0.979          0.002
130 ns     10 uA     2.213      0            0.957          0.019
210 ns     10 uA     2.213      0            0.955          0.026
290 ns     10 uA     2.213      0            0.887          0.089
50 ns      200 uA    2.213      0            0.979          0.015
130 ns     200 uA    2.213      0            0.946          0.032
210 ns     200 uA    2.213      0            0.938          0.006
290 ns     200 uA    2.213      0            0.897          0.060
=========  ========  =========  ===========  =============  =============

The correction that ACQ holds does depend on where in the pattern it falls: the PWD after
READY moves from 0.002 to 0.089 UI at 10 uA pp. The worst of the four is within 0.15 UI. Only
tt was run (55.9 CPU minutes).

run-powerup
-----------
``powerup.sp``: cpr_top with VDDA, VDDD and the diode supply ramped from 0 to 1.8 V over 1 us
while PD follows the supply at 1, PD falling at 1.5 us, PRBS7 light at 10 uA pp on throughout.

==================================  ==========
Figure                              Result
==================================  ==========
DOUT, highest before 3.5 us         67 mV
READY, highest before 3.5 us        58 mV
wake_us from PD release             2.223
bit_errors after READY              0
eye after READY                     0.906 UI
PWD after READY                     0.076 UI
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
10 uA     2.213      0            0.973          0.006           0.976        0.011
200 uA    2.213      0            0.978          0.013           0.979        0.012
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
tt             3.1              2.9              1.455           met
ss_cold        0.5              0.0              1.354           met
ss_hot         0.9              1.1              1.245           met
ff_hot         -8.3             -8.8             1.554           met
ff_lowv        -4.4             -4.0             1.267           met
ss_cold_lowrc  -1.5             -1.6             1.330           met
sf_lowv_cold   0.5              -1.2             1.368           met
sf_highv_hot   -5.7             -8.2             1.582           met
fs_lowv_cold   4.6              4.8              1.340           met
fs_highv_hot   3.6              5.6              1.551           met
=============  ===============  ===============  ==============  ==========

A positive error means the inverter trips with LAP above LAN. The target took 3.6 CPU minutes
(4.1 minutes of wall time at ``JOBS=1``).

The first run of this deck, on the DSC as it then stood, read -16.5 mV at tt, -48.6 mV at
ss_cold, -34.2 mV at ff_hot, -48.4 mV at ss_cold_lowrc and -168.6 mV at sf_lowv_cold. The
standard pfet of the mirror has a threshold near 1.1 V there, so MIRROR sat at 0.45 V and the
pair was in triode, with a stage gain of 0.3. The mirror became LVT (40/0.35) and the diode load
on the DSC output got a pfet 4.4 times its nfet, close to the output inverter's 6:1, so that the
rest level follows the trip point over the skews. That left +11.7 to +35.8 mV, over the budget
at fs_highv_hot, all of one sign: SWING rests near the inverter's trip, half a volt above
MIRROR, and the mirror's output conductance turns that into an offset. A full 6:1 copy of the
diode load (44 mV at fs_highv_hot), a pair at L = 0.5 um (35.8 mV) and a second diode load on
the MIRROR side (72 mV at tt) were tried and dropped. The mirror at L = 0.7 um brought every
corner and crossing within 9 mV (the table above). It slows the pull-up of SWING, and the eye
bench at 10 uA pp read 0.047 UI of PWD at ss_cold against 0.035 UI at L = 0.35 (0.003 UI at tt,
0.014 UI at ff_hot).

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
width, and the PD edge is a breakpoint, so the step shrinks around it. The peaks of up to 58 mV after a high DOUT falls are the trapezoidal ringing of that fall at this
ceiling: at ss_cold, phase 0 of the zero, the samples after the fall read +315, -91, +58, -18
and +8 mV.

Command: ``make run-pd-glitch``, on commit bdeb2a4 (cpr_outbuf with its last stage a NOR with
PD), with ``tools/glitch.py`` as it reads an edge cut short under the pulse level (below).

ss_cold

=====  ==========  ==========  ==========  ==========  ==========  ==========
Phase  One: DOUT   low after   peak after  Zero: DOUT  low after   peak after
(1/8)  at PD (V)   PD (ns)     (mV)        at PD (V)   PD (ns)     (mV)
=====  ==========  ==========  ==========  ==========  ==========  ==========
0      0.00        0.00        1.7         1.46        0.19        27.3
1      0.00        0.00        1.7         1.40        0.21        12.1
2      0.00        0.00        1.6         1.49        0.19        30.0
3      0.00        0.00        2.5         1.41        0.20        19.7
4      0.00        0.00        9.2         1.53        0.20        24.3
5      0.14        0.00        3.4         0.01        0.00        5.4
6      1.55        0.18        6.9         0.00        0.00        3.7
7      1.60        0.20        16.0        0.00        0.00        3.7
=====  ==========  ==========  ==========  ==========  ==========  ==========

ff_hot

=====  ==========  ==========  ==========  ==========  ==========  ==========
Phase  One: DOUT   low after   peak after  Zero: DOUT  low after   peak after
(1/8)  at PD (V)   PD (ns)     (mV)        at PD (V)   PD (ns)     (mV)
=====  ==========  ==========  ==========  ==========  ==========  ==========
0      0.00        0.00        3.5         1.35        0.08        34.6
1      0.00        0.00        2.4         1.28        0.07        26.3
2      0.00        0.00        2.4         1.37        0.08        34.7
3      0.00        0.00        13.8        1.38        0.06        30.6
4      1.27        0.07        15.1        0.00        0.00        2.5
5      1.26        0.08        20.6        0.00        0.00        2.5
6      1.29        0.07        29.9        0.00        0.00        2.4
7      1.37        0.08        22.3        0.00        0.00        2.5
=====  ==========  ==========  ==========  ==========  ==========  ==========

No case shows a pulse at either corner. When PD rises with DOUT high, DOUT is below 10 % of
VDDD 0.18 to 0.21 ns later at ss_cold and 0.06 to 0.08 ns later at ff_hot, against 0.45 to
0.62 ns and 0.22 to 0.30 ns before the last stage took PD. At phase 5 of the isolated one at
ss_cold, DOUT had reached 0.14 V on its rising edge when PD crossed half the supply, and PD
stopped it there. The first reading of that case stopped with an error, because
``tools/glitch.py`` looked for DOUT falling through 10 % of VDDD and it never rose that far; the
script now takes such an edge as low at PD, and its tests hold both this case and an edge that
rises past the pulse level after PD. The target took 78.1 CPU minutes (39.4 minutes of wall time
at ``JOBS=2``, with other runs on the same machine), against 89.5 CPU minutes before: each case
repeats the whole 2.3 us wake.

Planted circuit faults
----------------------
Two of the four planted faults sit in undrawn blocks, and each was applied to a copy of the
project (``patch -p1``, then ``make all``) and its row's bench run there at every corner with
``--samples 0``.

``tests/faults/agc_replica_on_nd.patch`` takes the gate of cpr_ocl's AGC replica (XMAR) from ND,
the nfet side of the correction mirror, in place of CD. The gain-reduction shunt of cpr_tia then
turns on at the 5 uA of average light of the ac bench (AGC 1.73 V in place of 0.044 V at tt).

=======  ===================  ==================  ====================  ===================
Corner   zt_10meg clean       zt_10meg fault      bw_3db clean          bw_3db fault
=======  ===================  ==================  ====================  ===================
tt       79.75 dBohm          76.22 dBohm         314.1 MHz             444.6 MHz
ss_cold  80.49 dBohm          80.49 dBohm         295.1 MHz             295.0 MHz
ss_hot   80.88 dBohm          80.81 dBohm         267.5 MHz             270.2 MHz
ff_hot   78.73 dBohm          **74.70 dBohm**     321.6 MHz             480.7 MHz
ff_lowv  80.99 dBohm          77.51 dBohm         259.8 MHz             370.3 MHz
=======  ===================  ==================  ====================  ===================

zt_10meg fails at ff_hot, which is the row the [[fault]] entry names. At ss_cold ND is too low to
open the replica, so the fault does nothing there. The model moves too, because its TIA comes
from the core run, which holds the shunt off itself, while the receiver's ac bench it is compared
with carries the fault. The model bench on the faulty copy
(``signoff sim signoff/receiver.toml model --corner tt,ff_hot``) read:

=======  ==================  ==================  ==================  ==================
Corner   bw_error_pct clean  bw_error_pct fault  sens_oma_dbm clean  sens_oma_dbm fault
=======  ==================  ==================  ==================  ==================
tt       2.27                **27.72**           -14.46              -15.42
ff_hot   3.64                **30.65**           -13.31              -14.56
=======  ==================  ==================  ==================  ==================

so model_bw fails at both corners as well (the receiver reads 444.6 MHz at tt against the
model's 321.3 MHz). The clean model figures are from the model bench's own runs before the merge
(``doc/model.rst``).

``tests/faults/bias_startup_on_vp.patch`` takes the gate of cpr_bias's start-up sensor (XMSX)
from VP in place of VN, so the reference never starts. bias_start reads 2900 ns at every corner
against 93.2 to 116.0 ns clean (limit 500 ns), and the TIA's bias current is picoamperes in
place of 51.8 uA at tt. The start bench now counts a reference still under 10 uA at the end as
never settling (``doc/design_failures.rst``).

Eye bench step ceiling
----------------------
The eye bench ran at a 5 ps step ceiling (the default with ``tran 5p``), about 4.4 CPU minutes a
run and 133 of the 221 CPU minutes of the whole sign-off run. The bench was run at every corner
and mismatch sample (30 runs, ``signoff sim signoff/receiver.toml eye -j 8``, TIA core extracted)
with a 15 ps ceiling and compared with the sign-off run of d273f2a at 5 ps. Every eye opening and
PWD read within 0.00018 UI of the 5 ps figure, and the 30 runs took 43 CPU minutes. At tt and
10 uA pp, single runs at other ceilings read:

=======  ============  ===========  ===========
Ceiling  Opening (UI)  PWD (UI)     CPU (s)
=======  ============  ===========  ===========
5 ps     0.98847       0.00288      240
10 ps    0.98846       0.00292      121
15 ps    0.98847       0.00291      85
20 ps    no figure     no figure    (timestep too small)
25 ps    0.98806       0.00301      57
30 ps    0.98734       0.00313      50
50 ps    0.99402       0.00292      35
=======  ============  ===========  ===========

The bench now runs at 15 ps. The 20 ps run stopped at 222 ns with a timestep too small on the
bench supply of the control buffers; with Gear integration the same ceiling ran and read
0.98826 UI.

PD against a data edge
----------------------
``outbuf_pd.sp`` drives cpr_outbuf alone: DIN from a kit inverter, PD from a kit buffer with
20 fF for its other loads, READY high, and DOUT into an inv_2 and 30 fF. The data edge rises at
61 offsets from -400 to +200 ps, 10 ps apart, around the PD edge, and the deck reads DOUT from the
moment PD crosses half the supply. Where DOUT was under 2 % of VDDD then, it prints the highest
DOUT afterwards, and where it was higher, the time until DOUT is under 10 % of VDDD. The bench
is in both configurations, so that its two figures are rows at the five corners of the receiver.

Command: ``signoff sim runs/receiver_runs.toml outbuf_pd --corner C --samples 0`` for each corner
below, with cpr_outbuf before and after its last stage became a NOR with PD.

==============  ===============  ===============  ===============  ===============
Corner          Before: highest  Before: pulse    After: highest   After: DOUT low
                DOUT after PD    window (ps)      DOUT after PD    after PD (ns)
==============  ===============  ===============  ===============  ===============
tt              1.85 V           -80 to +50       0.057 V          0.084
ss_cold         not run          not run          0.038 V          0.154
ss_cold_lowrc   1.68 V           -60 to +170      0.038 V          0.154
ff_hot          2.02 V           -80 to +20       0.085 V          0.060
ff_lowv         not run          not run          0.077 V          0.101
sf_lowv_cold    not run          not run          0.031 V          0.120
sf_highv_hot    not run          not run          0.066 V          0.059
fs_lowv_cold    not run          not run          0.055 V          0.123
fs_highv_hot    not run          not run          0.087 V          0.075
==============  ===============  ===============  ===============  ===============

The window is the range of offsets at which DOUT was low at PD and then rose above 10 % of VDDD.
After the change none does at any corner; the highest bump is 44 % of that threshold. At tt the
eye bench reads 0.98743 UI and 0.0040 UI of PWD at 10 uA pp against 0.98847 and 0.0029 before,
and the supply current rises by 3.5 uA.

run-crossings
-------------
Each block's shortest bench, once at each crossing, with the TIA core extracted: ``start``
(cpr_bias), ``tia_loop``, ``cmfb_loop`` and ``ac`` (cpr_tia), ``ocl_loop`` (cpr_ocl), ``pd``
(power-down of cpr_top), ``noise``, ``dsc_trip`` (cpr_dsc), ``pd_glitch`` (cpr_outbuf, one case:
PD three eighths of a bit into the isolated one) and the eye at 10 and 200 uA pp. The eye here is
the eye bench at a 100 ps step ceiling (``build/runs/eye_coarse.sp``, which make writes from
``benches/eye.sp``), because the bench's own 5 ps takes about five CPU minutes a run. At tt the
two read within 0.012 UI of each other (10 uA pp: 0.997 against 0.986 UI of opening, 0.002
against 0.011 UI of PWD; 200 uA pp: 0.977 against 0.989 UI, 0.021 against 0.010 UI).
The eye bench itself now runs at a 15 ps ceiling (next section), and run-crossings uses it as
it stands; the crossings' eye figures below are from the 100 ps run.

Command: ``make run-crossings``.

Limits are the specification's, and the plan's budgets are in parentheses. Each column is a
corner of the table at the top, its name split over two lines.

=====================  =========  =========  =========  =========  =========  =========  =================
Figure                 ss_cold    ff_lowv    sf_lowv    sf_highv   fs_lowv    fs_highv   Limit (plan)
                       lowrc                 cold       hot        cold       hot
=====================  =========  =========  =========  =========  =========  =========  =================
start_ns               94.1       101.7      107.1      94.2       103.0      91.1       500 (500)
tia_loop pm_deg        65.8       68.9       66.1       69.1       66.4       68.1       45 (45)
cmfb_loop pm_deg       88.8       72.4       74.1       61.0       86.4       64.7       45 (50 extracted)
ac zt_10meg_dbohm      78.13      80.99      79.49      80.00      79.47      80.00      76 (77)
ac bw_3db_mhz          367.1      259.4      322.4      294.0      324.8      299.5      250 (265)
ac sense_offset_mv     1.58       0.07       2.03       2.17       1.30       2.02       (6)
ocl_loop pm_deg        71.6       76.4       72.8       68.1       74.5       68.9       45 (60 tracking)
ocl_loop fc_track_khz  230        167        269        391        176        337        (500)
noise in_rms_ua        0.060      0.067      0.058      0.069      0.058      0.069      0.2 (0.16)
pd idd_pd_ua           0.49       0.94       0.49       0.73       0.50       1.01       2 (0.5)
dsc_trip trip_mv       -1.5       -4.4       0.5        -5.7       4.6        3.6        (30)
eye_h_ui, 10 uA        0.963      0.955      0.949      0.983      0.977      0.980      0.6 (0.71)
pwd_ui, 10 uA          0.036      0.032      0.041      0.008      0.017      0.017      0.15 (0.11)
eye_h_ui, 200 uA       0.962      0.958      0.948      0.992      0.986      0.982      0.6 (0.71)
pwd_ui, 200 uA         0.037      0.038      0.049      0.003      0.009      0.017      0.15 (0.11)
bit_errors, both       0          0          0          0          0          0          (0)
pd_glitch peak (mV)    **1627**   0.1        0.2        0.1        0.1        0.2        (no pulse)
  after the fix (mV)   16.7       2.2        11.2       2.4        4.7        5.9        (no pulse)
=====================  =========  =========  =========  =========  =========  =========  =================

Every row of the specification holds at every crossing. The bandwidth is lowest at ff_lowv,
259.4 MHz on the extracted core, which is why that crossing is now the fifth corner of the
receiver configuration. The plan's 265 MHz is a schematic figure with the wiring budgets in
place (280.7 MHz there); the extracted outputs carry more wiring than budgeted
(``doc/layout.rst``). The power-down current is highest at fs_highv_hot (1.01 uA), above the
plan's 0.5 uA and within the limit of 2 uA. The PWD is highest at sf_lowv_cold (0.049 UI at
200 uA pp, the ones short), within the plan's 0.11 UI.

The one pd_glitch case at ss_cold_lowrc shows a pulse, as it did before the TIA and DSC
changes. DOUT is at 0 V when PD crosses half the supply, crosses half the supply upward 0.18 ns
later and falls back through it at 0.48 ns, a pulse 0.30 ns (0.12 UI) wide at full swing. It is
the isolated one itself: its edge had already passed the NOR in cpr_outbuf when the squelch, two
gates behind PD, arrived there, so the bit is cut short rather than made up. At the other five
crossings the same phase falls before that edge and DOUT stays below 0.2 mV. Because the squelch
is asynchronous, a data edge that reaches the output gate within the squelch's own delay after
PD always comes out as such a cut bit, at any corner; no order of gates closes that window, only
narrows it. By the rule of run-pd-glitch the case was a failure.

The fix closes the window at the last gate instead: cpr_outbuf's driver is now a NOR with PD
itself, whose PD nfet holds DOUT under 10 % of VDDD while PD is still at half the supply
(``PD against a data edge`` above). The six pd_glitch cases were run again on commit bdeb2a4
(``signoff sim runs/receiver_runs.toml pd_glitch --corner`` with the six crossings,
``--at phase=3 --at state=1 --samples 0 -j 2``, 16.0 CPU minutes). None shows a pulse, and the
highest DOUT after PD is 16.7 mV at ss_cold_lowrc (second line of the table). The other rows of
the table are from the run before the fix and were not run again.

The target took 46.7 CPU minutes (18.0 minutes of wall time at ``JOBS=3``), over the 30 aimed
at: the six pd_glitch runs each repeat the whole 2.3 us wake.

Run time
--------
CPU time of each target (user time of ``make`` under ``time``). The targets ran at the same
time as others, so their wall times overlap.

=================  ============  ==============================================
Target             CPU minutes   Note
=================  ============  ==============================================
run-overload       5.4           one 660 ns run of cpr_rx
run-powerup        7.2           one wake run with the supply ramp
run-offset-wake    12.8          two wake runs
run-clock          27.1          four wake runs
run-acq-phase      55.9          eight wake runs
run-wake-long      34.0          two 7.5 us wake runs
run-dsc-trip       3.6           ten DC sweeps
run-crossings      46.7          block benches, twelve eye runs, six pd_glitch runs
run-pd-glitch      78.1          32 wake runs of 2.3 us, over the 30 minutes aimed at (89.5 before)
run-model-burst    7.8           two burst runs of cpr_rx and the model bench at tt
run-burst-settle   61.8          twenty burst runs of cpr_rx, five corners
run-burst-cid      34.8          ten 850 ns burst runs of cpr_rx, five corners
run-prbs15         134.1         ten 3.5 us PRBS15 runs of cpr_rx, five corners
run-burst-top      97.0          eight runs of cpr_top of 2.2 to 2.7 us at tt
=================  ============  ==============================================

Not run
-------
The mixed ends of the skewed corners (1.62 V hot, 1.98 V cold) were not run. The eye at the
crossings used a 100 ps step ceiling, not the eye bench's own ceiling, and has no mismatch samples.
pd_glitch ran at 10 uA pp only, and at the crossings at one phase only. The runs at tt were not
repeated at other corners.
The burst rows, ``run-burst-settle`` and ``run-burst-cid`` time FAST and SLOW for 55 MHz only;
40 MHz was run in ``run-burst-top`` at tt only. A BURST raised later than the preamble's first
bit, and bursts at the crossings, were not run.

run-model-prbs15
----------------
The model's eye against the transistors' on the same PRBS15 segment at tt, to show that the
model carries the threshold wander of the offset loop (design review R17). ``prbs15_eye.sp`` is
the eye bench with the first 1400 bits of PRBS15 from the all-ones state in place of PRBS7
(``benches/lib/prbs15_light.sp``, written by ``make light15``), from the operating point at
average light, with ACQ at 0, at the eye bench's 15 ps step ceiling. Its eye is read at DOUT at
half the supply by ``model/waves.py`` over the whole segment after four bits. The model's side
is the bench ``model`` at tt (see ``doc/model.rst``), whose PRBS15 period begins with the same
1400 bits. Its eye is read at the decision point over those bits.

==========  =====================  ===============  ===============  ============
Light       Run                    Opening (UI)     PWD (UI)         bit_errors
==========  =====================  ===============  ===============  ============
10 uA pp    transistors            0.875            0.093            0
10 uA pp    model                  0.862            0.107            0
200 uA pp   transistors            0.977            0.013            0
200 uA pp   model                  0.973            0.002            0
==========  =====================  ===============  ===============  ============

The PWD has the same sign in both (the ones are long, since the segment's ones density of 0.43
pulls the correction down), and at 10 uA pp the model reads 0.014 UI more than the transistors.
Over the whole PRBS15 period the model reads 0.862 UI and 0.0013 UI of PWD at 10 uA pp: the
wander comes from the segment's start, and a PRBS7 run or a linear high-pass in the model would
not show it. At 200 uA pp the transistors read 0.011 UI more PWD than the model, which has no
AGC shunt and no TIA nonlinearity.

Both sides of this table ran in normal tracking. The eye benches now drive SLOW at 1, as in a
payload, and the model prints its own eye in slow tracking on the same bits
(``model_seg_pwd_slow_10u_ui``, 0.060 UI at tt, ``doc/model.rst``). The target was not run
again since.

Two earlier cuts of the model read 0.060 UI (tracking gain taken in the dark) and 0.118 UI
(tracking gain at the right light, with a linear integrator) at 10 uA pp. Both are noted in
``doc/design_failures.rst``. Only tt was run.

The target took 17.4 CPU minutes at ``JOBS=1`` (user and system time of ``make`` under
``time``): about 7.6 minutes for each transistor run and 2 minutes for the model bench.

Burst bench
-----------
``burst.sp`` starts cpr_rx from the operating point at the previous light level (``ipp_prev`` pp
per photodiode, 0 for dark), awake and tracking: READY is 1, ACQ and PD are 0, and SLOW is 1 as
it is during a payload. At 20 ns the light ramps from the previous average to a burst at ``ipp``
pp, which is 128 bits of 1010 from a one (320 ns) and then PRBS7 from the all-ones state
(``benches/lib/burst_light.sp``, written by ``make light-burst``). A second source in series with
the pattern holds the previous average and steps to 0 across the preamble's first edge. FAST and
SLOW come from kit buffers, timed as the sequencer drives them with CLK at ``tclk``.

==================================  ===============================  ================
Event                               Time                             At 55 MHz
==================================  ===============================  ================
Preamble starts, BURST rises        ``tburst``                       20 ns
FAST rises, SLOW falls              ``tburst + tclk + 0.3 ns``       38.5 ns
FAST falls                          8 ``tclk`` later                 183.9 ns
SLOW rises                          4 ``tclk`` later                 256.7 ns
Payload starts                      ``tburst`` + 320 ns              340 ns
Run ends                                                             670 ns
==================================  ===============================  ================

The 0.3 ns stands for the sequencer's clock-to-output delay. ``tclk`` is 18.182 ns unless a run
sets it. At 40 MHz the 13 clocks from the preamble's start to SLOW take 325 ns, so SLOW rises at
345.3 ns, 5.3 ns into the payload.

``tools/burst.py`` reads DOUT at half the supply. The sampling phase comes from the crossings
from the fourth payload bit on, so the preamble's last edges, which reach DOUT after the payload
has started, are left out. Every payload bit in the run is compared with PRBS7 at the whole-bit
delay of the chain (0 to 3 bits) that gives the fewest errors. The opening and PWD are those of
``tools/eye.py``, taken over the crossings between the centres of the first and the 127th
payload bit. Like the eye bench's, they fold a pulse-width error beyond half a bit back into
the bit, so a DOUT that far off is caught by its bit errors.

``burst_cid.sp`` is the same bench with a payload that opens with exactly 72 ones (65 ones and
then PRBS7 from the all-ones state, whose first seven bits are ones), run to 850 ns. Its eye is
read over the 127 bits after the run of ones (``--identical 72``).

Before the fast and slow modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench was run on commit 8331a34, in which FAST and SLOW reach cpr_ocl and do nothing there,
with ``signoff sim signoff/receiver.toml burst --corner tt --at ipp=... --at ipp_prev=... --samples 0``,
and the bench burst_cid once with ``signoff sim runs/receiver_runs.toml``. Only the tracking path
moves the correction. Over the whole run the AGC level moves by 3 to 7 mV, and by 39 mV from
1.59 V after 200 uA pp.

==============  ============  ===========  ==========  ==========  =============  ==========
Bench           Change        Opening      PWD         Payload     Bits a single  CPU (s)
                (uA pp)       (UI)         (UI)        bit errors  one lasts
==============  ============  ===========  ==========  ==========  =============  ==========
burst           dark to 10    0.587        0.355       32          1.6 to 1.7     100
burst           200 to 10     no figure    no figure   no figure   DOUT low       70
burst           dark to 200   0.189        0.581       51          2.2 or more    90
burst           10 to 200     0.567        0.065       32          1.9 or more    91
burst_cid       dark to 10    0.525        0.431       32                         118
==============  ============  ===========  ==========  ==========  =============  ==========

With the average light uncancelled, DOUT is high for most of each bit: after dark a single one
at 10 uA pp lasts 1.6 to 1.7 bits and a single zero 0.33 to 0.42. That is a PWD of about
+0.64 UI, which the eye reads folded back as -0.355 UI. At 200 uA pp the single zeros are mostly
gone from DOUT, and 200 to 10 uA pp leaves DOUT low from the preamble on, so the measurement stops
with "DOUT does not cross 0.9 V in the payload, it stays low" and the rows get no figure. The CPU
column is the user time of ``signoff sim`` under ``/usr/bin/time``, one run a command.

run-model-burst
~~~~~~~~~~~~~~~
The model's burst settling against the transistors' at tt, for a burst at 10 uA pp after dark
and after 200 uA pp. ``burst_settle.sp`` is ``burst.sp`` with its own copy of cpr_rx, in which a
0 V source sits in each of cpr_ocl's correction outputs (``tests/test_model.py`` holds the copy
to ``design/cpr_rx.sp``). It writes the uncancelled current per photodiode, the burst's average
light less the correction, against the correction before the burst. ``tools/burst.py`` reads it
as the model bench reads the model's own: averaged over the 5 ns before each moment (one
preamble period), the settling time runs from the preamble's start until that average stays
within 0.3 uA to the end of the run at 670 ns. The model's side is the bench ``model`` at tt
(``doc/model.rst``), whose burst runs follow ``burst.sp``'s light and FAST and SLOW timing.

Command: ``make run-model-burst`` (``JOBS=1``) on commit b71558a, 7.8 CPU minutes (user and
system time of ``make`` under ``time``, beside other runs): about 2 minutes for each transistor
run and the rest for the model bench.

==============  ============  ==============  ==============  ==============  ===========
Change          Run           Settling (ns)   At 193.9 ns     At 340 ns       Eye, PWD
                                              (uA)            (uA)            (UI)
==============  ============  ==============  ==============  ==============  ===========
dark to 10      transistors   122.1           -0.08           +0.06           0.986, 0.005
dark to 10      model         115.4           +0.02           -0.00
200 to 10       transistors   107.7           -0.07           +0.08           0.991, 0.000
200 to 10       model         151.0           -0.18           -0.10
==============  ============  ==============  ==============  ==============  ===========

The uncancelled current is the 5 ns average at the moment that FAST's gain has faded at tt
(193.9 ns) and at the payload's start. The transistors' payload has no bit errors in either run.
Through the burst the transistors' averaged uncancelled current reads (uA):

===========  =======  =======  =======  =======  =======  =======  =======
Run          40 ns    60 ns    80 ns    100 ns   120 ns   140 ns   160 ns
===========  =======  =======  =======  =======  =======  =======  =======
dark, tr.    5.02     3.94     4.01     2.59     1.14     0.35     0.04
200, tr.     -94.92   -67.46   -22.05   -4.01    -0.72    -0.00    0.07
===========  =======  =======  =======  =======  =======  =======  =======

Both settle within the 8 clocks of FAST. The model is within 7 ns of the transistors after dark
and 43 ns slower after 200 uA pp, where it is still within 0.2 uA when FAST has faded; the
cause of the difference was not examined. Only tt was run, and the model's own traces were not
tabulated in this run.

run-burst-settle
~~~~~~~~~~~~~~~~
``make run-burst-settle`` runs ``burst_settle.sp`` (``run-model-burst``, above) at the five
corners of the receiver configuration for the four changes of level, with FAST and SLOW timed
for 55 MHz. ``tools/burst.py`` reads the uncancelled current per photodiode, averaged over the
5 ns before each moment, 10 ns after FAST falls (193.9 ns), at the payload's start and at the
run's end, and the AGC level at 193.9 ns less its mean over the run's last 5 ns. On commit
b71558a with ``JOBS=2`` it took 61.8 CPU minutes (user and system time of ``make`` under
``time``, beside other runs).

==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======
Corner      Change        At 193.9 ns  AGC less     At 340 ns    At 665 ns    Opening     PWD          Bit
            (uA pp)       (uA)         final (mV)   (uA)         (uA)         (UI)        (UI)         errors
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======
tt          dark to 10          -0.08         +0.3        +0.06        -0.04  0.986           -0.0053  0     
tt          200 to 10           -0.07         +0.7        +0.08        +0.04  0.991           +0.0003  0     
tt          dark to 200         +0.19         -1.2        +0.32        -0.16  0.995           +0.0001  0     
tt          10 to 200           +0.21         -1.1        +0.33        -0.13  0.996           +0.0002  0     
ss_cold     dark to 10          +0.10         -0.6        +0.09        +0.04  0.936           -0.0522  0     
ss_cold     200 to 10           -0.29         +2.9        +0.04        +0.03  0.934           -0.0549  0     
ss_cold     dark to 200         +3.56         -5.7        +0.48        +0.09  0.940           -0.0542  0     
ss_cold     10 to 200           +1.79         -2.9        +0.16        -0.21  0.938           -0.0556  0     
ss_hot      dark to 10          +0.18         -1.0        +0.08        +0.04  0.975           +0.0095  0     
ss_hot      200 to 10           -0.20         +1.8        +0.04        +0.03  0.979           +0.0074  0     
ss_hot      dark to 200         +1.73         -1.1        +1.33        +0.94  0.979           +0.0149  0     
ss_hot      10 to 200           +1.53         -0.7        +1.36        +0.98  0.979           +0.0151  0     
ff_hot      dark to 10          -0.82         +0.9        -0.49        -0.64  0.954           -0.0383  0     
ff_hot      200 to 10           -0.89         +1.8        -0.48        -0.54  0.963           -0.0316  0     
ff_hot      dark to 200         -0.63         -9.0        -0.80        -1.47  0.983           +0.0144  0     
ff_hot      10 to 200           -0.63         -8.5        -0.78        -1.44  0.983           +0.0145  0     
ff_lowv     dark to 10          -0.27         -0.3        -0.24        -0.31  0.983           -0.0054  0     
ff_lowv     200 to 10           -0.26         +0.4        -0.18        -0.21  0.985           +0.0051  0     
ff_lowv     dark to 200         +0.87         -1.0        +0.51        +0.06  0.963           +0.0341  0     
ff_lowv     10 to 200           +0.73         -0.7        +0.53        +0.09  0.963           +0.0343  0     
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======

The budget when FAST ends is at most 0.3 uA at 10 uA pp and at most 0.5 uA above 20 uA of
correction, with the AGC level within 10 mV. The AGC level meets it everywhere (at most 9.0 mV,
ff_hot). The uncancelled current misses it in eight runs: at ff_hot after a change to 10 uA pp
(-0.82 and -0.89 uA), and after a change to 200 uA pp at ss_cold (3.56 and 1.79 uA), ss_hot
(1.73 and 1.53 uA), ff_hot (-0.63 uA both) and ff_lowv (0.87 and 0.73 uA). Two causes show in
the figures:

* At ss_cold the fade is slow: in a run of the same bench with cpr_ocl's nodes probed, the
  output switch opened about 55 ns after FAST fell, and the loop is still settling at
  193.9 ns; it is within 0.5 uA at the payload's start.
* At ss_hot and ff_hot the fast loop stops short: at ss_hot with about 14 mV left at the
  pre-filter, an offset of the fast OTA at 1.62 V and 85 C that grows with its tail current.
  At ff_hot the figures at the payload's start and at the run's end show where slow tracking
  moves the correction with data, -0.5 to -0.6 uA at 10 uA pp and -1.4 uA at 200 uA pp from the
  dark null, so part of the figure at 193.9 ns is the difference between the two nulls.

When FAST rises after 200 uA pp, the 5 ns mean of the correction first moves the wrong way, by
5.7 uA at tt, by 3.8 to 9.0 uA at ss_hot, ff_lowv and ff_hot and by 0.1 uA at ss_cold, before the fast loop takes it down within
about 20 ns (the dip at the left of ``doc/burst_tt_200to10u.png``); at the other changes of
level it moves the wrong way by at most 0.1 uA, and no step shows when SLOW changes. The cause
was not found in this run. Every payload is received without a bit error, with an opening of at
least 0.934 UI and a PWD of at most 0.056 UI. The figures that miss the budget are listed in ``signoff/pending``
(``burst_fast_end_budget``).

The design before commit b71558a, with one tail a pair and a resistor in each leg and a weaker
output switch, read in the same target (commit 805f874, the same bench): after dark to 200 uA pp
24.7 uA at 193.9 ns and 7.7 uA at the payload's start at ss_cold, 7.3 and 0.58 uA at ss_hot, and
-0.06 and -0.55 uA at tt; after changes to 10 uA pp it was within 0.3 uA at 193.9 ns at tt,
ss_cold (dark to 10) and ss_hot, and read -1.22 uA at ss_cold after 200 uA pp, -0.59 and -0.68 uA
at ff_hot. Its AGC level was 162 mV from its final value at ss_cold after dark to 200 uA pp.
``doc/design_failures.rst`` gives the causes and the fix.

run-burst-top
~~~~~~~~~~~~~
``make run-burst-top`` runs ``benches/burst_top.sp``: cpr_top with its synthesised sequencer at
tt, PD released at 50 ns in the dark, and a burst at 10 uA pp (128 bits of 1010, then PRBS7)
whose preamble starts at 2003 ns, with BURST launched on the CLK edge at that moment (edge 110 at
55 MHz, edge 80 at 40 MHz) through a kit buffer. The cases are BURST held for one clock or for 30
clocks, a one-clock BURST at edge 20 as well (during the wake-up, while READY is 0), and PD
raised inside the burst's fast window (edge 115 at 55 MHz, edge 85 at 40 MHz). On commit
b71558a with ``JOBS=2`` it took 97.0 CPU minutes (user and system time of ``make`` under
``time``, beside other runs).

==========  =========  ==========  ==========  ==========  ==========  =========  =========  ======
CLK         Case       FAST at     Burst       BURST to    READY       Opening    PWD        Bit
                       wake (ns)   FAST (ns)   FAST (ns)   (us)        (UI)       (UI)       errors
==========  =========  ==========  ==========  ==========  ==========  =========  =========  ======
55 MHz      hold 1     290.8       145.4       18.6        1.190       0.899      +0.083     0
55 MHz      hold 30    290.8       145.4       18.6        1.190       0.899      +0.082     0
55 MHz      early      290.8       145.4       18.6        1.190       0.899      +0.083     0
40 MHz      hold 1     399.9       199.9       25.4        1.629       0.891      +0.091     0
40 MHz      hold 30    399.9       199.9       25.4        1.629       0.891      +0.091     0
40 MHz      early      399.9       199.9       25.4        1.629       0.891      +0.091     0
==========  =========  ==========  ==========  ==========  ==========  =========  =========  ======

READY is counted from PD falling. The wake-up FAST lasts 16 clocks and the burst's 8, BURST held
for 30 clocks gives one window only, and the BURST during the wake-up changes nothing. BURST to
FAST is one clock plus the buffers' and the flop's delays. With PD raised inside the window at
40 MHz, FAST lasted 100.5 ns, falling with PD, and DOUT stayed below 0.2 mV after PD (the
highest value from 1 ns after PD to the run's end); at 55 MHz FAST lasted 73.2 ns and DOUT
stayed below 0.31 mV.

The payload reads 0.083 to 0.091 UI of PWD here, against at most 0.006 UI in the burst bench at
tt, which starts from the operating point. Here the burst comes 0.76 us after READY at 55 MHz
(0.32 us at 40 MHz): the store follows the TIA output only while ACQ or SLOW is 1, through
1 MOhm and 9.8 pF (10 us), and it is parked at VSS while PD is 1, so at this first burst it
still sits far below the TIA output's common mode. That was not probed in this run. The design
before commit b71558a read +0.045 and +0.044 UI in the same cases (commit 805f874).

run-prbs15
~~~~~~~~~~
``make run-prbs15`` runs ``prbs15_eye.sp`` (``run-model-prbs15``, above: the first 1400 bits of
PRBS15 from the all-ones state, from the operating point, now with SLOW at 1 as in a payload) at
the five corners of the receiver configuration at 10 and 200 uA pp, on commit b71558a with
``JOBS=3``. It took 134.1 CPU minutes (user and system time of ``make`` under ``time``, beside
other runs). A positive PWD means long ones.

==========  ==========  ============  ============  ======
Corner      Light       Opening (UI)  PWD (UI)      Bit
            (uA pp)                                 errors
==========  ==========  ============  ============  ======
tt          10          0.970         +0.0127       0
tt          200         0.993         +0.0015       0
ss_cold     10          0.931         -0.0462       0
ss_cold     200         0.938         -0.0551       0
ss_hot      10          0.965         +0.0145       0
ss_hot      200         0.983         +0.0095       0
ff_hot      10          0.935         +0.0431       0
ff_hot      200         0.973         +0.0227       0
ff_lowv     10          0.935         +0.0444       0
ff_lowv     200         0.963         +0.0340       0
==========  ==========  ============  ============  ======

Every corner reads at most 0.15 UI of PWD, the limit that design review R18 sets for this
segment: the worst is 0.055 UI at ss_cold and 200 uA pp, and at ff_hot and 10 uA pp, where the
transistors read 0.158 UI in normal tracking before SLOW existed, they now read 0.043 UI. The
design of commit 805f874 read the same figures within 0.0001 UI at tt, ss_cold, ss_hot and ff_hot
(its ff_lowv figures were not kept), since FAST is 0 here and only the fast OTA changed between them.

run-burst-cid
~~~~~~~~~~~~~
``make run-burst-cid`` runs ``burst_cid.sp`` (a payload that opens with 72 ones, then PRBS7) at
the five corners of the receiver configuration at 10 uA pp, after dark and after 200 uA pp, on
commit b71558a with ``JOBS=1``. It took 34.8 CPU minutes (user and system time of ``make``
under ``time``, beside other runs). The eye is read over the 127 bits
after the run of ones, and a negative PWD means short ones.

==========  ============  ============  ==============  ============
Corner      Change        Opening (UI)  PWD (UI)        Payload bit
            (uA pp)                                     errors
==========  ============  ============  ==============  ============
tt          dark to 10    0.973         -0.0172         0
tt          200 to 10     0.984         -0.0080         0
ss_cold     dark to 10    0.929         -0.0585         0
ss_cold     200 to 10     0.929         -0.0589         0
ss_hot      dark to 10    0.976         +0.0037         0
ss_hot      200 to 10     0.979         +0.0035         0
ff_hot      dark to 10    0.931         -0.0598         0
ff_hot      200 to 10     0.944         -0.0486         0
ff_lowv     dark to 10    0.971         -0.0154         0
ff_lowv     200 to 10     0.985         -0.0018         0
==========  ============  ============  ==============  ============

The 72 ones (180 ns) are short against the slow tracking loop's time constant with data, 9 to
35 us (4.6 to 17.6 kHz in the model bench), and the 127 bits after them read
within 0.022 UI of the burst bench's own PWD at the same corner and change (``burst`` rows in
the sign-off run of commit d25340c, and ``run-burst-settle``).


Step ceilings of the eye and burst benches
------------------------------------------
Each transient bench runs at the largest step ceiling at which halving it moves its figures by
at most 0.005 UI, with no bit error. The eye and burst decks take the ceiling as a parameter
(``ceiling``, 30 ps), so the check runs the benches themselves:
``signoff sim signoff/receiver.toml eye --corner tt,ss_cold --at ipp=1e-5,2e-4 --at ceiling=15p,30p``
and the same for ``burst`` at 10 uA pp after dark and after 200 uA pp, on commit 54b6fb5's
circuit (schematic, TIA core extracted). ss_cold is the worst corner of both benches. Every run
read 0 bit errors. CPU seconds are one run's, with two runs at once beside other work.

=====  =======  ==========  ==================  ==================  ===================  =========  =========
Bench  Corner   Case        Opening 15 ps (UI)  Opening 30 ps (UI)  PWD 15 / 30 ps (UI)  CPU 15 ps  CPU 30 ps
=====  =======  ==========  ==================  ==================  ===================  =========  =========
eye    tt       10 uA pp    0.98750             0.98731             0.0047 / 0.0045      116 s      67 s
eye    tt       200 uA pp   0.99567             0.99607             0.0006 / 0.0008      118 s      67 s
eye    ss_cold  10 uA pp    0.93089             0.93248             0.0580 / 0.0573      127 s      66 s
eye    ss_cold  200 uA pp   0.93767             0.93828             0.0563 / 0.0565      125 s      67 s
burst  tt       dark to 10  0.98647             0.98649             0.0053 / 0.0052      131 s      71 s
burst  tt       200 to 10   0.99150             0.99111             0.0003 / 0.0006      127 s      69 s
burst  ss_cold  dark to 10  0.93605             0.93668             0.0522 / 0.0515      145 s      74 s
burst  ss_cold  200 to 10   0.93380             0.93494             0.0549 / 0.0541      135 s      72 s
=====  =======  ==========  ==================  ==================  ===================  =========  =========

The largest change is 0.0016 UI of opening (eye, ss_cold, 10 uA pp), so both benches now run at
30 ps, in a little over half the time. A ceiling of 40 ps could not be checked this way, because
its half, 20 ps, stops with a timestep too small on the bench supply of the control buffers
(as it did before). KLU was tried on the eye bench and is not used there: at tt and 200 uA pp
its operating point failed through gmin and source stepping, and the transient's own operating
point left DOUT stuck at 1 (no eye).
Co-simulated sequencer
----------------------
From here on the benches that wake the receiver at every corner, ``wake`` and ``burst_wake``,
run cpr_rx on transistors with the sequencer's gate netlist in Icarus through ngspice's d_cosim
(``benches/lib/cpr_top_cosim.sp``, described in ``doc/logic.rst``). ``wake_top`` is the wake-up
of cpr_top with the sequencer on its kit transistors. Every run below is a schematic run with the
TIA core extracted, with KLU, at 10 uA pp unless a table says otherwise. CPU seconds are
ngspice's own count (``rusage time``, "Total analysis time", which read 97.1 s where
``/usr/bin/time -v`` read 98.4 s of user time for the same run), taken two runs at a time beside
the other work trees' runs, so they scatter by about 20 %.

run-cosim-compare
~~~~~~~~~~~~~~~~~
``make run-cosim-compare`` runs ``wake_top`` (cpr_top, the sequencer on transistors) and ``wake``
(co-simulated) at tt, 10 uA pp, at both clock ends, and ``tools/cosim_compare.py`` counts the
CLK rising edges up to each edge of ACQ, FAST, SLOW and READY in both runs, and compares the eyes
after READY. It ran on commit 4ae29f7 with both benches at a 100 ps ceiling; the eyes are read
with the ``tools/eye.py`` of commit 18e2dad. CLK edges are numbered from the first one after
time 0; PD falls between edges 2 and 3.

=====  =========  ======================  ======================  ============  ========  =====
CLK    Run        ACQ (rise, fall)        FAST (rise, fall)       SLOW, READY   Opening   PWD
(MHz)                                                             rise          (UI)      (UI)
=====  =========  ======================  ======================  ============  ========  =====
40     cpr_top    20, 52                  4, 20                   68            0.9093    0.0723
40     co-sim.    20, 52                  4, 20                   68            0.9122    0.0725
55     cpr_top    21, 53                  5, 21                   69            0.9022    0.0783
55     co-sim.    21, 53                  5, 21                   69            0.9035    0.0803
=====  =========  ======================  ======================  ============  ========  =====

Every edge falls on the same CLK edge, and the eyes agree within 0.003 UI of opening and 0.002 UI
of PWD, against 0.02 UI allowed. Neither run has a bit error, and both read 1.628 us and 1.190 us
of wake-up. At 55 MHz PD falls between edges 3 and 4 (edges at 3 ns plus multiples of 18.182
ns), hence one edge later. The controls of the transistor netlist cross half the supply 0.54 to
0.65 ns after CLK at 40 MHz, those of the co-simulated one 0.63 to 0.66 ns (0.73 to 0.75 ns
in a first run with 0.35 ns of d_cosim delay, which commit 4ae29f7 took to 0.25 ns). The two
cpr_top runs took 350 and 219 CPU seconds, the co-simulated ones 111 and 78.

The target ran again on commit 7c62143, where ``wake`` has its 200 ps ceiling and ``wake_top``
keeps 100 ps (``make run-cosim-compare JOBS=2``, 15.4 CPU minutes). Every edge again falls on the
same CLK edge. cpr_top read the same eyes as above; the co-simulated bench read 0.9134 UI and
0.0721 UI at 40 MHz and 0.9042 UI and 0.0800 UI at 55 MHz, within 0.0041 UI of opening and
0.0017 UI of PWD of cpr_top.

Cost of a run and of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
One run of each bench at tt and ss_cold, 10 uA pp:

==========  =======  =====  =======  ====  =========
Bench       Corner   CLK    Ceiling  CPU   Commit
                     (MHz)           (s)
==========  =======  =====  =======  ====  =========
wake        tt       40     200 ps   93    18e2dad
wake        ss_cold  40     200 ps   81    18e2dad
wake_top    tt       40     100 ps   350   4ae29f7
wake_top    ss_cold  40     100 ps   268   f66285f
wake_top    ss_cold  55     100 ps   373   f66285f
burst_wake  tt       40     200 ps   90    18e2dad
burst_wake  ss_cold  40     200 ps   60    18e2dad
==========  =======  =====  =======  ====  =========

The first co-simulated wake run at tt (commit 4ae29f7, 100 ps) took 98.4 s of user time under
``/usr/bin/time -v`` against 307.9 s for the same wake-up of cpr_top, so the co-simulated
sequencer takes about three quarters of the cost out of a run, near the 85 s that the plan's
ideal sources gave. The sums over the rows' runs, each point run once as ``signoff run`` does:

==========  ==========================================================  ====  ===========
Bench       Runs                                                        Runs  CPU minutes
==========  ==========================================================  ====  ===========
wake        5 corners, 2 light levels, 40 and 55 MHz; 10 samples at tt  30    42.9
wake_top    tt, 10 uA pp, 40 MHz                                        1     5.8
burst_wake  dark at 5 corners and 2 clocks; 2 phases; 5 samples at tt   17    22.6
Total                                                                   48    71.3
==========  ==========================================================  ====  ===========

That is within the 80 CPU minutes that the plan leaves these three benches, where the wake bench
alone took 136 in the sign-off run of commit d25340c. The whole ``.ci/run`` was not made again.

run-ceilings
~~~~~~~~~~~~
``make run-ceilings`` runs each co-simulated bench at tt and ss_cold with step ceilings of 50,
100, 200 and 400 ps (``wake`` at 10 uA pp and 40 MHz, ``burst_wake`` at its defaults: 10 uA pp
after a wake-up in the dark at 40 MHz), on commit 4ae29f7, whose benches differ from the later
commits only in the default ceiling. The 400 ps runs of ``wake`` ran on the same commit, those of
``burst_wake`` on commit 18e2dad. The wake figures are read with the ``tools/eye.py`` of commit 18e2dad, which starts the
eye a bit after READY.

==========  =======  =======  ============  ========  ======  ====
Bench       Corner   Ceiling  Opening (UI)  PWD (UI)  Errors  CPU
                                                              (s)
==========  =======  =======  ============  ========  ======  ====
wake        tt       50 ps    0.91384       0.07190   0       126
wake        tt       100 ps   0.91224       0.07251   0       95
wake        tt       200 ps   0.91343       0.07213   0       91
wake        tt       400 ps   0.91256       0.07220   0       109
wake        ss_cold  50 ps    0.93697       0.04640   0       202
wake        ss_cold  100 ps   0.93706       0.04672   0       117
wake        ss_cold  200 ps   0.93583       0.04725   0       76
wake        ss_cold  400 ps   0.93684       0.04664   0       94
burst_wake  tt       50 ps    0.89552       0.08823   0       136
burst_wake  tt       100 ps   0.89578       0.08791   0       105
burst_wake  tt       200 ps   0.89659       0.08781   0       78
burst_wake  tt       400 ps   0.89541       0.08789   0       78
burst_wake  ss_cold  50 ps    0.51187       0.44624   32      183
burst_wake  ss_cold  100 ps   0.51268       0.44615   32      93
burst_wake  ss_cold  200 ps   0.51277       0.44613   32      67
burst_wake  ss_cold  400 ps   0.51144       0.44770   32      55
==========  =======  =======  ============  ========  ======  ====

For ``burst_wake`` the errors are payload bit errors and the eye is that of the first 127
payload bits. Every halving moves the opening by at most 0.0016 UI and the PWD by at most
0.0016 UI, and no count of bit errors moves, at either corner. Neither bench prints an
uncancelled current. At 800 ps (commit 9b6423b) nothing moved either: ``burst_wake`` read
0.89541 UI and 0.08794 UI at tt and 0.51210 UI, 0.44676 UI and 32 errors at ss_cold (87 and
51 s), ``wake`` 0.91253 and 0.07218 UI at tt and 0.93680 and 0.04673 UI at ss_cold (115 and
79 s). The step is set by the breakpoints of the light's edges and of CLK rather than by the
ceiling, so no ceiling up to 800 ps fails the halving check. Both benches keep 200 ps, the
cheapest ceiling measured for ``wake`` (400 and 800 ps took longer at tt), so that the two
benches that share their wake-up also share their ceiling. ``burst_wake`` at ss_cold fails its rows at every ceiling
(R25, below).

The wake rows at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``signoff sim signoff/receiver.toml wake`` with the rows' conditions on commit 18e2dad, 200 ps
ceiling: PD released at 50 ns under PRBS7, READY 66 CLK edges later. At 40 MHz the runs
are those of the rows wake, function, function_tt, wake_eye_h and wake_pwd; at 55 MHz those of
wake_55m, function_55m, wake_eye_h_55m and wake_pwd_55m.

==========  =======  =====  ==========  ======  ============  ========  ====
Corner      Light    CLK    Wake-up     Bit     Opening       PWD       CPU
            (uA pp)  (MHz)  (us)        errors  after READY   (UI)      (s)
                                                (UI)
==========  =======  =====  ==========  ======  ============  ========  ====
tt          10       40     1.628       0       0.913         0.072     93
tt          200      40     1.628       0       0.952         0.044     126
tt          10       55     1.190       0       0.904         0.080     76
tt          200      55     1.190       0       0.952         0.045     97
ss_cold     10       40     1.628       0       0.936         0.047     81
ss_cold     200      40     1.628       0       0.949         0.044     106
ss_cold     10       55     1.190       0       0.533         0.437     65
ss_cold     200      55     1.190       0       0.972         0.019     87
ss_hot      10       40     1.628       0       0.945         0.036     77
ss_hot      200      40     1.628       0       0.979         0.014     108
ss_hot      10       55     1.190       0       0.896         0.083     63
ss_hot      200      55     1.190       0       0.983         0.010     100
ff_hot      10       40     1.628       0       0.872         0.111     92
ff_hot      200      40     1.628       0       0.960         0.036     114
ff_hot      10       55     1.190       0       0.854         0.128     90
ff_hot      200      55     1.190       0       0.946         0.050     117
ff_lowv     10       40     1.628       0       0.944         0.038     82
ff_lowv     200      40     1.628       0       0.986         0.010     111
ff_lowv     10       55     1.190       0       0.940         0.041     86
ff_lowv     200      55     1.190       0       0.989         0.007     90
==========  =======  =====  ==========  ======  ============  ========  ====

At ss_cold, 55 MHz and 10 uA pp the ones at DOUT are 1.1 UI too long after READY (0.437 UI of
PWD, 0.533 UI of opening), though every bit is read right; the rows wake_eye_h_55m and
wake_pwd_55m fail there and are listed in ``signoff/pending``. The same corner at 40 MHz reads
0.047 UI. ``wake_top``, the sequencer on transistors, reads the same there (0.531 UI and
0.433 UI, 373 CPU seconds, commit f66285f), so the co-simulation is not the cause. The probable
cause is the store of R25: the wake-up's FAST window nulls the fast OTA against a store near VSS,
and the 32 clocks of ACQ (0.58 us at 55 MHz) do not undo it. The ten
mismatch samples at tt, 55 MHz (row wake_pwd_10u_mismatch) read 0.021 to 0.136 UI of PWD and
0.847 to 0.960 UI of opening, with no bit error, in 64 to 75 CPU seconds each. R26 asks for
0.10 UI in every sample; four samples are over it.

burst_wake and run-burst-wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``burst_wake.sp`` wakes the receiver in the dark or under PRBS7 at ``ipp_prev`` and launches
BURST 0.3 ns after the first CLK edge after READY, with the burst's preamble, so that the
sequencer samples it one clock later; the payload starts 320 ns after the preamble. The deck
takes READY's edge from ``ready_edges`` (66) in ``benches/lib/wake_stimulus.sp`` and prints
how far BURST came after READY: 24.4 to 24.6 ns at 40 MHz and 17.6 to 17.8 ns at 55 MHz, so
every burst below was sampled on the second edge after READY. The store's common mode is the mean
of ``xocl.storep`` and ``xocl.storen`` at READY and when the burst's FAST falls. The rows at every
corner come from ``make run-burst-wake``, the others from ``signoff sim signoff/receiver.toml
burst_wake`` with the rows' conditions, all on commit 18e2dad at a 200 ps ceiling.

==========  =====  ============  ========  =======  ==========  ==========  ====
Corner      CLK    Opening (UI)  PWD (UI)  Payload  Store at    Store when  CPU
            (MHz)                          errors   READY (V)   FAST ends   (s)
                                                                (V)
==========  =====  ============  ========  =======  ==========  ==========  ====
tt          40     0.897         0.088     0        0.072       0.075       90
tt          55     0.914         0.073     0        0.054       0.056       83
ss_cold     40     0.513         0.446     32       0.054       0.058       60
ss_cold     55     none          none      none     0.041       0.043       43
ss_hot      40     0.916         0.063     0        0.054       0.056       73
ss_hot      55     0.976         0.002     0        0.041       0.042       64
ff_hot      40     0.823         0.156     0        0.098       0.101       80
ff_hot      55     0.845         0.142     0        0.074       0.075       75
ff_lowv     40     0.880         0.101     0        0.050       0.052       71
ff_lowv     55     0.891         0.092     0        0.038       0.039       71
==========  =====  ============  ========  =======  ==========  ==========  ====

At ss_cold and 55 MHz DOUT stays high through the whole payload, and ``tools/burst.py`` gives no
figure. The rows burst_wake_errors_dark, burst_wake_eye_h_dark and burst_wake_pwd_dark fail at
ss_cold, and the PWD row at ff_hot and 40 MHz as well. These are the figures of design review R25
(33 errors, 0.50 UI and 0.455 UI at ss_cold, 0.154 UI at ff_hot, DOUT stuck at 55 MHz), made
again on the co-simulated sequencer. The store sits at 0.04 to 0.10 V, against the live 0.78 V that R25
reports, so the stored pair is off. The three rows are listed in ``signoff/pending``
until the store is redesigned. At tt every row holds.

Release phases and mismatch at tt, 55 MHz, 10 uA pp bursts:

=========================  ============  ========  =======  ==========  ====
Wake-up light, release     Opening (UI)  PWD (UI)  Payload  Store at    CPU
                                                   errors   READY (V)   (s)
=========================  ============  ========  =======  ==========  ====
200 uA pp, 50 ns           0.901         0.090     0        0.054       95
200 uA pp, 220 ns          0.902         0.089     0        0.054       100
10 uA pp, 50 ns            0.905         0.084     0        0.054       91
10 uA pp, 220 ns           0.905         0.084     0        0.054       90
10 uA pp, sample 1         0.932         0.058     0        0.054       89
10 uA pp, sample 2         0.901         0.085     0        0.054       91
10 uA pp, sample 3         0.958         0.033     0        0.054       97
10 uA pp, sample 4         0.892         0.097     0        0.055       88
10 uA pp, sample 5         0.919         0.070     0        0.053       89
=========================  ============  ========  =======  ==========  ====

The two release points are 170 ns apart in the PRBS7 pattern and both fall in CLK's low phase at
either clock end, so the gated clock takes no edge at the release. The samples are those of the
row burst_wake_*_10u_mismatch, released at 50 ns. Every run at tt holds the rows, but with a PWD
of 0.07 to 0.10 UI against 0.005 UI in the burst rows, which start from a settled store.
The store after a wake-up
-------------------------
These runs check the store of cpr_ocl's fast OTA, now precharged to the TIA output's common mode
while ACQ is 1, and the floor of the correction while FAST is 1 (``doc/design_failures.rst``).
Every run is schematic with the TIA core extracted from its layout, on the circuit of commit
8e90093 (commit d74a5a3 adds only node sets to ``ocl_light``).

First burst after a wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~
``benches/burst_top.sp`` as in ``run-burst-top``: cpr_top with its sequencer, PD released at
50 ns in the dark, BURST held for one clock from the CLK edge at 2003 ns, a burst at 10 uA pp.
The burst comes 0.32 us after READY at 40 MHz and 0.76 us after it at 55 MHz. The deck now also
prints the store's and the pre-filter's common mode at READY and when the burst's FAST falls,
and both differences at that moment. The pre-filter's difference is the value at that instant,
so it carries the preamble's ripple. The 40 MHz runs are
``signoff sim runs/receiver_runs.toml burst_top --corner ss_cold,tt --at ipp=1e-5 --at tclk=25n
--at hold=1 --samples 0 -j 2`` (17.0 CPU minutes) and ``--corner ff_hot`` in the same form (10.4 CPU minutes).
ff_lowv was not run. The 55 MHz runs used the same deck with cpr_ocl's nodes saved as well (``--at
tclk=18.182n``, 21.1 CPU minutes). A negative PWD means short ones.

=======  ========  ==========  ==========  ==========  ==========  ==========  =======  =========  ======
CLK      Corner    Store CM    Pre-filter  Store CM    Pre-filter  Store diff  Opening  PWD        Bit
                   at READY    CM at       at FAST     diff at     at FAST     (UI)     (UI)       errors
                   (V)         READY (V)   end (V)     FAST end    end (mV)
                                                       (mV)
=======  ========  ==========  ==========  ==========  ==========  ==========  =======  =========  ======
40 MHz   tt        0.893       0.894       0.883       -16.6       0.02        0.980    -0.0062    0
40 MHz   ss_cold   0.800       0.803       0.793       -13.3       0.16        0.919    -0.0563    0
40 MHz   ff_hot    0.996       0.997       0.982       -21.4       -0.06       0.944    -0.0394    0
55 MHz   tt        0.889       0.894       0.880       -5.0        -0.05       0.970    -0.0059    0
55 MHz   ss_cold   0.792       0.803       0.785       -6.4        0.18        0.920    -0.0586    0
=======  ========  ==========  ==========  ==========  ==========  ==========  =======  =========  ======

Design review R25 read, on the design before these changes, 33 bit errors, 0.50 UI and 0.455 UI
of PWD at ss_cold and 40 MHz, a DOUT stuck high at 55 MHz, and 0.154, 0.111 and 0.091 UI at
ff_hot, ff_lowv and tt (40 MHz). ``run-burst-top`` on commit b71558a read +0.083 and +0.091 UI at
tt. Every case now reads a PWD close to that of the burst bench from its operating point at the
same corner, dark to 10 uA pp: -0.011 UI at tt, -0.053 UI at ss_cold (``burst`` rows on commit
8e90093) and -0.048 UI at ff_hot (``run-burst-settle`` below).

The store's common mode is within 11 mV of the pre-filter's at READY, the shortfall at 55 MHz
being the last of the precharge's settling within the shorter ACQ. It falls by 7 to 14 mV during
FAST, when the stored pair's tails start, and the difference stays under 0.2 mV.

With the store fixed alone (commit 303b044), ss_cold still failed: 0.591 UI and 0.375 UI of PWD
at 40 MHz with 52 mV left at the pre-filter when FAST fell, and DOUT high through the payload at
55 MHz. VINT stood at 0.44 and 0.37 V at READY, below the V-to-I threshold, which the floor
now reaches within the wake-up's FAST. At tt the same commit read -0.0060 and -0.0086 UI. With
the floor, VINT overshoots its null during the wake-up's FAST (at tt and 55 MHz it reached
0.94 V against a null of 0.69 V) and ACQ takes it back, so by READY the TIA output is within
2.4 mV of the null in the probed runs at 55 MHz.

Because the floor acts in every wake-up's FAST, the wake bench was run as well on commit
d74a5a3 (``signoff sim signoff/receiver.toml wake --corner tt,ss_cold --at ipp=1e-5 --samples 0
-j 2``, 17.5 CPU minutes): READY at 1.2935 and 1.2938 us, no bit error, and after READY 0.961 UI
and 0.0010 UI of PWD at tt, 0.822 UI and 0.0478 UI at ss_cold. The sign-off run of commit d25340c
read at most 0.064 UI of PWD in these rows.

run-burst-settle
~~~~~~~~~~~~~~~~
``make run-burst-settle`` as above, on commit d74a5a3 with ``JOBS=2``, 43.6 CPU minutes (user and
system time of ``make`` under ``/usr/bin/time``, beside other runs). The last column is the
largest move of the 5 ns mean of the uncancelled current in the wrong direction within 40 ns of
FAST rising, read from the run's ``unc.txt``.

==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======  ==========
Corner      Change        At 193.9 ns  AGC less     At 340 ns    At 665 ns    Opening     PWD          Bit     Wrong way
            (uA pp)       (uA)         final (mV)   (uA)         (uA)         (UI)        (UI)         errors  (uA)
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======  ==========
tt          dark to 10          -0.14         +0.2        +0.02        -0.10  0.980           -0.0109  0       1.10
tt          200 to 10           -0.11         +0.8        +0.06        +0.03  0.991           -0.0009  0       0.18
tt          dark to 200         +0.16         -3.2        +0.11        -0.37  0.995           -0.0008  0       0.04
tt          10 to 200           +0.18         -3.2        +0.12        -0.35  0.996           -0.0007  0       0.27
ss_cold     dark to 10          +0.10         -0.6        +0.08        +0.03  0.934           -0.0529  0       0.14
ss_cold     200 to 10           -0.27         +2.8        +0.04        +0.03  0.933           -0.0545  0       0.05
ss_cold     dark to 200         +3.78         -6.1        +0.50        +0.11  0.939           -0.0540  0       0.02
ss_cold     10 to 200           +1.90         -3.1        +0.17        -0.20  0.937           -0.0555  0       0.02
ss_hot      dark to 10          +0.53         -3.6        +0.11        +0.06  0.971           +0.0115  0       0.68
ss_hot      200 to 10           -0.18         +1.5        +0.03        +0.02  0.978           +0.0059  0       0.09
ss_hot      dark to 200         +1.89         -1.4        +1.33        +0.94  0.978           +0.0150  0       0.03
ss_hot      10 to 200           +1.58         -0.8        +1.34        +0.96  0.978           +0.0151  0       0.08
ff_hot      dark to 10          -0.88         +0.6        -0.57        -0.76  0.943           -0.0480  0       2.21
ff_hot      200 to 10           -0.90         +1.8        -0.50        -0.56  0.961           -0.0334  0       0.43
ff_hot      dark to 200         -0.64         -8.9        -0.78        -1.47  0.983           +0.0146  0       0.07
ff_hot      10 to 200           -0.64         -8.4        -0.76        -1.44  0.983           +0.0148  0       0.37
ff_lowv     dark to 10          -0.19         -1.3        -0.28        -0.36  0.975           -0.0114  0       0.87
ff_lowv     200 to 10           -0.33         +0.6        -0.22        -0.25  0.986           +0.0007  0       0.10
ff_lowv     dark to 200         +1.08         -1.2        +0.62        +0.16  0.962           +0.0346  0       0.04
ff_lowv     10 to 200           +0.87         -0.8        +0.65        +0.20  0.962           +0.0348  0       0.11
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======  ==========

The AGC level meets the budget everywhere (at most 8.9 mV, ff_hot). The uncancelled current
misses it in twelve runs: at ss_hot after dark to 10 uA pp (+0.53 uA), at ff_hot after both
changes to 10 uA pp (-0.88 and -0.90 uA), at ff_lowv after 200 to 10 uA pp (-0.33 uA), and
after both changes to 200 uA pp at ss_cold (3.78 and 1.90 uA), ss_hot (1.89 and 1.58 uA), ff_hot
(-0.64 uA both) and ff_lowv (1.08 and 0.87 uA). Every payload is error-free, with at least
0.933 UI and a PWD of at most 0.056 UI. Against commit b71558a the runs to 200 uA pp and at
ff_hot read within 0.25 uA of their old figures, so their causes (the slow fade at ss_cold, the
fast OTA's offset at ss_hot and ff_lowv, the two nulls at ff_hot) are unchanged. The misses at
ss_hot and ff_lowv after changes to 10 uA pp are new: +0.18 and -0.26 uA before.

The wrong-way move after 200 uA pp, 5.7 uA at tt and up to 9.0 uA at ff_hot before, is now at
most 0.43 uA (ff_hot), since FOUT is parked at CASN when the output switch closes. After dark,
where FOUT's old charge from near VDDA pushed the right way, the 5 ns mean now dips by 1.1 uA at
tt, 0.7 to 0.9 uA at ss_hot and ff_lowv and 2.2 uA at ff_hot before the fast loop lifts it. A run of
the same bench at tt, dark to 10 uA pp, with cpr_ocl's nodes saved shows why: when the tails
start, MIRF is still at 1.79 V, where it sat while FAST was 0, and for about 10 ns the mirror
sources nothing while the output side sinks its pair's current, so VINT falls by 56 mV before the
mirror turns on. The old charge on FOUT had hidden this. Parking MIRF nearer its working level
while FAST is 0 would address it and was not tried.
run-wake-rx
-----------
``wake_rx.sp`` wakes cpr_rx alone, with PRBS7 at ``ipp`` already on and PD released at ``trel``.
The sequencer is not in the deck: PD, FAST, ACQ, READY and SLOW come from kit buffers through
100 Ohm, each with the 20 fF wire load that cpr_top gives it, and are timed as
``logic/cpr_wake_seq.sv`` drives them for CLK of period ``tclk`` that rises at 3 ns. The deck
runs with KLU at the wake bench's 100 ps step ceiling, for 340 ns after READY, and writes
``wake.txt`` for ``tools/eye.py wake``. A run took 44 CPU seconds at tt (user time of
``signoff sim`` for four runs), against about 7 minutes for cpr_top with the sequencer on
transistors.

=====================================  =============================================
Event                                  Time
=====================================  =============================================
First CLK edge that sees PD low        ``tsync``, the first edge after ``trel`` + 0.5 ns
FAST rises                             ``tsync + tclk + 0.3 ns``
FAST falls, ACQ rises                  16 ``tclk`` later
ACQ falls                              32 ``tclk`` later
READY and SLOW rise                    16 ``tclk`` later
Run ends                               340 ns after READY
=====================================  =============================================

The 0.3 ns stands for the clock buffer and the flop's clock-to-output delay. ``trel`` of 50,
130, 210 and 290 ns puts the fall of ACQ at four points a quarter of the PRBS7 period (317.5 ns)
apart. ``make run-wake-rx`` runs the four phases at tt and both clock ends (10 uA pp), then the
five corners at both clock ends and both light levels at ``WAKE_RX_PHASE``, then ten mismatch
samples at tt, 55 MHz and 10 uA pp at that phase (row ``wake_rx_pwd_mismatch`` of
``runs/receiver_runs.toml``, which holds the figure to the wake rows' 0.15 UI). Every run has
the TIA core extracted. The target of design review R26 is at most 0.10 UI of PWD and at least
0.8 UI of opening after READY in every one of these runs.

The eye after READY is now taken from one bit after READY (``doc/design_failures.rst``, "The
wake eye counted the edge of READY"). Every figure below is read that way. ``ocl_steps.sp``
holds both sense inputs of cpr_ocl at their operating point with a 1 GH choke and 1 F, drops
ACQ at 100 ns and raises SLOW at 400 ns, and prints how far VINT moves after each.

Release phase at tt, 10 uA pp. The design before this section is that of commit 54b6fb5 (the
acquisition OTA cut when ACQ falls), the design after it that of commit b353225 (the fade).
A positive PWD means long ones.

=======  ==========  ======================  ======================
CLK      Release     54b6fb5: opening, PWD   b353225: opening, PWD
=======  ==========  ======================  ======================
55 MHz   50 ns       0.911, -0.078           0.972, -0.019
55 MHz   130 ns      0.939, +0.040           0.926, -0.054
55 MHz   210 ns      0.957, +0.015           0.947, -0.029
55 MHz   290 ns      0.978, -0.010           0.974, -0.017
40 MHz   50 ns       0.915, -0.070           0.956, -0.023
40 MHz   130 ns      0.933, +0.056           0.944, -0.035
40 MHz   210 ns      0.979, -0.002           0.942, -0.036
40 MHz   290 ns      0.940, -0.042           0.944, -0.035
=======  ==========  ======================  ======================

With the cut, the PWD after READY follows the point of the pattern where ACQ falls and spans
0.134 UI; with the fade it spans 0.037 UI, all of one sign (the mirror's charge and SLOW's step
in ``doc/design_failures.rst``). The worst phase is 50 ns for the cut and 130 ns for the fade,
and the corners run there. wake_us is 1.186 to 1.201 us at 55 MHz and 1.628 to 1.648 us at
40 MHz, from the sequencer's counts, which did not change.

Corners, each design at its own worst phase (``WAKE_RX_PHASE``):

==========  ========  =======  ======================  ======================
Corner      Light     CLK      54b6fb5 at 50 ns        b353225 at 130 ns
==========  ========  =======  ======================  ======================
tt          10 uA     55 MHz   0.911, -0.078           0.926, -0.054
tt          10 uA     40 MHz   0.914, -0.070           0.944, -0.035
tt          200 uA    55 MHz   0.951, -0.045           0.984, -0.012
tt          200 uA    40 MHz   0.951, -0.043           0.988, -0.009
ss_cold     10 uA     55 MHz   **0.543, +0.434**       0.965, -0.003
ss_cold     10 uA     40 MHz   0.941, -0.047           0.950, -0.022
ss_cold     200 uA    55 MHz   0.968, -0.026           0.959, -0.035
ss_cold     200 uA    40 MHz   0.942, -0.045           0.941, -0.055
ss_hot      10 uA     55 MHz   0.904, -0.077           0.949, -0.026
ss_hot      10 uA     40 MHz   0.944, -0.035           0.977, -0.001
ss_hot      200 uA    55 MHz   0.981, -0.008           0.985, +0.007
ss_hot      200 uA    40 MHz   0.979, -0.010           0.976, +0.015
ff_hot      10 uA     55 MHz   0.867, **-0.117**       0.883, **-0.107**
ff_hot      10 uA     40 MHz   0.882, **-0.110**       0.891, -0.085
ff_hot      200 uA    55 MHz   0.942, -0.056           0.970, -0.024
ff_hot      200 uA    40 MHz   0.958, -0.039           0.985, -0.008
ff_lowv     10 uA     55 MHz   0.957, -0.032           0.971, -0.018
ff_lowv     10 uA     40 MHz   0.958, -0.029           0.963, +0.011
ff_lowv     200 uA    55 MHz   0.987, -0.011           0.973, +0.025
ff_lowv     200 uA    40 MHz   0.985, -0.013           0.954, +0.043
==========  ========  =======  ======================  ======================

No run has a bit error. Bold figures miss the target (0.10 UI, 0.8 UI); the one at ss_cold
misses the row's 0.15 UI as well.
At ss_cold, 10 uA pp and 55 MHz the fade (commit 34d04cb, the same fade with the 12/1 pair) read
0.016, 0.035, 0.022 and 0.006 UI of PWD at the four phases, against 0.435 and 0.218 UI at 50
and 210 ns before it. The row's 3 us wake-up holds with the sequencer's counts unchanged (at most
1.648 us at 40 MHz).

Mismatch, tt, 10 uA pp, 55 MHz, PD released at 130 ns (opening, PWD):

======  ======================  ======================
Sample  34d04cb (pair 12/1)     b353225 (pair 6/0.5)
======  ======================  ======================
1       0.894, -0.096           0.897, -0.093
2       0.947, -0.023           0.979, -0.004
3       0.905, -0.079           0.910, -0.068
4       0.903, -0.085           0.878, **-0.107**
5       0.924, -0.065           0.933, -0.055
6       0.937, -0.039           0.919, -0.070
7       0.978, -0.012           0.978, -0.005
8       0.940, -0.040           0.918, -0.071
9       0.968, -0.025           0.960, -0.028
10      0.863, **-0.117**       0.880, -0.090
======  ======================  ======================

Two further designs were run over 10 mismatch samples at their own worst phase: the drain-steered
fade of commit 3838f3d at 210 ns read 0.002 to 0.144 UI of PWD (opening down to 0.838 UI), and
the acquisition OTA of commit 54b6fb5 with only its pair and mirror at L = 1, without a fade
(never committed), read 0.001 to 0.156 UI at 50 ns (opening down to 0.832 UI).

The target of R26 after three recorded designs (3838f3d, 34d04cb, b353225): every opening after
READY is at least 0.8 UI (lowest 0.878 UI, mismatch sample 4), and the PWD after READY is at most
0.10 UI in every corner run but one, ff_hot at 10 uA pp and 55 MHz (see the corner table), and in
9 of the 10 mismatch samples; the best figure over the samples is 0.106 UI (b353225). The target is
not met. What is left is one-sided: the fade ends with the mirror's charge in VINT, and SLOW then
moves the tracking null (``doc/design_failures.rst``), together about 0.05 UI of short ones at tt.
The causes that the fade removed are the pattern that ACQ stopped on and, at ss_cold and 55 MHz,
an acquisition cut off before it had ended.

Rows held on commit b353225 (``signoff sim signoff/receiver.toml``, TIA core extracted):

==========================================  ==================  ==================
Row (corner)                                54b6fb5             b353225
==========================================  ==================  ==================
ocl_pm, lowest (ff_hot)                     68.09 deg           68.09 deg
ocl_pm_light, lowest (ff_hot, 100 uA, 1)    47.35 deg           46.20 deg
fast_pm, lowest (ff_hot)                    74.62 deg           74.69 deg
fast_pm_light (ff_hot)                      54.68 deg           54.98 deg
eye, 10 uA pp (tt; ss_cold)                                     0.988, -0.005; 0.930, -0.058
burst, 10 uA pp after dark (tt; ss_cold)                        0.986; 0.934, PWD 0.053
burst, after 200 uA pp (tt; ss_cold)                            0.991; 0.933, PWD 0.055
zt_10meg (ff_hot)                           78.645 dBohm        78.645 dBohm
sense_offset, 20 samples (ff_hot)           6.62 mV             5.50 mV
idd_pd (ff_hot)                             1.308 uA            1.406 uA
model_prbs15_pwd_slow_10u, 200u (tt)                            0.029, 0.0005 UI
==========================================  ==================  ==================

Every row is met on b353225 and no burst has a bit error. The ocl benches ran at the five corners,
``ocl_light`` with node sets for MIRA, TAILA and TAREF, without which its operating point at
ss_cold, 100 uA and path 1 failed (the first column is the bench before that change). The eye,
burst, ac and pd figures were not run on 54b6fb5 here; the sense-offset samples differ between
the two columns because the added devices change the draws, and the 20 samples at ff_hot read
over the 6 mV budget on 54b6fb5 as well. The fade costs 0.1 uA while PD is 1 (the divider's
head switch and the added parking devices leak).

The target took 36.2 CPU minutes on commit 34d04cb (user and system time of ``make run-wake-rx``
at ``JOBS=3`` under ``time``, 13.3 minutes of wall time, beside other runs), about 57 CPU seconds
a run; the phases again on b353225 took 9.5 CPU minutes. The mismatch samples of b353225 ran on
the same netlist before it was committed.

Wake-up after the merged repairs
--------------------------------
The store precharge and floor, the acquisition fade and the co-simulated sequencer were first
run together in a whole ``signoff run signoff/receiver.toml`` on commit bcdb538 (schematic, TIA
core extracted, 176.4 CPU minutes and 24.0 minutes of wall time on 8 cores). It met 57 of 65 spec
items. The five pending rows of the first burst after a dark wake-up and of the 55 MHz wake eye
held nothing that failed any more (ss_cold, 55 MHz, now 0.952 UI and 0.028 UI of PWD after
READY, 10 uA pp). Three rows failed:

* ``ocl_pm_light`` at ss_cold, 100 uA, path 1 gave no figure. The operating point failed
  through gmin and source stepping with the node sets of both repairs in the deck. Without the
  hints for the floor's two nodes, or without those for the store, all 25 runs of ``ocl_light``
  and the 5 of ``ocl_loop`` converge and read the same figures (lowest margin 46.12 degrees at
  ff_hot, 100 uA, path 1). The floor's hints were taken out.
* ``wake_pwd_10u_mismatch``: sample 3 of 10 read 0.153 UI (limit 0.15), the others at most
  0.060 UI.
* ``burst_wake_pwd_10u_mismatch``: sample 1 of 5 read 0.152 UI, 0 bit errors.

Sample 3 was run again outside signoff with VINT, AOUT and the switch gate saved (same deck and
seed, with signoff's ngspice settings). The PWD is -0.144 UI in the first 60 bits after READY and
-0.159 UI in the last 60, and VINT moves by 1.5 mV over those 0.5 us. An acquisition switch at
L = 0.5 (0.1526 UI) and an acquisition tail left faded after READY (0.1539 UI) read the same, so
the drift is not the switch's leakage or the toggling of AOUT. Most of the error is there at
READY: the acquisition null is not the tracking null in that sample.

Release phase of the wake bench
-------------------------------
The wake bench was run at tt, 55 MHz, 10 uA pp with PD released at three points of the PRBS7
pattern, each in CLK's low phase at both clock ends so that the gated clock takes no edge at the
release (``signoff sim signoff/receiver.toml wake --at trel=50n,145n,220n``, commit bcdb538's
circuit):

======  ========================  ========
trel    Opening after READY (UI)  PWD (UI)
======  ========================  ========
50 ns   0.955                     0.030
145 ns  0.928                     0.058
220 ns  0.943                     0.042
======  ========================  ========

The bench now releases PD at 145 ns. Its rows at every corner and both clock ends, run again
there (commit 2c78b5a's circuit), all have 0 bit errors. The worst corner figure is ff_hot,
55 MHz, 10 uA pp, with 0.878 UI and 0.105 UI of PWD. Over the 10 mismatch samples at 55 MHz the
PWD after READY is 0.004 to 0.090 UI, except sample 3 with 0.187 UI and 0.799 UI of opening. That
row stands in ``signoff/pending``.

The first burst after a wake-up
-------------------------------
``doc/burst_wake_ss_cold.png`` is drawn by ``tools/plot_burst_wake.py`` from the burst_wake bench
at ss_cold, 40 MHz, dark to 10 uA pp (commit 2c78b5a's circuit, schematic, TIA core extracted). The
store is parked at VSS until ACQ and reaches 0.800 V by READY (the burst_top runs above read 0.803
V for the pre-filter's common mode at ss_cold). The floor lifts VINT during the wake-up's FAST and
ACQ brings it back to the dark null. The payload reads 0.923 UI, 0.060 UI of PWD and no bit error,
and the store's common mode is 0.793 V, with 0.10 mV of difference, when the burst's FAST ends.

CPU time of the sign-off run
----------------------------

The two clean-clone runs of ``.ci/run`` before this section took 183.8 and 195.2 CPU minutes,
against the 180 that the plan allows, and a run pinned to two cores would not have fitted its 90
minutes. Four benches now simulate less. Each change was checked against the runs before it on
the same circuit (that of commit de4b39a, which is 2c78b5a's), schematic with the TIA core
extracted. Figures before are those of the second clean-clone run (commit a601223) where a table
does not say otherwise. CPU seconds are ngspice's own count (``rusage``, "Total analysis time")
or ``/usr/bin/time`` around ``signoff sim``, taken beside the other work trees' runs, so they
scatter by 20 to 40 % with the machine's load. Newton iterations, which do not depend on the
load, are given where ngspice printed them.

Settling of the eye bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The eye bench ran 660 ns from the operating point at average light and read the eye and the
supply current from 330 ns on. Nothing is measured in the first half, and ngspice has one step
ceiling for a whole ``tran``, so the settling itself was checked. On the 30 waveforms of the
sign-off run, windows of 330 ns starting at 15, 20, 30, 40, 50, 80, 100, 130, 165 or 200 ns read
the eye of the window from 330 ns within 0.0002 UI of opening and 0.0006 UI of PWD, with no bit
error. The light starts at 10 ns. The bench now runs 380 ns and reads both from 50 ns, and
``signoff sim signoff/receiver.toml eye`` made all 30 runs again:

===========================  ==================  ==================  ==================
Run                          Opening (UI)        PWD (UI)            Supply (mA)
                             before, after       before, after       before, after
===========================  ==================  ==================  ==================
tt, 10 uA pp                 0.98733, 0.98734    0.00486, 0.00477    3.6832, 3.6876
tt, 200 uA pp                0.99670, 0.99669    0.00102, 0.00102    3.9680, 3.9726
ss_cold, 10 uA pp            0.92760, 0.92758    0.05889, 0.05873    2.4146, 2.4178
ss_cold, 200 uA pp           0.93570, 0.93564    0.05639, 0.05632    2.6641, 2.6672
sample 1, lowest opening     0.97459, 0.97467    0.01832, 0.01816    3.9081, 3.9123
sample 19                    0.97799, 0.97796    0.01299, 0.01294    3.6478, 3.6521
sample 5                     0.98091, 0.98092    0.01059, 0.01047    3.5503, 3.5549
===========================  ==================  ==================  ==================

Over the 30 runs the opening moved by at most 0.00019 UI, the PWD by at most 0.00023 UI and the
supply current by +0.10 to +0.14 %, and no run has a bit error. At tt and 10 uA pp the run took
45.9 CPU seconds, 13,110 time points and 38,689 iterations, against 83.0 s, 22,764 points and
68,507 iterations for the 660 ns deck run just before it (ss_cold: 53.5 s). The 30 runs took 1532
CPU seconds, where the 660 ns deck took 84 s at tt in the sign-off run, as it did here.

Two more savings on the eye bench were tried and left out:

* KLU. Its operating point converged in all 30 runs, also at tt and 200 uA pp where it failed
  before, and it ran about 15 % faster at tt and ss_cold. But ff_hot at 10 uA pp read 0.97523 UI
  and 0.02007 UI of PWD against 0.98047 and 0.01515 UI with the default solver, a move of
  0.0052 UI, and 10 of the 30 runs moved by more than 0.002 UI (``doc/design_failures.rst``).
* A 60 ps ceiling. Against 30 ps it moved the figures by at most 0.0038 UI at tt and ss_cold and
  saved about a fifth, but at ff_lowv it read 0.96672 UI against 0.95990 at 10 uA pp and 0.95906
  against 0.96488 at 200 uA pp (0.0068 and 0.0058 UI). The burst bench at 60 ps read 0.0056 UI
  more opening at ss_cold, after dark and after 200 uA pp. At 45 ps the eye bench read up to
  0.0045 UI more opening than at 30 ps (ss_cold, 200 uA pp) and saved under a tenth. Both benches
  keep 30 ps.

CLK as events in the co-simulated benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A wake run averages about 95 ps a step against its 200 ps ceiling. In the run at tt, 40 MHz and
10 uA pp, 3372 of the 24,194 time points lie within 0.3 ns of one of the 184 CLK edges, three
times the run's density, and 5602 of 29,796 points were rejected. CLK reaches no analog block of
cpr_rx, so ``wake`` and ``burst_wake`` now give the sequencer's image its CLK as digital events
(``doc/logic.rst``), at the times where the kit buffer put its edges at tt. ``wake_top`` keeps the
analog CLK. Each pair below was run at 40 MHz, ``wake`` at 10 uA pp and ``burst_wake`` at its
defaults (dark to 10 uA pp, PD released at 50 ns), with the eye of the payload's first 127 bits
and its bit errors in place of the wake columns:

==========  =======  ==========  =================  ================  =================
Bench       Corner   CLK         Wake (us), errors  Opening, PWD      Iterations, CPU
                                                    (UI)
==========  =======  ==========  =================  ================  =================
wake        tt       analog      1.63329, 0         0.93646, 0.04695  103,581, 106 s
wake        tt       events      1.63329, 0         0.93645, 0.04713  85,784, 94 s
wake        ss_cold  analog      1.63334, 0         0.95825, 0.02201  101,235, 143 s
wake        ss_cold  events      1.63326, 0         0.95889, 0.02185  87,181, 137 s
burst_wake  tt       analog      0 errors           0.97365, 0.01393  93,459, 168 s
burst_wake  tt       events      0 errors           0.97364, 0.01396  74,375, 127 s
burst_wake  ss_cold  analog      0 errors           0.92287, 0.05953  88,603, 169 s
burst_wake  ss_cold  events      0 errors           0.92316, 0.05953  72,403, 98 s
==========  =======  ==========  =================  ================  =================

The figures agree within 0.0007 UI of opening and 0.0002 UI of PWD, and the iterations fall by
14 to 20 %. The wake bench at 55 MHz, tt and 10 uA pp read 1.18557 us, 0.92743 UI and 0.05815 UI of
PWD with CLK as events, against 1.18558 us, 0.92764 UI and 0.05800 UI (70 s against 97 s, not
paired). The 200 ps ceiling was checked again on the new decks
(``signoff sim runs/receiver_runs.toml wake --corner tt,ss_cold --at ipp=1e-5 --at ceiling=100p,200p``,
and ``burst_wake`` the same way at its defaults):

==========  =======  ==================  ==================
Bench       Corner   200 ps: opening,    100 ps: opening,
                     PWD (UI)            PWD (UI)
==========  =======  ==================  ==================
wake        tt       0.93645, 0.04713    0.93692, 0.04658
wake        ss_cold  0.95889, 0.02185    0.95995, 0.02253
burst_wake  tt       0.97364, 0.01396    0.97442, 0.01412
burst_wake  ss_cold  0.92316, 0.05953    0.92296, 0.05982
==========  =======  ==================  ==================

Halving moves the opening by at most 0.0011 UI and the PWD by at most 0.0007 UI, with no bit
error and the same wake-up time within 0.02 ns, so both benches keep 200 ps, which was again the
cheaper ceiling (wake at ss_cold: 137 s against 173 s at 100 ps). The light's own breakpoints cost
a similar share: the same PRBS7 light as a B source, which sets none, saved 9 % of the iterations
at tt but moved the opening after READY by 0.008 UI, so the light stays a PWL source.

DC sweeps of the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the model bench, ``benches/dsc_trip.sp`` took 35 to 142 CPU seconds a corner, a third of the
bench. 181 of its 182 sweep points were found by gmin stepping, which starts from zero whatever
came before, after the sweep's own Newton attempt (200 iterations with ``itl2=200``) and the plain
operating-point attempt (100 more) had failed: about 600 iterations a point. The deck now
skips the plain attempt (``.option noopiter``) and keeps the default sweep limit. At tt it took
58,483 iterations and 30.1 CPU seconds against 109,076 and 55.7 s (``noopiter`` alone: 91,327).
``signoff sim runs/receiver_runs.toml dsc_trip`` at the five corners of the receiver configuration
printed ``trip_error_mv``, ``dout_trip_error_mv`` and ``dsc_input_cm_v`` to all printed digits as
the model bench did in the sign-off run (``trip_error_mv`` 3.087435, 0.47731, 0.9428748, -8.295358
and -4.396327 at tt, ss_cold, ss_hot, ff_hot and ff_lowv), and the model bench at tt and ss_cold
printed the same fitted parameters.

Two more savings in the model bench were tried and left out. ``noopiter`` in the other block
decks saved little and left the figures at tt and ss_cold as they were, except in
``model/decks/ocl.sp``, where it moved the slow tracking crossover at ss_cold from 3.40 to
4.58 kHz (``doc/design_failures.rst``), so only the trip deck has it. A 200 ps ceiling for the
model's two whole PRBS15 eyes moved the opening at 200 uA pp by 0.017 UI at tt and 0.024 UI at
ss_cold and saved little, since the light's edges set the step there.

Estimated CPU time of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench's minutes are its runs in ``signoff run`` times the CPU time of a run. The minutes
before are those of the first clean-clone run (README, commit 2c78b5a); the minutes after scale
them by the ratios measured above. The whole run was not made again.

===========================================  ====  ======  ======  =================================
Bench                                        Runs  Before  After   Ratio
===========================================  ====  ======  ======  =================================
eye                                          30    44.9    26.0    0.58, time points of 380 against
                                                                   660 ns (0.55 in CPU at tt)
wake                                         30    52.8    44.6    0.845, iterations at tt and
                                                                   ss_cold
burst_wake                                   17    26.4    21.4    0.81, iterations at tt and
                                                                   ss_cold
burst                                        17    24.4    24.4    unchanged
model                                        5     16.6    14.2    dsc_trip, 313 s over five
                                                                   corners, at 0.54
wake_top                                     1     6.4     6.4     unchanged
the eleven smaller benches                   87    11.8    11.8    unchanged
Total                                        187   183.3   148.8
===========================================  ====  ======  ======  =================================

The smaller benches are pd, outbuf_pd, start, ac, ocl_light, flow, ocl_loop, noise, cmfb_loop,
tia_loop and logic. With ``make all``, the tests and the core's configuration, the run should take
about 149 CPU minutes, 35 less than before, or about 158 if it runs as slowly as the second
clean-clone run. The drawn blocks will add up to 20 CPU minutes to that.

Charge returns in the offset loop
---------------------------------
The error left after READY had one sign at tt, short ones, from two charges that moved VINT after
the acquisition null had been reached (``doc/design_failures.rst``): the gate charge of the
acquisition mirror while its tail fades after ACQ, and that of the tracking mirror when SLOW
lowers the tracking tail. Commit d3a1404 returns both: XCAR (0.3 pF from AFADE) puts the first on
MIRA, and XCSK (52 fF from SL_G) puts the second on MIR, so neither mirror copies it into VINT.
Every run below is on the schematic with the TIA core extracted.

``ocl_kicks.sp`` (``runs/receiver_runs.toml``, bench ``ocl_kicks``) is ``ocl_steps.sp`` with both
tracking inputs on LAP, so that the tracking OTA sees no input and VINT does not ramp towards the
tracking null (``doc/design_failures.rst``, "ocl_steps read the tracking OTA's drift as steps").
It drops ACQ at 100 ns and raises SLOW at 400 ns, and prints how far VINT moves from 95 to 395 ns
(the fade) and in the 0.8 us after SLOW, with the moves of MIRA, TAREF and MIR. A run takes a few
CPU seconds. The first column is the design of commit de4b39a, the second commit f297d87 (0.86 pF from TAREF to AOUT, dropped for
the acquisition loop's margin), the third commit d3a1404.

==========  ==================  ==================  ==================
Corner      de4b39a: fade,      f297d87             d3a1404
            SLOW (mV)
==========  ==================  ==================  ==================
tt          3.65, 2.55          0.09, -0.13         0.90, -0.05
ss_cold     1.67, 1.72          -0.08, -0.35        -0.47, -0.30
ss_hot      2.68, 1.59          0.04, -0.28         0.52, -0.21
ff_hot      5.17, 3.39          0.41, 0.28          2.11, 0.36
ff_lowv     2.71, 1.89          0.06, -0.29         0.53, -0.22
==========  ==================  ==================  ==================

MIRA moves by 0.14 V at tt, 0.06 V at ss_cold and 0.19 V at ff_hot over the fade, as before the
change (XCAF was cut to 0.17 pF so that the fade keeps its speed), and MIR by 0.12 to 0.17 V
after SLOW. The fade's residue follows AFADE's swing, which does not track MIRA's move across the
corners as closely as TAREF did.

The wake bench at tt, 55 MHz, 10 uA pp, PD released at 145 ns (``signoff sim
signoff/receiver.toml wake --corner tt --at ipp=1e-5 --at tclk=1.8182e-8 --samples 10``), opening
and signed PWD after READY (negative for short ones). The devices added change the mismatch
draws, so a sample number does not name the same draw as on commit 2c78b5a, where the row read
0.004 to 0.090 UI and 0.187 UI in sample 3.

======  ==================  ==================
Sample  f297d87             d3a1404
======  ==================  ==================
none    0.949, -0.021       0.937, -0.034
1       0.920, -0.052       0.906, -0.065
2       0.951, -0.021       0.937, -0.033
3       0.879, -0.091       0.864, **-0.104**
4       0.862, **-0.110**   0.847, **-0.123**
5       0.918, -0.052       0.905, -0.064
6       0.921, +0.069       0.934, +0.056
7       0.939, +0.051       0.951, +0.039
8       0.941, -0.029       0.926, -0.041
9       0.966, +0.022       0.978, +0.011
10      0.938, -0.033       0.925, -0.045
======  ==================  ==================

No run has a bit error. The PWD no longer drifts after READY: over the first, second and third
70 bits it changes by at most 0.004 UI in every run, where sample 3 of commit 2c78b5a went from
-0.144 to -0.159 UI. The mean over the samples is -0.037 UI (d3a1404) against -0.059 UI on commit
2c78b5a. The 11 runs took 1215 CPU seconds (user time of ``signoff sim``, about 110 s a run).

The first burst after a wake-up at 10 uA pp, tt, 55 MHz, 5 samples (``burst_wake``, ``--at
ipp=1e-5 --at ipp_prev=1e-5 --at tclk=1.8182e-8 --samples 5``, which also runs the two release
phases of the 200 uA pp rows at 10 uA pp), opening and signed PWD of the first 127 payload bits:

======  ==================  ==================
Sample  f297d87             d3a1404
======  ==================  ==================
none    0.991, +0.001       0.991, +0.001
1       0.946, -0.044       0.947, -0.044
2       0.959, +0.032       0.959, +0.032
3       0.937, -0.054       0.937, -0.054
4       0.945, -0.046       0.945, -0.046
5       0.991, -0.000       0.991, -0.000
======  ==================  ==================

Every payload is error-free, against 0.152 UI in sample 1 on commit 2c78b5a. The 8 runs took
1213 CPU seconds.

The wake bench at the corners that read worst, 10 uA pp, PD at 145 ns, opening and signed PWD:

==========  =======  ==================  ==================
Corner      CLK      f297d87             d3a1404
==========  =======  ==================  ==================
ff_hot      55 MHz   0.920, -0.053       0.898, -0.073
ff_hot      40 MHz   0.938, -0.032       0.906, -0.061
ss_cold     55 MHz   0.887, -0.078       0.951, -0.014
ss_cold     40 MHz   0.906, -0.061       0.962, -0.007
==========  =======  ==================  ==================

On commit 2c78b5a ff_hot at 55 MHz read 0.878 UI and 0.105 UI. The capacitor from TAREF to AOUT
(f297d87) cost the acquisition loop its margin at ss_cold, which is the likely cause of its
figures there. The 4 runs of
d3a1404 took 493 CPU seconds.

The target of R26 (at most 0.10 UI of PWD and at least 0.8 UI of opening after READY) is met in
these corner runs and in 8 of the 10 wake samples; samples 3 and 4 read 0.104 and 0.123 UI, the
best figure over the samples of the four recorded designs is 0.110 UI (f297d87), and the target is
not met. Every opening is at least 0.847 UI. What is left is the difference between the
acquisition null and the tracking null with data, 0.055 UI rms over the samples around the
nominal -0.034 UI, larger than the 2.6 mV rms that ``ocl_nulls`` reads between the dark nulls
(about 0.02 UI).

Rows held on commit d3a1404 (``signoff sim signoff/receiver.toml``), against the figures of
commit b353225 recorded under run-wake-rx where they were run:

==========================================  ==================  ==================
Row (corner)                                before              d3a1404
==========================================  ==================  ==================
ocl_pm, lowest (ff_hot)                     68.09 deg           67.49 deg
fast_pm, lowest (ff_hot)                    74.69 deg           74.25 deg
ocl_pm_light, lowest (ff_hot, 100 uA, 1)    46.12 deg           45.97 deg
fast_pm_light (ff_hot)                      54.84 deg           54.77 deg
eye, 10 uA pp (tt; ss_cold)                 0.988, -0.005;      0.987, -0.005;
                                            0.930, -0.058       0.928, -0.059
burst, 10 uA pp after dark (tt; ss_cold)    0.986; 0.934        0.991; 0.937, PWD 0.049
burst, after 200 uA pp (tt; ss_cold)        0.991; 0.933        0.990; 0.931, PWD 0.055
burst_wake dark, ss_cold (40; 55 MHz)                           0.918, 0.050; 0.933, 0.051
zt_10meg (ff_hot)                           78.645 dBohm        78.646 dBohm
sense_offset, 20 samples (ff_hot)           5.50 mV             5.27 mV
idd_pd (ff_hot)                             1.406 uA            1.406 uA
model_prbs15_pwd_slow_10u, 200u (tt)        0.029, 0.0005 UI    0.028, 0.0016 UI
==========================================  ==================  ==================

Every row is met and no burst or wake run has a bit error. The ``ocl_pm_light`` figures before
are those of commit de4b39a run again (all 25 runs are compared in ``doc/design_failures.rst``,
"XCAR lost ocl_light's operating point at ss_cold"), and the deck now has a node set for AFADE.
The burst runs took 393 CPU seconds for four, the burst_wake runs at ss_cold 619 for six (the
bench adds the two release phases of the 200 uA pp rows), the eye runs 164 for two and the model
bench 209. The model (``model/cpr_rx.va``) has neither the acquisition fade nor the two charges;
it cuts the acquisition gain when ACQ falls and takes the SLOW gain from the loop benches, which
the 52 fF on MIR moves by about a degree of tracking margin.

run-burst-top after the charge returns
--------------------------------------
``make run-burst-top`` was run again on commit a928784 (the charge returns of the previous
section, CLK in the co-simulated benches as events, which ``burst_top`` does not use), schematic
with the TIA core extracted, now with the first burst after a wake-up at ss_cold at both clock ends
as well. The burst comes 0.32 us after READY at 40 MHz and 0.76 us after it at 55 MHz. The ten
runs took 103.8 CPU minutes (the sums of each run's time from its deck to its last write, six runs
at once on six cores). A negative PWD means short ones.

=======  ========  =========  ==========  ==========  ==========  ==========  =======  =========  ======
CLK      Corner    Case       Store CM    Pre-filter  Store CM    Store diff  Opening  PWD        Bit
                              at READY    CM at       at FAST     at FAST     (UI)     (UI)       errors
                              (V)         READY (V)   end (V)     end (mV)
=======  ========  =========  ==========  ==========  ==========  ==========  =======  =========  ======
40 MHz   tt        hold 1     0.893       0.894       0.883       0.01        0.971    +0.0020    0
40 MHz   tt        hold 30    0.893       0.894       0.883       0.01        0.971    +0.0020    0
40 MHz   tt        early      0.893       0.894       0.883       0.01        0.971    +0.0020    0
40 MHz   ss_cold   hold 1     0.800       0.803       0.793       0.17        0.924    -0.0455    0
55 MHz   tt        hold 1     0.889       0.895       0.880       -0.01       0.979    +0.0015    0
55 MHz   tt        hold 30    0.889       0.895       0.880       -0.01       0.979    +0.0013    0
55 MHz   tt        early      0.889       0.895       0.880       -0.01       0.979    +0.0015    0
55 MHz   ss_cold   hold 1     0.792       0.803       0.785       0.24        0.931    -0.0462    0
=======  ========  =========  ==========  ==========  ==========  ==========  =======  =========  ======

READY came 1.679 us after PD fell at 40 MHz and 1.240 us at 55 MHz (1.679 and 1.241 us at
ss_cold). The wake-up FAST lasted 399.9 and 290.8 ns, the burst's 199.9 and 145.4 ns, and BURST to
FAST took 25.4 and 18.6 ns at tt. BURST held for 30 clocks gives one window, and the BURST during
the wake-up changes nothing. With PD raised inside the burst's window FAST lasted 100.4 ns at
40 MHz and 73.2 ns at 55 MHz, and DOUT stayed below 0.19 mV and 0.55 mV from 1 ns after PD to the
run's end.

The same two ss_cold runs on commit de4b39a, before the charge returns, read 0.918 UI and -0.056 UI
at 40 MHz and 0.918 UI and -0.059 UI at 55 MHz with no bit error and the same common modes (25.0
CPU minutes for the two), and the tt runs of the first burst after a wake-up on commit 8e90093
read -0.006 UI at both clock ends (section "First burst after a wake-up"). The first burst after a
wake-up now reads at most 0.046 UI of PWD at tt and ss_cold at both clock ends.

Nulls of the offset loop in the dark
------------------------------------
``benches/ocl_nulls.sp`` (bench ``ocl_nulls`` of ``runs/receiver_runs.toml``) runs cpr_rx in the
dark from PD release, with ACQ from 0.1 to 3 us, tracking alone to 8 us and SLOW from then to
24 us, and prints the TIA output's difference at the end of each. A run takes about 18 CPU
seconds. On commit de4b39a (schematic, TIA core extracted) the nominal circuit at tt holds all
three nulls within 0.02 mV of each other. Over 10 mismatch samples at tt the acquisition null lies
at -5.7 to +4.3 mV (3.1 mV rms, the acquisition OTA's own offset), the tracking null differs from
it by -3.6 to +5.7 mV (2.6 mV rms, the limiter's offset against the acquisition OTA's), and SLOW
moves the null by -0.02 to -0.01 mV. Design review R20 budgets 2.8 mV for that difference, so
it is exceeded in about a third of the samples. The samples of this deck are not those of the
wake bench, whose netlist draws in another order.

run-burst-settle after the charge returns
-----------------------------------------
``make run-burst-settle`` was run again on commit cfdc8d9's circuit (schematic, TIA core
extracted), 49.1 CPU minutes for the 20 runs (user time of the two ``signoff sim`` commands). The
current is the uncancelled current per photodiode (5 ns mean), read when FAST has faded
(193.9 ns), as its largest magnitude over the payload and at the run's end; the AGC level is read
at 193.9 ns less its final value.

==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======
Corner      Change        At 193.9 ns  AGC less     Largest in   At the end   Opening     PWD          Bit
            (uA pp)       (uA)         final (mV)   payload (uA) (uA)         (UI)        (UI)         errors
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======
tt          dark to 10          -0.19         +1.3         0.09        +0.02  0.991           -0.0019  0
tt          200 to 10           -0.12         +1.1         0.08        +0.06  0.990           -0.0000  0
tt          dark to 200         +0.06         +0.8         0.72        -0.08  0.996           -0.0005  0
tt          10 to 200           +0.09         +0.6         0.71        -0.07  0.996           -0.0005  0
ss_cold     dark to 10          +0.06         +0.2         0.12        +0.09  0.937           -0.0489  0
ss_cold     200 to 10           -0.29         +3.1         0.07        +0.05  0.932           -0.0538  0
ss_cold     dark to 200         +4.09         -5.6         1.70        +0.82  0.941           -0.0513  0
ss_cold     10 to 200           +2.31         -2.7         1.37        +0.49  0.940           -0.0528  0
ss_hot      dark to 10          +0.49         -3.1         0.13        +0.09  0.970           +0.0134  0
ss_hot      200 to 10           -0.20         +1.7         0.05        +0.02  0.977           +0.0057  0
ss_hot      dark to 200         +1.99         -1.1         2.22        +1.23  0.977           +0.0160  0
ss_hot      10 to 200           +1.68         -0.5         2.22        +1.24  0.977           +0.0160  0
ff_hot      dark to 10          -0.92         +1.8         0.59        -0.57  0.960           -0.0341  0
ff_hot      200 to 10           -0.93         +2.2         0.59        -0.51  0.962           -0.0310  0
ff_hot      dark to 200         -0.91         -0.8         1.48        -1.17  0.982           +0.0154  0
ff_hot      10 to 200           -0.91         -0.6         1.47        -1.16  0.982           +0.0154  0
ff_lowv     dark to 10          -0.24         -0.4         0.30        -0.28  0.984           -0.0040  0
ff_lowv     200 to 10           -0.36         +1.0         0.27        -0.22  0.985           +0.0026  0
ff_lowv     dark to 200         +1.12         -0.7         1.44        +0.53  0.961           +0.0359  0
ff_lowv     10 to 200           +0.89         -0.3         1.46        +0.56  0.961           +0.0361  0
==========  ============  ===========  ===========  ===========  ===========  ==========  ===========  ======

The budget of design review R24 (0.3 uA at 10 uA pp, 0.5 uA above 20 uA of correction) is again
missed in twelve runs, the same ones as on commit d74a5a3 with figures within 0.3 uA of those, so
the charge returns, which act after ACQ and when SLOW rises, did not change the end of FAST. The
AGC level is within 5.6 mV everywhere, every payload is error-free, with at least 0.932 UI of
opening and at most 0.054 UI of PWD. The wrong-way column of the earlier table was not read again.

run-cosim-compare after the charge returns
------------------------------------------
``make run-cosim-compare`` on commit cfdc8d9's circuit first failed: the wake bench's
``controls.txt`` had columns of unequal length (``doc/design_failures.rst``, "The wake bench
wrote CLK's events in place of its level"), and the wake bench now released PD at 145 ns against
wake_top's 50 ns, so every control edge came four or five CLK edges later. Both benches now run
at ``trel=50n`` in the target, with the vector renamed:

=====  =========  ======================  ======================  ============  ========  ======
CLK    Run        ACQ (rise, fall)        FAST (rise, fall)       SLOW, READY   Opening   PWD
(MHz)                                                             rise          (UI)      (UI)
=====  =========  ======================  ======================  ============  ========  ======
40     cpr_top    20, 52                  4, 20                   68            0.9499    0.0084
40     co-sim.    20, 52                  4, 20                   68            0.9527    0.0149
55     cpr_top    21, 53                  5, 21                   69            0.9707    0.0024
55     co-sim.    21, 53                  5, 21                   69            0.9670    0.0015
=====  =========  ======================  ======================  ============  ========  ======

Every edge falls on the same CLK edge, and the eyes agree within 0.0037 UI of opening and
0.0064 UI of PWD, against 0.02 UI allowed, with no bit error and the same wake-up times (1.6283
and 1.1897 us). The two cpr_top runs took 11.5 CPU minutes and the two co-simulated ones 2.5.

Bursts after a dark gap
-----------------------
The burst bench takes a dark gap (``tgap``) between the previous level and the preamble. The gap
runs first, to 20 ns before the preamble, at a coarse step ceiling; the burst then restarts from
an operating point in which VINT, the store's two sides and the tracking mirror are held by
``.ic`` at their values at the gap's end and every other node is solved from them, and runs at
the bench's 30 ps ceiling. Without a gap the burst runs at once, as before.

The restart against one transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On commit 5d03719's circuit at tt, 200 to 10 uA pp after 1 us of dark, the restart read the
store's difference when FAST rose as -68.331 mV, and one transient of the whole run at a 30 ps
ceiling read -68.329 mV, with DOUT low through the payload in both. The single transient took
463 s of wall time against 137 s, five runs at once. Without a gap the bench read 0.99002 UI and
0.00017 UI of PWD at tt, 200 to 10 uA pp, as in the sign-off run of commit a928784. On commit
507cb24's circuit a burst after dark with a gap of 1 or 3 us of further dark read 0.99043 UI and
0.00036 UI, the same to five digits as the burst after dark without a gap.

The gap's step ceiling
~~~~~~~~~~~~~~~~~~~~~~
``signoff sim signoff/receiver.toml burst --corner tt,ss_cold --at ipp=1e-5 --at ipp_prev=2e-4
--at tgap=1e-6,3e-6 --at gap_ceiling=5e-10,1e-9,2e-9,4e-9`` on commit 507cb24's circuit. The
store's move is its difference at the gap's end less that at the operating point; the eye is the
payload's, after 1 us of gap (3 us reads within 0.0007 UI of it).

=======  =======  ================  ==============  ==========  ======
Corner   Ceiling  Store's move      Opening (UI)    PWD (UI)    Bit
                  (mV)                                          errors
=======  =======  ================  ==============  ==========  ======
tt       0.5 ns   -1.750            0.98151         0.0088      0
tt       1 ns     -1.752            0.98150         0.0088      0
tt       2 ns     -1.741            0.98162         0.0087      0
tt       4 ns     -1.602            0.98288         0.0076      0
ss_cold  0.5 ns   -2.314            0.91795         0.0668      0
ss_cold  1 ns     -2.300            0.91807         0.0667      0
ss_cold  2 ns     -2.301            0.91806         0.0667      0
ss_cold  4 ns     -2.383            0.91742         0.0673      0
=======  =======  ================  ==============  ==========  ======

The gap runs at 2 ns: against 1 ns it moves the opening by at most 0.0001 UI and the store by
0.01 mV. 4 ns against 2 ns moved the opening by 0.0013 UI, within the halving check's 0.005 UI,
but the store by 0.14 mV, and a run took no less time (162 to 167 s against 154 to 174 s).

The null window
~~~~~~~~~~~~~~~
``make run-ocl-window`` (``benches/ocl_window.sp``) sweeps the limiter's input about VMID with
cpr_la driving cpr_ocl, SLOW at 1, and reads the window's input DP - DN where FOLLOW crosses half
the supply, and at the ends of the sweep, where the limiter is pinned. Commit 507cb24's circuit:

=======  ===========  ===========  ========  ===============
Corner   Window       Pinned       Ratio     DP, DN common
         (mV)         (mV)                   mode (V)
=======  ===========  ===========  ========  ===============
tt       +-184.6      +-447.0      0.41      0.943
ss_cold  +-130.5      +-345.7      0.38      0.876
ss_hot   +-171.7      +-489.2      0.35      0.807
ff_hot   +-237.7      +-549.2      0.43      1.007
ff_lowv  +-202.2      +-457.6      0.44      0.821
=======  ===========  ===========  ========  ===============

An earlier run of the same deck, with a standard pfet mirror of 1/1 and ladders that put the
inputs near 0.7 V, read 116 mV at tt and 64 mV at ss_hot (``doc/design_failures.rst``). With
PRBS7 at the null, the eye deck with DP and DN saved (a copy that was not kept), on the same
circuit, read DP - DN within -109 to +128 mV at tt, -71 to +87 mV at ss_cold and -160 to +182 mV
at ff_hot, at 10 and 200 uA pp alike, and FOLLOW never fell; its eyes are those of the eye bench
in the sign-off run of commit 1e1e404 to five digits. A transient of the burst deck at tt with 0.3 us of gap and DP, DN and FOLLOW
saved (also not kept) read DP - DN rising to 63 % of its pinned level 61 ns after the light fell
(72 ns at ss_cold), and FOLLOW falling 45 ns after it (53 ns at ss_cold).

CPU time
~~~~~~~~
In the clean-clone run of commit 1e1e404 (``.ci/run`` on 8 cores of this machine, see README, Run
time) the ten runs of the gap rows took 28.8 minutes, 149 to 194 s each, against 40.4 minutes for
the burst bench's other 17 runs (134 to 151 s each): a gap run costs 1.1 to 1.3 burst runs.
