module sequencer (clk, en, pump, bias_en, clken, ready, VDD, VSS);
 input clk;
 sky130_fd_sc_hd__inv_1 _1_ (.A(en) .Y(
endmodule
