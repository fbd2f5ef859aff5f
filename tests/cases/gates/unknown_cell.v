module tiny (clk,
    d,
    q);
 input clk;
 input d;
 output q;
 wire \state[0] ;

 kit_dff \state[0]$_DFF_  (.RESET_B(d),
    .D(d),
    .Q(\state[0] ),
    .CLK(clk));
 kit_nand _1_ (.A(\state[0] ),
    .Y(q));
endmodule
