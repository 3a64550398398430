Receiver model
==============

``model/cpr_rx.va`` is a behavioural model of the receive lane for OpenVAF, continuous-time only.
It carries the TIA's transimpedance and poles, the limiter and decision, the offset loop with its
fast and slow modes, and the input noise. The long PRBS15 eyes, the BER sensitivity and the burst
settling are run on it. Make compiles it to ``build/model/cpr_rx.osdi``. Its parameters are not
typed in anywhere: the command bench ``model`` of ``signoff/receiver.toml`` takes them from block
runs at the corner that it runs at, then runs the model and compares it with the whole receiver.

Pins
----
.. list-table::
   :header-rows: 1

   * - Pin
     - Meaning
   * - light
     - Light on each photodiode as a fraction of ipp (0 dark, 1 a one)
   * - acq, fast, slow
     - ACQ, FAST and SLOW of cpr_ocl, from 0 to 1
   * - tia, lim
     - TIA output and limiter output (V), single-ended stand-ins for the differential ones
   * - dout
     - Decision, 0 to vdd

Equations
---------
All signals are single-ended stand-ins for the differential ones, and the input current is that of
one photodiode, so Zt counts both.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters
   * - Input
     - i = ipp light - i_corr, with i_corr = i_cancel + g_vi V(vint), plus the two noise currents
     - ipp, i_cancel
   * - TIA
     - V(tia) = Zt i / (1 + s/(w0 Q) + s^2/w0^2)
     - zt, f0, q
   * - Limiter
     - V(lim) = V_LIM tanh(A_LA V(tia) / V_LIM), one pole at f_LA
     - a_la, v_lim, f_la
   * - Decision
     - V(dout) = VDD (1 + tanh((V(lim) - V_OS) / v_sharp)) / 2, high when V(lim) > V_OS
     - v_os, v_sharp
   * - Offset loop
     - dV(vint)/dt = m(i_corr) [k_track v_trk tanh(V(pf)/v_trk) + k_acq ACQ V(tia)
       + k_fast FAST v_fast tanh((V(ap) - V(store))/v_fast)], with k_track = k_trk + (k_slow - k_trk) SLOW.
       V(pf) is V(lim) through one pole at f_pf, V(ap) is V(tia) through one pole at f_ap
     - k_trk, k_slow, v_trk, f_pf, k_acq, k_fast, v_fast, f_ap, g_vi
   * - Store
     - tau_store dV(store)/dt = SLOW n (V(ap) - V(store)) - ACQ (tau_store / tau_precharge) V(store),
       with n = (1 - tanh((abs(V(w)) - r_null v_lim) / (0.1 r_null v_lim))) / 2 and V(w) being
       V(lim) through one pole at f_null, so it follows while SLOW is 1 and the limited output's
       mean is inside the null window, its difference is cleared while ACQ is 1 (the precharge
       joins both sides of the circuit's store), and it holds otherwise
     - tau_store, tau_precharge, f_null, r_null
   * - V-to-I slope
     - m(i) = G(i) / G(i_ref), with G(i) = 1 / (r_vi + b_vi / sqrt(i + i_vi))
     - i_ref, r_vi, b_vi, i_vi
   * - Noise
     - white current in, and white voltage en across Cin, which gives a current density of
       2 pi f Cin en
     - in_white, en_white, cin

The tracking path integrates the model's own limited output, as the circuit does, so with data it
servos the duty cycle at the limiter and not the mean light (design review R17). SLOW scales its
gain to k_slow. The acquisition path integrates the TIA output while ACQ is 1.

The fast path is cpr_ocl's differential-difference OTA. It integrates the pre-filtered TIA output
against the store while FAST is 1, so it servoes the TIA output back to the level that it had
before the burst, not to zero. Its current saturates like a tanh, so the integrator slews at
k_fast v_fast at most. The store is a copy of the pre-filtered TIA output that follows with its
10 us time constant while ACQ is 1, or while SLOW is 1 and the loop is at its null, and holds
otherwise. At the operating point it equals the TIA output, as the circuit's store does after a
long time at one light level. The null window is cpr_ocl's: away from its null the limiter
output sits at one rail, and the store stops following once its filtered mean passes 0.4 of the
limited swing. In a dark gap after a bright burst the correction stays on and the TIA output is
railed; the model bench prints how far the store moves in 1 us of such a gap after 200 uA pp
(``model_gap_store_move_mv``): -2.25 to -2.80 mV at the five corners in the sign-off run of commit
1e1e404, against -1.58 to -2.30 mV for the circuit's store in the burst rows after a dark gap of the
same run. A store that followed with SLOW alone would take the railed level in with its 10 us time
constant.

cpr_ocl's V-to-I converter is about two and a half times steeper at 100 uA of correction than at
5 uA, and half as steep or less with no correction. Every path gain of the model is taken at 5 uA
(i_ref), and m scales the rate of correction with the slope at the present correction. The
correction itself stays linear in V(vint), so the loop behaves as the circuit's does at any light
without a curve for the converter itself. Without m the model's correction fell from 100 to 11 uA in
145 ns at tt after 200 uA pp, where the transistors take 60 ns from 98 to 9 uA.

g_vi is a fixed scale of 0.1 mA/V, and only its products with the path gains matter. v_sharp is
fixed at 50 mV, a transition width well under the limiter's swing that keeps the decision smooth
for the simulator. tau_store is fixed at 10 us (1 MOhm and 9.8 pF in cpr_ocl) and tau_precharge at
0.1 us (10 kOhm and both sides' 19.6 pF): the store only sets the level that the fast path returns
to, and no run of the bench lasts long enough for it to move. f_null is fixed at 2.6 MHz, the
pole of the window's filter in cpr_ocl (a 63 % rise 61 ns after the light fell, in a transient
at tt that was not kept), and r_null at 0.4, the window over the pinned level at the window's
input, which ``make run-ocl-window`` reads as 0.38 to 0.44 at the five corners. The model cuts the acquisition path
when ACQ falls, where the circuit fades it over about 180 ns, and has no floor of the correction
while FAST is 1. The bench takes none of these from a run, and the datasheet states g_vi and
v_sharp.

Parameters from block runs
--------------------------
The bench includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in every deck, so the TIA core is
the extracted one and the corner is the bench's. Its decks are in ``model/decks/``.

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - ``core.sp``: the TIA core with both photodiodes, the first limiter stage and cpr_ocl as
       loads, the shunt held off as in the dark, .ac
     - The amplifier's gain A0 and pole from -v_out/v_in, then Rf, Cin and the feedback
       capacitance from the current at the input node, both fitted from 10 MHz to 1 GHz. Zt, f0
       and Q follow from the shunt-feedback equations with a one-pole amplifier.
   * - ``la_stage.sp``: one cpr_la_stage driven about VMID, loaded by a second, DC sweep and .ac
     - a_la is the stage's gain cubed, v_lim its limited output, f_la its bandwidth times 0.51
       (three equal poles)
   * - ``benches/dsc_trip.sp``
     - v_os, the DSC's trip point at the limiter output
   * - ``ocl.sp``: the offset loop at the average light of 10 uA pp, each path broken at its sense
       input as in ``benches/ocl_loop.sp``: tracking, acquisition (ACQ at 1), tracking with SLOW at
       1, and the fast path (FAST at 1, its store's sides joined at DC by a 1 GH choke), .ac
     - The correction current per volt at each sense input, and f_ap, the -3 dB point of the
       acquisition pre-filter with FAST at 1
   * - ``ocl_track.sp``: the tracking path alone, .ac and thirteen short runs
     - f_pf, the pre-filter pole, and v_trk, the level at which the tracking OTA saturates
   * - ``ocl_fast.sp``: the receiver chain at 10 uA pp with FAST at 1, the fast path's sense input
       stepped by -0.6 to +0.6 V, thirteen runs of 20 ns
     - v_fast, the level at which the fast OTA saturates, from a tanh fitted to the integrator's
       rate from 10 to 20 ns
   * - ``vtoi.sp``: cpr_ocl with its integrator held by a source and swept from 0.55 to 1.3 V, its
       correction outputs at mid-supply, DC sweep
     - r_vi, b_vi and i_vi, fitted to the slope of the correction current from 0 to 110 uA
   * - ``data_gain.sp``: TIA core and limiter with the loop open, PRBS7 at 10 uA pp with
       +-0.5 uA of offset, .tran
     - The change of the limited output's average per ampere of offset with data. With the
       correction gains of ``ocl.sp`` it gives the tracking crossovers with data, normal and slow,
       which set k_trk and k_slow.
   * - ``benches/noise.sp`` with its spectrum written out
     - in_white and en_white, fitted to the shape of the output noise and scaled so that its
       integral from 1 to 400 MHz matches

The core's loads matter: cpr_ocl's acquisition pre-filter loads the TIA outputs above about
8 MHz, and without it the model read 11.4 % more bandwidth than the receiver at tt. In
``core.sp`` the tracking path is closed through the one limiter stage, so cpr_ocl cancels the
average light at about a twentieth of the receiver's loop gain, and the fit starts at 10 MHz
where its correction no longer counts.

k_trk and k_slow come from the loop's behaviour with data, not from its small-signal gain: the
model's own open-loop data gain is measured the same way on the model (two short runs), and each is
set so that the model's tracking crossover with data equals the transistors', with SLOW at 0 and 1.
k_acq and k_fast are set so that the model's acquisition and fast crossovers equal the
transistors' ones, Zt times the correction per volt of ``ocl.sp`` crossing 1.

The fast path's break in ``ocl.sp`` holds SLOW at 1, as ``benches/ocl_loop.sp`` does, while the
circuit runs FAST with SLOW at 0. That inner tracking loop stays closed there, and at
5 MHz its gain is 0.05 with SLOW at 1 and 0.07 with SLOW at 0 (tt), so the fast gain reads about
2 % high against the circuit in a burst. In ``ocl_fast.sp`` the
chokes are 1 mH and the injection 1 nF. With the 1 GH and 1 F of ``ocl.sp`` each 20 ns run took
thirty Newton iterations a time step and read a 2 % higher rate. The fitted V-to-I slope reads
the transistors' within about 10 % from 5 to 60 uA of correction at tt, ss_cold and ff_hot, and
within 20 % from 2 to 100 uA. ss_cold is the worst, because its slope falls again above 80 uA,
and below 2 uA the fit reads low (30 against 37 uA/V at no correction there). Against the closed loop at constant light from 0 to
110 uA, ``vtoi.sp`` read the same correction within 0.1 uA at tt, ss_cold and ff_hot.

Model against the transistors
-----------------------------
The bench runs ``benches/ac.sp`` and ``benches/noise.sp`` at the same corner and prints

* ``bw_error_pct``, the model's -3 dB bandwidth (.ac of the model with SLOW at 1, as in the ac
  bench, taken from its Zt at 10 MHz as the ac bench does) against the receiver's, for the row
  model_bw (at most 15 %),
* ``sens_oma_dbm``, the sensitivity per photodiode at BER 1e-12, for the stretch row
  sensitivity_oma (at most -12 dBm),
* ``model_seg_pwd_slow_10u_ui`` and ``model_seg_pwd_slow_200u_ui``, the PWD of the model's eye on
  the first 1400 bits of PRBS15 from the all-ones state with SLOW at 1, for the project's rows
  model_prbs15_pwd_slow_10u and model_prbs15_pwd_slow_200u (at most 0.15 UI, design review R18).

The sensitivity comes from the model's .noise and its eye, because ngspice's devices are silent
in transient. The model runs one whole PRBS15 period (32767 bits, 82 us) at 10 uA pp from the
operating point at average light, in normal tracking. At the eye centre the lowest one and the
highest zero at the TIA output are read against the decision threshold (v_os referred back through
the limiter), as fractions of Zt ipp. These margins are taken to scale with the light, and the BER
is 0.5 Q(m1 ipp / sigma) + 0.5 Q(m0 ipp / sigma), with sigma the model's input-referred noise from
1 to 400 MHz. The OMA per photodiode is ipp over 0.0378 A/W where the BER equals that of a centred
eye at Q = 7.03. The scaling of the margins is an estimate: the threshold wander of the offset
loop does not shrink with the light, so the eye near the sensitivity may be closed more than at
10 uA pp. The payload runs in slow tracking, which wanders less, so the figure in normal tracking
errs on the safe side.

The burst runs start from the operating point at the previous light level, 0 or 200 uA pp (its
average, 100 uA, held constant) with SLOW at 1. At 20 ns the light ramps to a burst at 10 uA pp:
128 bits of 1010 from a one, then PRBS7 from the all-ones state, as in ``benches/burst.sp``. FAST
and SLOW follow that bench at 55 MHz: FAST rises and SLOW falls at 38.5 ns, FAST falls 8 clocks
later and its gain ramps to 0 over 10 ns (the fade of cpr_ocl), and SLOW returns 4 clocks after
that. The run ends at 670 ns. The uncancelled current is the burst's average light (ipp/2) less
the correction, against the correction before the burst, so that the null before the burst
counts as cancelled. It is averaged over the 5 ns before each moment, one period of the
preamble. The burst settling time is the time from the preamble's start until that average stays
within 0.3 uA to the end of the run. Where it is still outside at the end, or settles within the
last 100 ns, there is no settling time, and the bench prints a line that says so with the current
at the run's end. ``tools/burst.py`` measures the transistors' ``benches/burst_settle.sp`` the same
way (``doc/design_runs.rst``, run-model-burst).

The bench also prints every parameter that it took, the eye of both PRBS15 runs over the whole
period and over its first 1400 bits, and these figures of the transistors and the model side by
side. It leaves text files in its run folder for plots: ``model_eye_10u.txt`` and
``model_eye_200u.txt`` (time and the decision-point voltage, first 1400 bits in normal tracking),
``ber_oma.txt`` (OMA in dBm and log10 BER), and ``model_burst_dark_10u.txt`` and
``model_burst_200u_10u.txt`` (time and the uncancelled current). It exits non-zero when a deck
fails, an ngspice error appears in a log, or a figure or file can't be read.

Printed figures
~~~~~~~~~~~~~~~
.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - fc_track_data_khz, fc_track_slow_khz
     - Tracking crossover with data at 10 uA pp, SLOW at 0 and at 1
   * - track_slow_ratio
     - The first over the second
   * - fc_fast_khz
     - Fast-loop crossover at 5 uA of average light
   * - fast_slew_v_per_us
     - The fast OTA's largest rate at the integrator, from the tanh fit
   * - vtoi_dark_ratio, vtoi_100u_ratio
     - m at no correction and at 100 uA
   * - model_seg_eye_h_slow_10u_ui, model_seg_pwd_slow_10u_ui, and the same at 200u
     - Opening and PWD on the first 1400 bits of PRBS15, SLOW at 1
   * - model_settle_dark_10u_ns, model_settle_200u_10u_ns
     - Burst settling time
   * - model_unc_fast_end_LABEL_ua
     - Averaged uncancelled current when FAST's gain has faded (193.9 ns)
   * - model_unc_payload_LABEL_ua, model_unc_payload_max_LABEL_ua
     - The same at the payload's start (340 ns), and its largest size over the first 127 payload bits
   * - model_unc_end_LABEL_ua
     - The same at the run's end

Results
-------
From the bench ``model`` in the sign-off run of commit d25340c (``make test`` of ``.ci/run`` on a
clean clone), with the TIA core extracted and every other block from its schematic. The model's
figures are the model's, and the receiver's are transistor runs of the same command.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_lowv
   * - Receiver -3 dB bandwidth (MHz)
     - 319.8
     - 298.7
     - 270.1
     - 328.1
     - 262.0
   * - Model -3 dB bandwidth (MHz)
     - 328.1
     - 310.5
     - 274.3
     - 340.2
     - 263.1
   * - bw_error_pct (%)
     - 2.60
     - 3.94
     - 1.58
     - 3.69
     - 0.43
   * - Receiver Zt at 10 MHz (dBohm)
     - 79.69
     - 80.44
     - 80.87
     - 78.65
     - 80.99
   * - Model Zt at 10 MHz (dBohm)
     - 79.47
     - 80.30
     - 80.74
     - 78.39
     - 80.86
   * - Receiver noise, 1-400 MHz (uA rms)
     - 0.0650
     - 0.0566
     - 0.0683
     - 0.0720
     - 0.0670
   * - Model noise, 1-400 MHz (uA rms)
     - 0.0667
     - 0.0575
     - 0.0693
     - 0.0741
     - 0.0680
   * - Tracking crossover with data, 10 uA pp (kHz)
     - 36.8
     - 18.0
     - 19.3
     - 62.3
     - 27.1
   * - Same in slow tracking (kHz)
     - 8.18
     - 4.59
     - 4.76
     - 14.23
     - 6.93
   * - Ratio of the two
     - 4.50
     - 3.92
     - 4.05
     - 4.37
     - 3.91
   * - Fast-loop crossover, 5 uA average (MHz)
     - 4.98
     - 3.97
     - 3.59
     - 6.24
     - 3.87
   * - Fast OTA's slew at the integrator (V/us)
     - 8.14
     - 4.39
     - 6.49
     - 13.18
     - 6.20
   * - V-to-I slope in the dark / at 100 uA, against 5 uA
     - 0.36 / 2.68
     - 0.25 / 2.39
     - 0.32 / 2.72
     - 0.46 / 2.65
     - 0.38 / 2.58
   * - Model eye, PRBS15, 10 uA pp (UI, opening / PWD)
     - 0.861 / 0.0012
     - 0.911 / 0.0032
     - 0.904 / 0.0032
     - 0.812 / 0.0035
     - 0.882 / 0.0049
   * - Same, first 1400 bits
     - 0.861 / 0.1089
     - 0.912 / 0.0615
     - 0.906 / 0.0659
     - 0.812 / 0.1475
     - 0.883 / 0.0885
   * - Same, first 1400 bits in slow tracking
     - 0.958 / 0.0289
     - 0.969 / 0.0182
     - 0.968 / 0.0190
     - 0.934 / 0.0478
     - 0.959 / 0.0271
   * - Model eye, PRBS15, 200 uA pp (UI, opening / PWD)
     - 0.958 / 0.0053
     - 0.959 / 0.0054
     - 0.965 / 0.0052
     - 0.946 / 0.0079
     - 0.965 / 0.0067
   * - Same, first 1400 bits
     - 0.961 / 0.0281
     - 0.966 / 0.0114
     - 0.972 / 0.0098
     - 0.951 / 0.0290
     - 0.984 / 0.0129
   * - Same, first 1400 bits in slow tracking
     - 0.983 / 0.0005
     - 0.979 / 0.0009
     - 0.976 / 0.0031
     - 0.979 / 0.0023
     - 0.977 / 0.0059
   * - Vertical margins at 10 uA pp (ones / zeros, of Zt ipp)
     - 0.418 / 0.339
     - 0.440 / 0.392
     - 0.398 / 0.353
     - 0.397 / 0.290
     - 0.439 / 0.380
   * - sens_oma_dbm (dBm)
     - -14.43
     - -15.70
     - -14.44
     - -13.29
     - -14.84
   * - Burst settling, dark to 10 uA pp (ns)
     - 115
     - 147
     - 160
     - 92
     - 144
   * - Uncancelled current when FAST has faded (uA)
     - 0.02
     - 0.15
     - 0.22
     - -0.01
     - 0.13
   * - Burst settling, 200 to 10 uA pp (ns)
     - 151
     - none (-1.17 uA at 670 ns)
     - none (-0.72 uA at 670 ns)
     - 114
     - none (-0.52 uA at 670 ns)
   * - Uncancelled current when FAST has faded (uA)
     - -0.18
     - -1.29
     - -0.81
     - -0.10
     - -0.64
   * - Same at the payload's start (uA)
     - -0.10
     - -1.20
     - -0.74
     - -0.03
     - -0.55
   * - ngspice CPU time of the bench (s)
     - 179.4
     - 256.5
     - 157.8
     - 148.5
     - 159.4

The noise is matched on the output, so the model's input-referred figure differs from the
receiver's by the ratio of their Zt at 10 MHz. The model reads no bit errors in any PRBS15 run.
SLOW lowers the tracking crossover with data by a factor of 3.9 to 4.5 (4.6 to 14.2 kHz against
18.0 to 62.3 kHz), over the factor of three that design review R18 asks for. In slow tracking the
model's PWD on the first 1400 bits of PRBS15 is 0.018 to 0.048 UI at 10 uA pp, highest at
ff_hot, against 0.062 to 0.148 UI in normal tracking; at 200 uA pp it is 0.0005 to 0.0059 UI.

Burst settling: a burst at 10 uA pp after dark settles within the 8 clocks of FAST at every corner
(92 to 160 ns from the preamble's start). After 200 uA pp it settles at tt (151 ns) and ff_hot
(114 ns); at the three 1.62 V corners FAST ends with 0.64 to 1.29 uA left, which the tracking path
does not remove before the run ends, so the model has no settling time there. The transistors at
these corners end the window within 0.3 uA after 200 uA pp (``doc/design_runs.rst``,
run-burst-settle), so the model is the slower of the two there. The transistors at tt settle later
after dark and sooner after 200 uA pp than the model (run-model-burst).

Parameters
----------
The table below comes from an earlier run of the model bench, before cpr_ocl's slow tracking
tail (commit 50a6faa) and fast OTA (commit b71558a) changed, and was not made again; k_fast, v_fast, k_slow and the rates
differ on the design as committed. The parameters that the model bench took in the final
sign-off run, at every corner, are in ``doc/datasheet_tables.rst``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_lowv
   * - zt (ohm)
     - 9378
     - 10334
     - 10876
     - 8279
     - 11038
   * - f0 (MHz)
     - 367.6
     - 321.8
     - 309.4
     - 417.9
     - 318.1
   * - q
     - 0.640
     - 0.685
     - 0.636
     - 0.596
     - 0.601
   * - a_la
     - 75.3
     - 69.0
     - 71.0
     - 67.0
     - 53.1
   * - v_lim (V)
     - 0.646
     - 0.492
     - 0.704
     - 0.801
     - 0.666
   * - f_la (MHz)
     - 702
     - 576
     - 545
     - 902
     - 655
   * - v_os (mV)
     - 3.09
     - 0.48
     - 0.94
     - -8.29
     - -4.39
   * - f_pf (MHz)
     - 1.445
     - 1.159
     - 1.109
     - 1.867
     - 1.095
   * - v_trk (V)
     - 0.421
     - 0.355
     - 0.571
     - 0.540
     - 0.517
   * - k_trk (1/s)
     - 79034
     - 47967
     - 31749
     - 104112
     - 44642
   * - k_slow (1/s)
     - 38611
     - 24583
     - 16158
     - 50664
     - 21884
   * - k_acq (1/s)
     - 1.62e+07
     - 9.97e+06
     - 9.28e+06
     - 2.25e+07
     - 1.02e+07
   * - k_fast (1/s)
     - 3.46e+07
     - 2.42e+07
     - 2.13e+07
     - 5e+07
     - 2.25e+07
   * - v_fast (V)
     - 0.201
     - 0.160
     - 0.220
     - 0.250
     - 0.215
   * - f_ap (MHz)
     - 33.8
     - 31.0
     - 30.1
     - 40.1
     - 29.0
   * - r_vi (ohm)
     - 1456
     - 2038
     - 1684
     - 1308
     - 1801
   * - b_vi (V/sqrt(A))
     - 15.51
     - 14.15
     - 18.33
     - 14.99
     - 17.26
   * - i_vi (uA)
     - 0.55
     - 0.20
     - 0.42
     - 1.00
     - 0.62
   * - in_white (pA/rtHz)
     - 3.174
     - 2.664
     - 3.179
     - 3.750
     - 3.311
   * - en_white (nV/rtHz)
     - 1.020
     - 0.966
     - 1.393
     - 0.964
     - 1.322
   * - cin (pF)
     - 1.694
     - 1.696
     - 1.695
     - 1.691
     - 1.692
   * - Core: A0
     - 15.14
     - 15.71
     - 14.48
     - 13.99
     - 14.37
   * - Core: amplifier pole (MHz)
     - 452
     - 368
     - 389
     - 558
     - 420
   * - Core: Rf (ohm)
     - 4999
     - 5496
     - 5814
     - 4435
     - 5903
   * - Core: feedback capacitance (fF)
     - 26.0
     - 25.2
     - 25.2
     - 27.0
     - 26.7
   * - Limiter stage: gain
     - 4.224
     - 4.102
     - 4.140
     - 4.062
     - 3.759
   * - Limiter stage: bandwidth (MHz)
     - 1377
     - 1130
     - 1069
     - 1770
     - 1284
