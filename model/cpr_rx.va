// cpr_rx behavioural model: TIA, limiter and DSC, offset loop with its fast and slow modes, input noise
`include "constants.vams"
`include "disciplines.vams"

module cpr_rx(light, acq, fast, slow, tia, lim, dout);
    inout light, acq, fast, slow, tia, lim, dout;
    electrical light, acq, fast, slow, tia, lim, dout;
    electrical sum, slope, filtered, window, sensed, store, vint, noise_i;

    // light and input
    parameter real ipp = 10e-6 from [0:inf);
    parameter real i_cancel = 0;
    parameter real r_sense = 1e3 from (0:inf);

    // TIA
    parameter real zt = 9e3 from (0:inf);
    parameter real f0 = 300e6 from (0:inf);
    parameter real q = 0.6 from (0:inf);

    // limiter and DSC
    parameter real a_la = 50 from (0:inf);
    parameter real v_lim = 0.6 from (0:inf);
    parameter real f_la = 1e9 from (0:inf);
    parameter real v_os = 0;
    parameter real v_sharp = 0.05 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    // offset loop
    parameter real f_pf = 1.5e6 from (0:inf);
    parameter real v_trk = 1 from (0:inf);
    parameter real k_trk = 1e4 from [0:inf);
    parameter real k_slow = 2.5e3 from [0:inf);
    parameter real k_acq = 0 from [0:inf);
    parameter real k_fast = 0 from [0:inf);
    parameter real v_fast = 0.2 from (0:inf);
    parameter real f_ap = 40e6 from (0:inf);
    parameter real tau_store = 10e-6 from (0:inf);
    parameter real tau_precharge = 0.1e-6 from (0:inf);
    parameter real f_null = 2.6e6 from (0:inf);
    parameter real r_null = 0.4 from (0:1);
    parameter real g_vi = 1e-4 from [0:inf);
    parameter real g_leak = 1e-12 from (0:inf);

    // V-to-I slope, 1 / (r_vi + b_vi / sqrt(i + i_vi)) at a correction i, against its slope at i_ref
    parameter real i_ref = 5e-6 from [0:inf);
    parameter real r_vi = 1 from (0:inf);
    parameter real b_vi = 0 from [0:inf);
    parameter real i_vi = 1e-6 from (0:inf);

    // input noise
    parameter real in_white = 0 from [0:inf);
    parameter real en_white = 0 from [0:inf);
    parameter real cin = 1.5e-12 from [0:inf);

    real w0, iin, drive, limited, near, k_track, correction, steep;

    analog begin
        w0 = 2 * `M_PI * f0;

        // input current per photodiode, less the correction
        correction = i_cancel + g_vi * V(vint);
        iin = ipp * V(light) - correction;
        I(sum) <+ V(sum) / r_sense - iin;

        // input noise: a white current, and a white voltage across the input capacitance
        // The current source sits on its own 1 ohm node: on the summing node itself, next to
        // another noise source, OpenVAF dropped the input's coupling in .ac and .tran. The voltage
        // noise enters as its current through Cin, a density rising as f^2.
        I(noise_i) <+ V(noise_i);
        I(noise_i) <+ white_noise(in_white * in_white, "in");
        I(sum) <+ V(noise_i);
        I(sum) <+ flicker_noise(pow(2 * `M_PI * cin * en_white, 2), -2, "en");

        // TIA: two poles, y''/w0^2 + y'/(w0 q) + y = zt i, with slope = y'/w0
        drive = zt * V(sum) / r_sense;
        I(tia) <+ ddt(V(tia)) / w0 - V(slope);
        I(slope) <+ ddt(V(slope)) / w0 + V(slope) / q + V(tia) - drive;

        // limiter with one pole
        limited = v_lim * tanh(a_la * V(tia) / v_lim);
        I(lim) <+ ddt(V(lim)) / (2 * `M_PI * f_la) + V(lim) - limited;

        // decision and output
        I(dout) <+ V(dout) - 0.5 * vdd * (1 + tanh((V(lim) - v_os) / v_sharp));

        // offset loop: one integrator, tracking from the limited output through its pre-filter
        // and a saturating OTA, acquisition from the TIA, and the fast path from the TIA's
        // pre-filtered output against its store
        // The integrator's equation is divided by k_trk: written as a 1 F node with k_trk in the
        // currents it stopped the time step at 200 uA pp. k_trk = 0 opens the loop.
        I(filtered) <+ ddt(V(filtered)) / (2 * `M_PI * f_pf) + V(filtered) - V(lim);
        I(sensed) <+ ddt(V(sensed)) / (2 * `M_PI * f_ap) + V(sensed) - V(tia);

        // store: follows while SLOW is 1 and the limited output's mean is within r_null of its
        // swing (the null window), its difference goes to zero while ACQ is 1 (the precharge
        // joins both sides), and it holds otherwise
        // The 1e-9 keeps its DC equation whole: at the operating point it equals the sensed level.
        I(window) <+ ddt(V(window)) / (2 * `M_PI * f_null) + V(window) - V(lim);
        near = 0.5 * (1 - tanh((abs(V(window)) - r_null * v_lim) / (0.1 * r_null * v_lim)));
        I(store) <+ tau_store * ddt(V(store)) + (V(slow) * near + 1e-9) * (V(store) - V(sensed))
            + V(acq) * tau_store / tau_precharge * V(store);

        // The path gains hold at i_ref. The V-to-I is steeper at a larger correction, and every
        // path's rate of correction rises with it.
        steep = (r_vi + b_vi / sqrt(i_ref + i_vi)) / (r_vi + b_vi / sqrt(max(correction, 0) + i_vi));
        k_track = k_trk + (k_slow - k_trk) * V(slow);
        if (k_trk > 0)
            I(vint) <+ ddt(V(vint)) / k_trk + g_leak * V(vint) - steep * (
                k_track / k_trk * v_trk * tanh(V(filtered) / v_trk)
                + k_acq / k_trk * V(acq) * V(tia)
                + k_fast / k_trk * V(fast) * v_fast * tanh((V(sensed) - V(store)) / v_fast));
        else
            I(vint) <+ V(vint);
    end
endmodule
