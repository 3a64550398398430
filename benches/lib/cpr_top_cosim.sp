* cpr_top with the sequencer's gate netlist in Icarus (d_cosim), same pins as cpr_top, CLK digital
.subckt cpr_top_cosim INP INN DOUT READY PD CLK BURST VDDA VDDD VSS
Xrx INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS cpr_rx

* sequencer
* CLK comes as events (benches/lib/cosim_clock.sp). PD and BURST are read at half the corner's
* supply with no band in between, because a value between the levels reaches Icarus as x. The
* kit buffers of the benches already give them their edges, so the bridge adds only 1 ps.
* Image delays: every flop 0.1 ns (UNIT_DELAY, only to order the flops), d_cosim 0.25 ns and
* a 0.2 ns ramp, so that with the kit buffer the outputs cross half the supply about 0.64 ns
* after CLK, as the transistor netlist's do at tt (0.54 to 0.65 ns in the wake_top run).
.model cpr_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cpr_seq_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cpr_wake_seq_cosim.vvp"] delay=0.25n
.model cpr_seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
Ain [PD BURST] [pd_d burst_d] cpr_seq_in
Aseq [CLK pd_d burst_d] [acq_d fast_d slow_d ready_d] cpr_seq_image
Aout [acq_d fast_d slow_d ready_d] [acq_q fast_q slow_q ready_q] cpr_seq_out

* output drivers in place of the flops' outputs
Xbacq acq_q VSS VSS VDDD VDDD ACQ sky130_fd_sc_hd__buf_2
Xbfast fast_q VSS VSS VDDD VDDD FAST sky130_fd_sc_hd__buf_2
Xbslow slow_q VSS VSS VDDD VDDD SLOW sky130_fd_sc_hd__buf_2
Xbready ready_q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2

* input pin loads of the gate netlist (Liberty, tt)
Cpin_pd PD VSS 50f
Cpin_burst BURST VSS 4.3f

* estimated wire loads, as in cpr_top
Cw_acq ACQ VSS 20f
Cw_fast FAST VSS 20f
Cw_slow SLOW VSS 20f
Cw_ready READY VSS 20f
.ends cpr_top_cosim
