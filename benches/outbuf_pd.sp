* cpr_outbuf alone: PD rising at steps of 10 ps around a rising data edge at DIN
.param dt=0

* supplies
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}

* data edge from a kit inverter, as the DSC drives it, and PD from a kit buffer
Vdata data_src 0 pwl(0 {vdd} {10n + dt} {vdd} {10n + dt + 0.15n} 0)
Vpdn pd_src 0 pwl(0 0 {10n - 0.15n} 0 {10n + 0.15n} {vdd})
Rpdn pd_src pd_in 100
Xbdin data_src 0 0 vddd vddd din sky130_fd_sc_hd__inv_1
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbready vbench 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
* the other PD loads of cpr_top (bias, sequencer, DSC)
Cpd pd 0 20f

Xdut din pd ready dout vddd 0 cpr_outbuf
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.csparam half = {vdd / 2}
.csparam settled = {0.02 * vdd}
.csparam pulse = {0.1 * vdd}
.csparam supply = {vdd}

.control
set num_threads=1
save v(dout) v(pd)
let worst_pulse = 0
let worst_low = 0
foreach offset -400p -390p -380p -370p -360p -350p -340p -330p -320p -310p -300p -290p -280p -270p -260p -250p -240p -230p -220p -210p -200p -190p -180p -170p -160p -150p -140p -130p -120p -110p -100p -90p -80p -70p -60p -50p -40p -30p -20p -10p 0p 10p 20p 30p 40p 50p 60p 70p 80p 90p 100p 110p 120p 130p 140p 150p 160p 170p 180p 190p 200p
  alterparam dt = $offset
  reset
  tran 2p 14n 0 5p
  meas tran tpd when v(pd)=$&half rise=1
  meas tran at_pd find v(dout) at=$&tpd
  meas tran peak max v(dout) from=$&tpd to=14n
  set at_text = $&at_pd
  set peak_text = $&peak
  set low_text = 0
  if peak > pulse
    meas tran tlow when v(dout)=$&pulse fall=last
    let low_ns = (tlow - tpd) * 1e9
    set low_text = $&low_ns
  end
  setplot const
  destroy all
  let at_value = $at_text
  if at_value < settled
    echo "offset $offset dout_at_pd_v $at_text peak_after_v $peak_text"
    let worst_pulse = max(worst_pulse, $peak_text)
  else
    echo "offset $offset dout_at_pd_v $at_text low_after_ns $low_text"
    let worst_low = max(worst_low, $low_text)
  end
end
* highest DOUT after PD where DOUT was low at PD, and the latest fall where it was not
let dout_peak_frac = worst_pulse / supply
let dout_low_ns = worst_low
print dout_peak_frac dout_low_ns
.endc
.end
