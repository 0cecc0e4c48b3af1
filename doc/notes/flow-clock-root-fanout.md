# Clock root over its fanout limit

The first routed controller met every timing row, but the flow's final report listed one max fanout violation: the root buffer of the clock tree (`clkbuf_0_clk`, sg13g2_buf_4) drove 16 leaf buffers against the Liberty limit of 8.

## Cause

With clusters of at most 8 sinks (CTS_CLUSTER_SIZE) and 50 um across, the clock's sinks form 16 leaf clusters. At a CTS_BUF_DISTANCE of 100 um the whole 151 um block lies within one buffer distance of the root, so the tree builder made only two levels and hung every leaf on the root.

## Fix

CTS_BUF_DISTANCE is 50 um. The tree now has three levels and 21 buffers, and the final report has no slew, capacitance or fanout violation. The slacks moved by less than 10 ps (setup 39.003 to 39.009 ns, hold 0.123 to 0.122 ns).
