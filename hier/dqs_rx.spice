* =============================================================================
* dqs_rx.spice : strobe receiver, comparator to sampler clocks
* =============================================================================

.subckt dqs_rx dqs_t dqs_c vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ck_cal inv
+ code[10] code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0] clk clkb stat vdd vss

* comparator and CMOS buffer; stat is the buffer's static output for trim
Xcomp dqs_t dqs_c vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] cmp_p cmp_n vdd vss rx_comp
Xbuf cmp_p cmp_n stat stat_b vdd vss dqs_buf
Cw_stat stat vss {cwire}
Cw_stat_b stat_b vss {cwire}

* strobe, its inverse, or ck_cal
Xsel stat stat_b ck_cal cal inv sel_t sel_c vdd vss clk_sel
Cw_sel_t sel_t vss {cwire}
Cw_sel_c sel_c vss {cwire}

* two matched lines, one for each phase
* code[3:0] switch the binary loads of the first stage and code[10:4] are the
* thermometer of the upper three bits; a load is in while its line is low.
Xlt0 sel_t code[3] code[2] code[1] code[0] vdd lt1 vdd vss dly_stage
Xlt1 lt1 code[4] code[4] code[4] code[4] code[4] lt2 vdd vss dly_stage
Xlt2 lt2 code[5] code[5] code[5] code[5] code[5] lt3 vdd vss dly_stage
Xlt3 lt3 code[6] code[6] code[6] code[6] code[6] lt4 vdd vss dly_stage
Xlt4 lt4 code[7] code[7] code[7] code[7] code[7] lt5 vdd vss dly_stage
Xlt5 lt5 code[8] code[8] code[8] code[8] code[8] lt6 vdd vss dly_stage
Xlt6 lt6 code[9] code[9] code[9] code[9] code[9] lt7 vdd vss dly_stage
Xlt7 lt7 code[10] code[10] code[10] code[10] code[10] dly_t vdd vss dly_stage
Cw_lt1 lt1 vss {cwire}
Cw_lt2 lt2 vss {cwire}
Cw_lt3 lt3 vss {cwire}
Cw_lt4 lt4 vss {cwire}
Cw_lt5 lt5 vss {cwire}
Cw_lt6 lt6 vss {cwire}
Cw_lt7 lt7 vss {cwire}
Cw_dly_t dly_t vss {cwire}
Xlc0 sel_c code[3] code[2] code[1] code[0] vdd lc1 vdd vss dly_stage
Xlc1 lc1 code[4] code[4] code[4] code[4] code[4] lc2 vdd vss dly_stage
Xlc2 lc2 code[5] code[5] code[5] code[5] code[5] lc3 vdd vss dly_stage
Xlc3 lc3 code[6] code[6] code[6] code[6] code[6] lc4 vdd vss dly_stage
Xlc4 lc4 code[7] code[7] code[7] code[7] code[7] lc5 vdd vss dly_stage
Xlc5 lc5 code[8] code[8] code[8] code[8] code[8] lc6 vdd vss dly_stage
Xlc6 lc6 code[9] code[9] code[9] code[9] code[9] lc7 vdd vss dly_stage
Xlc7 lc7 code[10] code[10] code[10] code[10] code[10] dly_c vdd vss dly_stage
Cw_lc1 lc1 vss {cwire}
Cw_lc2 lc2 vss {cwire}
Cw_lc3 lc3 vss {cwire}
Cw_lc4 lc4 vss {cwire}
Cw_lc5 lc5 vss {cwire}
Cw_lc6 lc6 vss {cwire}
Cw_lc7 lc7 vss {cwire}
Cw_dly_c dly_c vss {cwire}

* clock driver for the samplers and dividers of eight slices
Xdrv dly_t dly_c clk clkb vdd vss clk_buf

.ends dqs_rx
