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
tran 100p 2u
* Averaged over whole clock periods after the parked nodes have settled.
meas tran idda avg i(Vdda) from=1u to=2u
meas tran iddd avg i(Vddd) from=1u to=2u
let idd_pd_ua = -(idda + iddd) * 1e6
print idd_pd_ua
.endc
.end
