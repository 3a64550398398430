* first burst after a wake-up of cpr_top, sequencer co-simulated: PD released in the dark or under
* PRBS7 at {ipp_prev} pp, then a burst at {ipp} pp that BURST announces on the first clock after READY
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/benches/lib/burst_light_delayed.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/benches/lib/cpr_top_cosim.sp
.param ipp=1e-5
.param ipp_prev=0
.param tclk=25n
.param trel=50n
* No ceiling from 50 to 800 ps moved a figure by more than 0.0016 UI from its half at tt or
* ss_cold; 200 ps ran the wake bench fastest.
.param ceiling=200p
.csparam tmax={ceiling}
.include $ROOT/benches/lib/wake_stimulus.sp
.include $ROOT/benches/lib/cosim_clock.sp
* The host launches BURST 0.3 ns after the first CLK edge after READY, and the preamble starts
* with it; the sequencer samples BURST on the next edge.
.param tburst={tready + tclk + 0.3n}
.param tpayload={tburst + 320n}
.csparam tpayload_ns={tpayload * 1e9}
.csparam tend={tpayload + 330n}
.csparam vhalf={vdd / 2}
.csparam tburst_run={tburst}

* light and photodiodes
* The previous light is gated off across the preamble's first edge. The burst light file starts
* its preamble at 20 ns, so it is delayed to tburst.
Xprev prev 0 cpr_prbs7_light
Xburst burst_light 0 cpr_burst_light_delayed delay={tburst - 20n}
Vgate gate 0 pwl(0 1 {tburst - 0.125n} 1 {tburst + 0.125n} 0)
Blight light 0 v = v(prev) * v(gate) * {ipp_prev / ipp} + v(burst_light)
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* BURST for one clock
Vburst burst_src 0 pwl(0 0 {tburst} 0 {tburst + 0.1n} {vdd} {tburst + tclk} {vdd} {tburst + tclk + 0.1n} 0)

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top_cosim

.options klu
.control
set num_threads=1
* CLK events up to the run's end, for benches/lib/cosim_clock.sp
echo "0 0s" > clock.txt
let edge = 0
while clock_rise + edge * clock_period lt tend
  let rise_at = clock_rise + edge * clock_period
  let fall_at = clock_fall + edge * clock_period
  echo "$&rise_at 1s" >> clock.txt
  echo "$&fall_at 0s" >> clock.txt
  let edge = edge + 1
end
save v(dout) v(ready) v(xdut.fast) v(xdut.xrx.xocl.storep) v(xdut.xrx.xocl.storen) v(xdut.xrx.xocl.vint)
tran 10p $&tend 0 $&tmax
rusage time

* the fast OTA's store at READY and when the burst's FAST ends
meas tran ready_at when v(ready)=$&vhalf rise=1
meas tran fast_end_at when v(xdut.fast)=$&vhalf fall=2
meas tran storep_ready find v(xdut.xrx.xocl.storep) at=$&ready_at
meas tran storen_ready find v(xdut.xrx.xocl.storen) at=$&ready_at
meas tran storep_fast_end find v(xdut.xrx.xocl.storep) at=$&fast_end_at
meas tran storen_fast_end find v(xdut.xrx.xocl.storen) at=$&fast_end_at
let store_cm_ready_v = (storep_ready + storen_ready) / 2
let store_cm_fast_end_v = (storep_fast_end + storen_fast_end) / 2
let store_diff_fast_end_mv = (storep_fast_end - storen_fast_end) * 1e3
let burst_after_ready_ns = (tburst_run - ready_at) * 1e9
print store_cm_ready_v store_cm_fast_end_v store_diff_fast_end_mv burst_after_ready_ns

wrdata dout.txt v(dout)
* for tools/plot_burst_wake.py
wrdata probe.txt v(xdut.xrx.xocl.storep) v(xdut.xrx.xocl.storen) v(xdut.xrx.xocl.vint) v(dout) v(ready) v(xdut.fast)
echo $&tpayload_ns > payload_ns.txt
.endc
.end
