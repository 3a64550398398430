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
Rburst_src 0 burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save i(Vdda) i(Vddd)
tran 100p 60n
* Averaged over the second and third clock periods. The first still carries the settling
* from the operating point and reads up to 0.07 uA high. This window reads within 0.005 uA
* of a 2 us run averaged from 1 to 2 us, at every corner of the receiver.
meas tran idda avg i(Vdda) from=20n to=60n
meas tran iddd avg i(Vddd) from=20n to=60n
let idd_pd_ua = -(idda + iddd) * 1e6
print idd_pd_ua
.endc
.end
