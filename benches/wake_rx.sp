* wake-up of cpr_rx from PD release at trel, PRBS7 at {ipp} pp already on, controls timed as the sequencer's for a clock of period tclk
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5
.param trel=50n
.param tclk=18.182n

* sequencer timing
* CLK rises at 3 ns and every tclk after it, as in benches/wake_stress.sp. The first edge that
* sees PD low fills the synchroniser's first flop; FAST rises one clock later, ACQ follows FAST
* 16 clocks after that, ACQ falls 32 clocks later, and READY and SLOW rise 16 clocks after ACQ
* falls (logic/cpr_wake_seq.sv). tcq stands for the clock buffer and the flop's clock-to-output.
.param tcq=0.3n
.param tsync={tclk * ceil((trel + 0.5n - 3n) / tclk) + 3n}
.param tfast={tsync + tclk + tcq}
.param tacq={tfast + 16 * tclk}
.param tacqend={tacq + 32 * tclk}
.param tready={tacqend + 16 * tclk}
* 135 bits after READY, for the eye's 127 and its margins
.param tstop={tready + 340n}
.csparam tstop={tstop}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* PD and the sequencer's outputs, through kit buffers
Vpdn pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+0.3n} 0)
Vfast fast_src 0 pwl(0 0 {tfast} 0 {tfast+0.3n} {vdd} {tacq} {vdd} {tacq+0.3n} 0)
Vacq acq_src 0 pwl(0 0 {tacq} 0 {tacq+0.3n} {vdd} {tacqend} {vdd} {tacqend+0.3n} 0)
Vready ready_src 0 pwl(0 0 {tready} 0 {tready+0.3n} {vdd})
Rpd_src pd_src pd_in 100
Rfast_src fast_src fast_in 100
Racq_src acq_src acq_in 100
Rready_src ready_src ready_in 100
Rslow_src ready_src slow_in 100
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbfast fast_in 0 0 vbench vbench fast sky130_fd_sc_hd__buf_2
Xbacq acq_in 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2
Xbready ready_in 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
Xbslow slow_in 0 0 vbench vbench slow sky130_fd_sc_hd__buf_2
Cw_acq acq 0 20f
Cw_fast fast 0 20f
Cw_slow slow 0 20f
Cw_ready ready 0 20f

Xdut inp inn dout ready acq fast slow pd vdda vddd 0 cpr_rx
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.options klu
.control
set num_threads=1
save v(dout) v(ready) v(pd)
* the wake bench's 100 ps step ceiling
tran 10p $&tstop 0 100p
wrdata wake.txt v(dout) v(ready) v(pd)
.endc
.end
