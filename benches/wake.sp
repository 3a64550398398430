* wake-up of cpr_top from PD release with PRBS7 at {ipp} pp already on
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/design/cpr_top.sp
.param ipp=1e-5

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

* 50 MHz clock and PD release at 50 ns, through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 3n 300p 300p 9.7n 20n)
Vpdn pd_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
Rclk clk_src clk_in 100
Rpdn pd_src pd_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Rburst_src 0 burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(ready) v(pd)
* A 0.5 ns step ceiling read 0.06 UI more PWD at 10 uA pp than 100 ps does; 100 ps agrees
* with the eye bench's 5 ps within 0.01 UI.
* READY rises near 1.29 us at 50 MHz, so 1.8 us leaves about 200 bits of eye after it.
tran 10p 1.8u 0 100p
wrdata wake.txt v(dout) v(ready) v(pd)
.endc
.end
