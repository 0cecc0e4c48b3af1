.subckt column pd out vref clk rst_n line gain0 gain1 valid ready vdd vss

* INPUT BUFFERS
xin_clk clk_i clk vdd vss sg13g2_buf_2
xin_rst rst_n_i rst_n vdd vss sg13g2_buf_1
xin_line line_i line vdd vss sg13g2_buf_1
xin_gain0 gain0_i gain0 vdd vss sg13g2_buf_1
xin_gain1 gain1_i gain1 vdd vss sg13g2_buf_1

* CONTROLLER
xctrl clk_i rst_n_i line_i cmp gain0_i gain1_i rst_b_d sel_d shr_d shs_d az_d xfer_d cal_d eq_d
+ p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d cfu1_d cfu2_d cfu3_d valid_d ready_d vdd vss column_ctrl

* SWITCH DRIVERS
xdrv_rst rst_b rst_b_d vdd vss sg13g2_buf_1
xdrv_sel sel sel_d vdd vss sg13g2_buf_1
xdrv_shr shr shr_d vdd vss sg13g2_buf_2
xdrv_shs shs shs_d vdd vss sg13g2_buf_2
xdrv_az az az_d vdd vss sg13g2_buf_2
xdrv_xfer xfer xfer_d vdd vss sg13g2_buf_2
xdrv_cal cal cal_d vdd vss sg13g2_buf_1
xdrv_eq eq eq_d vdd vss sg13g2_buf_1
xdrv_p0 p0 p0_d vdd vss sg13g2_buf_1
xdrv_p1 p1 p1_d vdd vss sg13g2_buf_1
xdrv_p2 p2 p2_d vdd vss sg13g2_buf_1
xdrv_p3 p3 p3_d vdd vss sg13g2_buf_1
xdrv_p4 p4 p4_d vdd vss sg13g2_buf_1
xdrv_p5 p5 p5_d vdd vss sg13g2_buf_1
xdrv_p6 p6 p6_d vdd vss sg13g2_buf_1
xdrv_p7 p7 p7_d vdd vss sg13g2_buf_1
xdrv_cfu1 cfu1 cfu1_d vdd vss sg13g2_buf_1
xdrv_cfu2 cfu2 cfu2_d vdd vss sg13g2_buf_1
xdrv_cfu3 cfu3 cfu3_d vdd vss sg13g2_buf_1
xdrv_valid valid valid_d vdd vss sg13g2_buf_2
xdrv_ready ready ready_d vdd vss sg13g2_buf_2

* BIAS AND PIXEL
xbias nbias pbias vdd vss bias
xpix pd col rst_b sel vdd vss pixel
xsink col nbias vss col_sink

* SAMPLING AND SUBTRACTION
xsamp col shr shs hr br hs vref vdd vss sampler
* x and xa join here; a loop-gain bench opens the loop between them
xamp hr br hs x x out vref az xfer cal eq cfu1 cfu2 cfu3 nbias vdd vss cds_amp
xtrim x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss trim_array

* CALIBRATION READER
xread out az cal ready_d cmp vdd vss reader

* ESTIMATED WIRE LOADS
cw_col col vss 30f
* The cds_amp and the trim array are drawn and extracted; their join is 111 um of shielded
* route at 106 aF/um in the floorplan of sizing/summing_node_wire.py.
cw_x x vss 12f
cw_out out vss 20f
.ends column
