* =============================================================================
* dq_rx.spice : DQ receiver, comparator to demultiplexer
* =============================================================================

.subckt dq_rx pad vref vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ rtrim[4] rtrim[3] rtrim[2] rtrim[1] rtrim[0] ftrim[4] ftrim[3] ftrim[2] ftrim[1] ftrim[0]
+ clk clkb rst q[3] q[2] q[1] q[0] rclk vdd vss

* Each net between cells carries one more {cwire} for the route, beside the
* load that the driving cell puts on its own output.

* comparator against Vref
Xcomp pad vref vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] outp outn vdd vss rx_comp
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}

* samplers on both strobe edges, each with its own trim
Xrise outp outn clk rtrim[4] rtrim[3] rtrim[2] rtrim[1] rtrim[0] even even_b vdd vss sampler
Xfall outp outn clkb ftrim[4] ftrim[3] ftrim[2] ftrim[1] ftrim[0] odd odd_b vdd vss sampler
Cw_even even vss {cwire}
Cw_even_b even_b vss {cwire}
Cw_odd odd vss {cwire}
Cw_odd_b odd_b vss {cwire}

* divider on the even sampler's clock, then 1:2 demultiplexer
Xdiv clk rst clk2 vdd vss div2
Cw_clk2 clk2 vss {cwire}
Xdemux even odd clk2 q[3] q[2] q[1] q[0] rclk vdd vss demux2

.ends dq_rx
