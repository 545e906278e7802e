module umaring_controller (ref_clk);
 input ref_clk;

 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[0]$_DFFE_PN0P_  (.D(_0990_),
    .Q(\check_high[0] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[10]$_DFFE_PN0P_  (.D(_0980_),
    .Q(\check_high[10] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[11]$_DFFE_PN0P_  (.D(_0979_),
    .Q(\check_high[11] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_19_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[12]$_DFFE_PN0P_  (.D(_0978_),
    .Q(\check_high[12] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_19_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[13]$_DFFE_PN0P_  (.D(_0893_),
    .Q(\check_high[13] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_19_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[1]$_DFFE_PN0P_  (.D(_0989_),
    .Q(\check_high[1] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[2]$_DFFE_PN0P_  (.D(_0988_),
    .Q(\check_high[2] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_23_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[3]$_DFFE_PN0P_  (.D(_0987_),
    .Q(\check_high[3] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[4]$_DFFE_PN0P_  (.D(_0986_),
    .Q(\check_high[4] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[5]$_DFFE_PN0P_  (.D(_0985_),
    .Q(\check_high[5] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[6]$_DFFE_PN0P_  (.D(_0984_),
    .Q(\check_high[6] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[7]$_DFFE_PN0P_  (.D(_0983_),
    .Q(\check_high[7] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[8]$_DFFE_PN0P_  (.D(_0982_),
    .Q(\check_high[8] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.high_count[9]$_DFFE_PN0P_  (.D(_0981_),
    .Q(\check_high[9] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[0]$_DFFE_PN0P_  (.D(_1003_),
    .Q(\check_low[0] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[10]$_DFFE_PN0P_  (.D(_0993_),
    .Q(\check_low[10] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[11]$_DFFE_PN0P_  (.D(_0992_),
    .Q(\check_low[11] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[12]$_DFFE_PN0P_  (.D(_0991_),
    .Q(\check_low[12] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[13]$_DFFE_PN0P_  (.D(_0894_),
    .Q(\check_low[13] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[1]$_DFFE_PN0P_  (.D(_1002_),
    .Q(\check_low[1] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_22_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[2]$_DFFE_PN0P_  (.D(_1001_),
    .Q(\check_low[2] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[3]$_DFFE_PN0P_  (.D(_1000_),
    .Q(\check_low[3] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[4]$_DFFE_PN0P_  (.D(_0999_),
    .Q(\check_low[4] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[5]$_DFFE_PN0P_  (.D(_0998_),
    .Q(\check_low[5] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[6]$_DFFE_PN0P_  (.D(_0997_),
    .Q(\check_low[6] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_21_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[7]$_DFFE_PN0P_  (.D(_0996_),
    .Q(\check_low[7] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[8]$_DFFE_PN0P_  (.D(_0995_),
    .Q(\check_low[8] ),
    .RESET_B(net291),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \gain_checker.low_count[9]$_DFFE_PN0P_  (.D(_0994_),
    .Q(\check_low[9] ),
    .RESET_B(net290),
    .CLK(clknet_leaf_20_ref_clk));
 sky130_fd_sc_hd__dfrtp_1 \register_file.ratio_pending$_DFF_PN0_  (.D(_0050_),
    .Q(\control.ratio_pending ),
    .RESET_B(net289),
    .CLK(clknet_leaf_34_ref_clk));
endmodule
