* supplies and PD released at trel, for the benches that wake cpr_top (each deck brings its CLK)
.param tedge0=3n
* READY rises on the 66th CLK edge after PD falls: 2 to synchronise, 64 to count
.param ready_edges=66
.param tready={tedge0 + (ceil((trel - tedge0) / tclk) + ready_edges - 1) * tclk}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* PD release and BURST, through kit buffers
Vpdn pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+0.3n} 0)
Rpdn pd_src pd_in 100
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Rburst_src burst_src burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f
