* burst into cpr_rx: from the operating point at the previous light level, after {tgap} of dark, a
* preamble and PRBS7 at {ipp} pp
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/burst_light_delayed.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5
.param ipp_prev=0
.param tgap=0
.param tclk=18.182n
.param fast_cycles=8
.param track_cycles=4
* Halving the 30 ps step ceiling moves the figures by under 0.002 UI at tt and ss_cold.
.param ceiling=30p
.csparam ceiling={ceiling}
* Against 1 ns the gap's 2 ns ceiling moved the figures by at most 0.0001 UI and the store by
* 0.01 mV at tt and ss_cold; 4 ns moved the store by 0.14 mV and ran no faster.
.param gap_ceiling=2n
.csparam gap_ceiling={gap_ceiling}
.csparam tgap_run={tgap}

* restart after the gap
* A dark gap runs first, to 20 ns before the preamble, at the coarse gap_ceiling, since nothing is
* measured there. The burst then runs from a new operating point (resumed = 1) in which the slow
* nodes of the offset loop are held at their values at the gap's end, with the light dark until
* the preamble at 20 ns. Without a gap the burst runs at once, from the operating point at the
* previous level.
.param resumed=0
.param held_vint=0
.param held_storep=0
.param held_storen=0
.param held_mir=0
.ic v(xdut.xocl.vint)={held_vint} v(xdut.xocl.storep)={held_storep} v(xdut.xocl.storen)={held_storen}
+ v(xdut.xocl.mir)={held_mir}

* burst timing, the same in every run that measures
.param tdark=20n
.param tburst={tdark+tgap*(1-resumed)}
.param tfast={tburst+tclk+0.3n}
.param tslow={tfast+(fast_cycles+track_cycles)*tclk}
.csparam tfast_run={tdark+tclk+0.3n}
.csparam tpayload_ns={(tdark+320n)*1e9}
.csparam tend={tdark+650n}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
* Vprev holds the previous level's average in units of the new pp and steps to 0 at tdark. With
* no gap that is the preamble's first edge, so the light ramps straight from the old average to
* the first one.
Vprev light burst pwl(0 {ipp_prev/(2*ipp)*(1-resumed)} {tdark-0.125n} {ipp_prev/(2*ipp)*(1-resumed)} {tdark+0.125n} 0)
Xlight burst 0 cpr_burst_light_delayed delay={tburst-tdark}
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
save v(dout) v(xdut.agc) v(xdut.xocl.vint) v(xdut.xocl.storep) v(xdut.xocl.storen) v(xdut.xocl.mir)

* the held nodes at the operating point, so that the first run starts from it unchanged
op
let vint_now = v(xdut.xocl.vint)
let storep_now = v(xdut.xocl.storep)
let storen_now = v(xdut.xocl.storen)
let mir_now = v(xdut.xocl.mir)
alterparam held_vint = $&vint_now
alterparam held_storep = $&storep_now
alterparam held_storen = $&storen_now
alterparam held_mir = $&mir_now
let store_diff_op = storep_now - storen_now
set store_diff_op = $&store_diff_op
reset

if tgap_run > 0
  tran 10p $&tgap_run 0 $&gap_ceiling
  let last = length(time) - 1
  let vint_now = v(xdut.xocl.vint)[last]
  let storep_now = v(xdut.xocl.storep)[last]
  let storen_now = v(xdut.xocl.storen)[last]
  let mir_now = v(xdut.xocl.mir)[last]
  let store_gap_move_mv = (storep_now - storen_now - $store_diff_op) * 1e3
  print store_gap_move_mv
  alterparam held_vint = $&vint_now
  alterparam held_storep = $&storep_now
  alterparam held_storen = $&storen_now
  alterparam held_mir = $&mir_now
  alterparam resumed = 1
  reset
end

* The run ends once the payload's first 127 bits have reached DOUT.
tran 5p $&tend 0 $&ceiling

* the store's difference when FAST rises
let store_diff = v(xdut.xocl.storep) - v(xdut.xocl.storen)
meas tran store_diff_fast find store_diff at=$&tfast_run
let store_diff_fast_mv = store_diff_fast * 1e3
print store_diff_fast_mv

wrdata dout.txt v(dout)
wrdata agc.txt v(xdut.agc)
echo $&tpayload_ns > payload_ns.txt
.endc
.end
