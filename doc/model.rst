Receiver model
==============

``model/cpr_rx.va`` is a behavioural model of the receive lane for OpenVAF, continuous-time only.
It carries the TIA's transimpedance and poles, the limiter and decision, the offset loop and the
input noise, and it is what the long PRBS15 eyes and the BER sensitivity are run on. Make compiles
it to ``build/model/cpr_rx.osdi``. Its parameters are not typed in anywhere: the command bench
``model`` of ``signoff/receiver.toml`` takes them from block runs at the corner that it runs at,
then runs the model and compares it with the whole receiver.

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
     - i = ipp light - g_vi V(vint), plus the two noise currents
     - ipp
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
     - dV(vint)/dt = k_trk v_trk tanh(V(pf)/v_trk) + k_acq ACQ V(tia), where V(pf) is V(lim)
       through one pole at f_pf
     - k_trk, v_trk, f_pf, k_acq, g_vi
   * - Noise
     - white current in, and white voltage en across Cin, which gives a current density of
       2 pi f Cin en
     - in_white, en_white, cin

The tracking path integrates the model's own limited output, as the circuit does, so with data it
servos the duty cycle at the limiter and not the mean light (design review R17). The acquisition
path integrates the TIA output while ACQ is 1. g_vi is a fixed scale of 0.1 mA/V, and only its
products with k_trk and k_acq matter. v_sharp is fixed at 50 mV, a transition width well under
the limiter's swing that keeps the decision smooth for the simulator; the bench takes neither
from a run, and the datasheet states both once.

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
   * - ``ocl.sp``: the offset loop at the average light of 10 uA pp, tracking and acquisition paths
       broken at their sense inputs, .ac
     - The correction current per volt at each sense input
   * - ``ocl_track.sp``: the tracking path alone, .ac and thirteen short runs
     - f_pf, the pre-filter pole, and v_trk, the level at which the tracking OTA saturates
   * - ``data_gain.sp``: TIA core and limiter with the loop open, PRBS7 at 10 uA pp with
       +-0.5 uA of offset, .tran
     - The change of the limited output's average per ampere of offset with data. With the
       correction gain of ``ocl.sp`` it gives the tracking crossover with data, which sets k_trk.
   * - ``benches/noise.sp`` with its spectrum written out
     - in_white and en_white, fitted to the shape of the output noise and scaled so that its
       integral from 1 to 400 MHz matches

The core's loads matter: cpr_ocl's acquisition pre-filter loads the TIA outputs above about
8 MHz, and without it the model read 11.4 % more bandwidth than the receiver at tt. In
``core.sp`` the tracking path is closed through the one limiter stage, so cpr_ocl cancels the
average light at about a twentieth of the receiver's loop gain, and the fit starts at 10 MHz
where its correction no longer counts.

k_trk comes from the loop's behaviour with data, not from its small-signal gain: the model's own
open-loop data gain is measured the same way on the model (two short runs), and k_trk is set so
that the model's tracking crossover with data equals the transistors'. k_acq is set so that the
model's acquisition crossover equals the transistors' one with ACQ at 1.

Model against the transistors
-----------------------------
The bench runs ``benches/ac.sp`` and ``benches/noise.sp`` at the same corner and prints

* ``bw_error_pct``, the model's -3 dB bandwidth (.ac of the model, taken from its Zt at 10 MHz as
  the ac bench does) against the receiver's, for the row model_bw (at most 15 %),
* ``sens_oma_dbm``, the sensitivity per photodiode at BER 1e-12, for the stretch row
  sensitivity_oma (at most -12 dBm).

The sensitivity comes from the model's .noise and its eye, because ngspice's devices are silent
in transient. The model runs one whole PRBS15 period (32767 bits, 82 us) at 10 uA pp from the
operating point at average light. At the eye centre the lowest one and the highest zero at the
TIA output are read against the decision threshold (v_os referred back through the limiter), as
fractions of Zt ipp. These margins are taken to scale with the light, and the BER is
0.5 Q(m1 ipp / sigma) + 0.5 Q(m0 ipp / sigma), with sigma the model's input-referred noise from 1
to 400 MHz. The OMA per photodiode is ipp over 0.0378 A/W where the BER equals that of a centred
eye at Q = 7.03. The scaling of the margins is an estimate: the threshold wander of the offset
loop does not shrink with the light, so the eye near the sensitivity may be closed more than at
10 uA pp.

The bench also prints every parameter that it took, the eye of both PRBS15 runs (10 and 200 uA pp)
over the whole period and over its first 1400 bits, and these figures of the transistors and the
model side by side. It leaves three text files in its run folder for plots:
``model_eye_10u.txt`` and ``model_eye_200u.txt`` (time and the decision-point voltage, first 1400
bits) and ``ber_oma.txt`` (OMA in dBm and log10 BER). It exits non-zero when a deck fails, an
ngspice error appears in a log, or a figure or file can't be read.

