* wake-up of cpr_top, sequencer co-simulated, from PD release with PRBS7 at {ipp} pp already on
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/benches/lib/cpr_top_cosim.sp
.param ipp=1e-5
.param tclk=25n
* PD falls at the worst of three release phases in CLK's low phase at both clock ends: at tt,
* 55 MHz and 10 uA pp, 145 ns read 0.058 UI of PWD after READY, 50 ns 0.030 and 220 ns 0.042.
.param trel=145n
* No ceiling from 50 to 800 ps moved a figure by more than 0.0016 UI from its half at tt or
* ss_cold; 200 ps ran the wake bench fastest.
.param ceiling=200p
.csparam tmax={ceiling}
.include $ROOT/benches/lib/wake_stimulus.sp
.include $ROOT/benches/lib/cosim_clock.sp
* about 200 bits of eye after READY
.csparam tend={tready + 520n}

* light and photodiodes, BURST held low
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}
Vburst burst_src 0 0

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
save v(dout) v(ready) v(pd) v(xdut.acq) v(xdut.fast) v(xdut.slow)
tran 10p $&tend 0 $&tmax
rusage time
wrdata wake.txt v(dout) v(ready) v(pd)
* CLK at the saved time points, for tools/cosim_compare.py
* The vector is not called clk: wrdata then took the event node's own 370 points instead.
let phase = (time - clock_rise) - clock_period * floor((time - clock_rise) / clock_period)
let clock_level = clock_high * (phase lt clock_fall - clock_rise)
wrdata controls.txt clock_level v(xdut.acq) v(xdut.fast) v(xdut.slow) v(ready)
.endc
.end
