// Test input: the parameter lines of a model source with unequal fixed parameters.
module cpr_rx_case(light, dout);
    parameter real zt = 9e3 from (0:inf);
    parameter real v_sharp = 0.025 from (0:inf);
    parameter real g_vi = 2.5e-4 from [0:inf);
endmodule