Results
-------
From ``signoff sim signoff/receiver.toml model --corner CORNER`` with the TIA core extracted and
every other block from its schematic, on the design as committed with this file. The model's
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
     - 314.1
     - 295.1
     - 267.5
     - 321.6
     - 259.8
   * - Model -3 dB bandwidth (MHz)
     - 321.3
     - 303.0
     - 269.4
     - 333.3
     - 260.0
   * - bw_error_pct (%)
     - 2.27
     - 2.66
     - 0.74
     - 3.64
     - 0.10
   * - Receiver Zt at 10 MHz (dBohm)
     - 79.75
     - 80.49
     - 80.88
     - 78.73
     - 80.99
   * - Model Zt at 10 MHz (dBohm)
     - 79.54
     - 80.32
     - 80.75
     - 78.49
     - 80.89
   * - Receiver noise, 1-400 MHz (uA rms)
     - 0.0643
     - 0.0558
     - 0.0677
     - 0.0712
     - 0.0667
   * - Model noise, 1-400 MHz (uA rms)
     - 0.0660
     - 0.0570
     - 0.0688
     - 0.0734
     - 0.0676
   * - Tracking crossover with data, 10 uA pp (kHz)
     - 34.0
     - 16.6
     - 18.0
     - 57.6
     - 25.0
   * - Model eye, PRBS15, 10 uA pp (UI, opening / PWD)
     - 0.862 / 0.0013
     - 0.914 / 0.0034
     - 0.907 / 0.0033
     - 0.810 / 0.0036
     - 0.885 / 0.0050
   * - Same, first 1400 bits
     - 0.862 / 0.107
     - 0.916 / 0.059
     - 0.909 / 0.063
     - 0.810 / 0.147
     - 0.887 / 0.085
   * - Model eye, PRBS15, 200 uA pp (UI, opening / PWD)
     - 0.970 / 0.0012
     - 0.967 / 0.0039
     - 0.972 / 0.0028
     - 0.964 / 0.0039
     - 0.971 / 0.0053
   * - Vertical margins at 10 uA pp (ones / zeros, of Zt ipp)
     - 0.420 / 0.338
     - 0.433 / 0.388
     - 0.395 / 0.351
     - 0.406 / 0.289
     - 0.440 / 0.381
   * - sens_oma_dbm (dBm)
     - -14.46
     - -15.70
     - -14.44
     - -13.31
     - -14.88
   * - CPU time of the bench (minutes)
     - 1.70
     - 2.18
     - 1.64
     - 1.64
     - 1.72

The noise is matched on the output, so the model's input-referred figure differs from the
receiver's by the ratio of their Zt at 10 MHz. The model reads no bit errors in any PRBS15 run.
The CPU time is the user and system time of ``signoff sim``. The ss_hot and ff_hot columns
come from the commit before the core run held the TIA's shunt off itself (it took the level of
cpr_ocl, which sits at VSS at this light). At tt, ss_cold and ff_lowv that change moved no
figure in its fourth digit.

Note the first 1400 bits of PRBS15 at ff_hot: the model reads 0.147 UI of PWD there, next to the
0.15 UI of the eye rows, because the tracking loop is fastest at that corner (58 kHz with data).
No transistor run of PRBS15 was made at ff_hot.

Parameters
----------
.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_lowv
   * - zt (ohm)
     - 9371
     - 10313
     - 10862
     - 8276
     - 11031
   * - f0 (MHz)
     - 368.6
     - 323.4
     - 310.5
     - 418.2
     - 318.6
   * - q
     - 0.634
     - 0.670
     - 0.626
     - 0.594
     - 0.597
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
     - -8.30
     - -4.40
   * - f_pf (MHz)
     - 1.445
     - 1.160
     - 1.109
     - 1.866
     - 1.094
   * - v_trk (V)
     - 0.416
     - 0.343
     - 0.565
     - 0.533
     - 0.517
   * - k_trk (1/s)
     - 72554
     - 43476
     - 29337
     - 96642
     - 41366
   * - k_acq (1/s)
     - 1.56e+07
     - 1.09e+07
     - 9.49e+06
     - 2.14e+07
     - 1e+07
   * - in_white (pA/rtHz)
     - 3.156
     - 2.652
     - 3.163
     - 3.718
     - 3.283
   * - en_white (nV/rtHz)
     - 1.032
     - 0.987
     - 1.408
     - 0.973
     - 1.335
   * - cin (pF)
     - 1.694
     - 1.697
     - 1.695
     - 1.692
     - 1.692
   * - Core: A0
     - 14.98
     - 15.31
     - 14.25
     - 13.94
     - 14.25
   * - Core: amplifier pole (MHz)
     - 459
     - 381
     - 397
     - 561
     - 424
   * - Core: Rf (ohm)
     - 4998
     - 5493
     - 5812
     - 4435
     - 5902
   * - Core: feedback capacitance (fF)
     - 26.0
     - 25.1
     - 25.1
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
