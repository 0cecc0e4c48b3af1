module column_ctrl (clk, rst_n, shr);
 input clk;
 input rst_n;
 output shr;

 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(net83),
    .D(_018_),
    .Q(\state[1] ),
    .CLK(clknet_4_0_0_clk));
 sg13g2_nand2_1 _222_ (.Y(_063_),
    .A(_026_),
    .B(net78));
 sg13g2_dfrbpq_1 _423_ (.RESET_B(net83),
    .D(_052_),
    .Q(\state[4] ),
    .CLK(clknet_4_3_0_clk));
endmodule
