* power-down current of cpr_top, PD high, photodiodes dark, clock running
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/design/cpr_top.sp

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* dark photodiodes
Vdark light 0 0
XD1 inp 0 light cpr_photodiode ipp=0
XD2 vpd inn light cpr_photodiode ipp=0

* 50 MHz clock, PD held high
Vclk clk_src 0 pulse(0 {vdd} 3n 300p 300p 9.7n 20n)
Rclk clk_src clk_in 100
Rpdn vbench pd_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
* BURST is 0 for the first window and 1 for the second
Vburst burst_src 0 pwl(0 0 60n 0 60.3n {vdd})
Rburst_src burst_src burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save i(Vdda) i(Vddd)
tran 100p 120n
* Averaged over whole clock periods, from the second on. The first still carries the settling
* from the operating point and reads up to 0.07 uA high. The window with BURST at 0 reads
* within 0.005 uA of a 2 us run averaged from 1 to 2 us, at every corner of the receiver.
meas tran idda0 avg i(Vdda) from=20n to=60n
meas tran iddd0 avg i(Vddd) from=20n to=60n
meas tran idda1 avg i(Vdda) from=80n to=120n
meas tran iddd1 avg i(Vddd) from=80n to=120n
let idd_pd_burst0_ua = -(idda0 + iddd0) * 1e6
let idd_pd_burst1_ua = -(idda1 + iddd1) * 1e6
let idd_pd_ua = max(idd_pd_burst0_ua, idd_pd_burst1_ua)
print idd_pd_burst0_ua idd_pd_burst1_ua idd_pd_ua
.endc
.end
