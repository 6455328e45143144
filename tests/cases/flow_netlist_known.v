module restrobe_ctrl (clk, d, q);
 input clk;
 input d;
 output q;
 wire n1;
 wire n2;
 sky130_fd_sc_hd__dfrtp_1 \u_meter.count[0]$_DFFE_PN0P_  (.CLK(clk), .D(d), .Q(n1), .RESET_B(d));
 sky130_fd_sc_hd__dfstp_4 \q_s[2]$_DFF_NN1_  (.CLK(clk), .D(n1), .Q(n2), .SET_B(d));
 sky130_fd_sc_hd__edfxtp_1 hold_reg (.CLK(clk), .D(n2), .DE(d), .Q(q));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk), .X());
 sky130_fd_sc_hd__inv_2 _123_ (.A(n1), .Y());
 sky130_fd_sc_hd__buf_4 dff_name_alike (.A(n2), .X());
endmodule
