* =============================================================================
* dqs_rx.spice : strobe receiver, pads to sampler clocks
* =============================================================================

.subckt dqs_rx dqs_t dqs_c vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ck_cal inv gate
+ duty[6] duty[5] duty[4] duty[3] duty[2] duty[1] duty[0]
+ code[10] code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ clk clkb stat vdd vss

* Each net between cells carries one more {cwire} for the route, beside the
* load that the driving cell puts on its own output.

* -----------------------------------------------------------------------------
* Comparator and CMOS buffer
* -----------------------------------------------------------------------------
* stat is the buffer's true output; the logic reads it while cal is high to trim
* the comparator.

Xcomp  dqs_t dqs_c vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] cmp_p cmp_n vdd vss rx_comp
Cw_cmp_p  cmp_p  vss {cwire}
Cw_cmp_n  cmp_n  vss {cwire}

Xbuf   cmp_p cmp_n stat stat_b vdd vss dqs_buf
Cw_stat   stat   vss {cwire}
Cw_stat_b stat_b vss {cwire}

* -----------------------------------------------------------------------------
* Clock half
* -----------------------------------------------------------------------------
* gate low holds clk low and clkb high (inv low), or the reverse (inv high),
* the levels of a strobe resting in its preamble. cal overrides it.

Xclock stat stat_b ck_cal cal inv gate
+ duty[6] duty[5] duty[4] duty[3] duty[2] duty[1] duty[0]
+ code[10] code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ clk clkb vdd vss dqs_clock

.ends dqs_rx

* =============================================================================
* Clock half: select, delay lines and driver
* =============================================================================

.subckt dqs_clock in inb ck_cal cal inv gate
+ duty[6] duty[5] duty[4] duty[3] duty[2] duty[1] duty[0]
+ code[10] code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ clk clkb vdd vss

* -----------------------------------------------------------------------------
* Clock select
* -----------------------------------------------------------------------------

Xsel   in inb ck_cal cal inv gate sel_t sel_c vdd vss clk_sel
Cw_sel_t  sel_t  vss {cwire}
Cw_sel_c  sel_c  vss {cwire}

* -----------------------------------------------------------------------------
* Delay lines
* -----------------------------------------------------------------------------
* One line per phase, both on the same code. The code bus is active low: a bit
* at 0 switches its loads in. code[3:0] are the binary bits of the first stage
* (weights 8 4 2 1) and code[10:4] the thermometer of the upper three bits,
* one 16-step stage each. The spare unit of the first stage stays off.

Xlt0   sel_t code[3]  code[2]  code[1]  code[0]  vdd      lt1   vdd vss dly_stage
Xlt1   lt1   code[4]  code[4]  code[4]  code[4]  code[4]  lt2   vdd vss dly_stage
Xlt2   lt2   code[5]  code[5]  code[5]  code[5]  code[5]  lt3   vdd vss dly_stage
Xlt3   lt3   code[6]  code[6]  code[6]  code[6]  code[6]  lt4   vdd vss dly_stage
Xlt4   lt4   code[7]  code[7]  code[7]  code[7]  code[7]  lt5   vdd vss dly_stage
Xlt5   lt5   code[8]  code[8]  code[8]  code[8]  code[8]  lt6   vdd vss dly_stage
Xlt6   lt6   code[9]  code[9]  code[9]  code[9]  code[9]  lt7   vdd vss dly_stage
Xlt7   lt7   code[10] code[10] code[10] code[10] code[10] dly_t vdd vss dly_stage

Xlc0   sel_c code[3]  code[2]  code[1]  code[0]  vdd      lc1   vdd vss dly_stage
Xlc1   lc1   code[4]  code[4]  code[4]  code[4]  code[4]  lc2   vdd vss dly_stage
Xlc2   lc2   code[5]  code[5]  code[5]  code[5]  code[5]  lc3   vdd vss dly_stage
Xlc3   lc3   code[6]  code[6]  code[6]  code[6]  code[6]  lc4   vdd vss dly_stage
Xlc4   lc4   code[7]  code[7]  code[7]  code[7]  code[7]  lc5   vdd vss dly_stage
Xlc5   lc5   code[8]  code[8]  code[8]  code[8]  code[8]  lc6   vdd vss dly_stage
Xlc6   lc6   code[9]  code[9]  code[9]  code[9]  code[9]  lc7   vdd vss dly_stage
Xlc7   lc7   code[10] code[10] code[10] code[10] code[10] dly_c vdd vss dly_stage

Cw_lt1    lt1    vss {cwire}
Cw_lt2    lt2    vss {cwire}
Cw_lt3    lt3    vss {cwire}
Cw_lt4    lt4    vss {cwire}
Cw_lt5    lt5    vss {cwire}
Cw_lt6    lt6    vss {cwire}
Cw_lt7    lt7    vss {cwire}
Cw_dly_t  dly_t  vss {cwire}
Cw_lc1    lc1    vss {cwire}
Cw_lc2    lc2    vss {cwire}
Cw_lc3    lc3    vss {cwire}
Cw_lc4    lc4    vss {cwire}
Cw_lc5    lc5    vss {cwire}
Cw_lc6    lc6    vss {cwire}
Cw_lc7    lc7    vss {cwire}
Cw_dly_c  dly_c  vss {cwire}

* -----------------------------------------------------------------------------
* Clock driver
* -----------------------------------------------------------------------------

* duty[6:0] is the signed duty trim of clk_buf, two's complement and 0 before
* read training. A positive code brings clkb forward against clk.

Xdrv   dly_t dly_c duty[6] duty[5] duty[4] duty[3] duty[2] duty[1] duty[0] clk clkb vdd vss clk_buf
Cw_clk    clk    vss {cwire}
Cw_clkb   clkb   vss {cwire}

.ends dqs_clock

