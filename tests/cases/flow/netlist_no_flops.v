module column_ctrl (a, y);
 input a;
 output y;

 sg13g2_inv_1 _001_ (.Y(y),
    .A(a));
endmodule
