// Test input: a model source whose g_vi line is missing.
module cpr_rx_case(light, dout);
    parameter real v_sharp = 0.025 from (0:inf);
endmodule
