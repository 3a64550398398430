* burst into cpr_rx: from the operating point at the previous light level, a preamble and PRBS7 at {ipp} pp
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/burst_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5
.param ipp_prev=0
.param tclk=18.182n
.param fast_cycles=8
.param track_cycles=4
* Halving the 30 ps step ceiling moves the figures by under 0.002 UI at tt and ss_cold.
.param ceiling=30p
.csparam ceiling={ceiling}
* the preamble's start in benches/lib/burst_light.sp
.param tburst=20n
.param tfast={tburst+tclk+0.3n}
.param tslow={tfast+(fast_cycles+track_cycles)*tclk}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
* Vprev holds the previous level's average in units of the new pp and steps to 0 across the
* preamble's first edge, so the light ramps straight from the old average to the first one.
Vprev light burst pwl(0 {ipp_prev/(2*ipp)} {tburst-0.125n} {ipp_prev/(2*ipp)} {tburst+0.125n} 0)
Xlight burst 0 cpr_burst_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* controls from kit buffers: awake, no acquisition
Rpd_src 0 pd_in 1k
Rready_src vbench ready_in 1k
Racq_src 0 acq_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbready ready_in 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
Xbacq acq_in 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2

* burst window as the sequencer drives it
* BURST rises with the preamble and is sampled one clock later, 0.3 ns before FAST rises. SLOW
* falls with FAST and rises once the tracking window after FAST has ended.
Vfast fast_src 0 pwl(0 0 {tfast} 0 {tfast+0.3n} {vdd} {tfast+fast_cycles*tclk} {vdd} {tfast+fast_cycles*tclk+0.3n} 0)
Vslow slow_src 0 pwl(0 {vdd} {tfast} {vdd} {tfast+0.3n} 0 {tslow} 0 {tslow+0.3n} {vdd})
Rfast_src fast_src fast_in 100
Rslow_src slow_src slow_in 100
Xbfast fast_in 0 0 vbench vbench fast sky130_fd_sc_hd__buf_2
Xbslow slow_in 0 0 vbench vbench slow sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready acq fast slow pd vdda vddd 0 cpr_rx
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(xdut.agc)
* The run ends once the payload's first 127 bits (340 to 657.5 ns) have reached DOUT.
tran 5p 670n 0 $&ceiling
wrdata dout.txt v(dout)
wrdata agc.txt v(xdut.agc)
.endc
.end
