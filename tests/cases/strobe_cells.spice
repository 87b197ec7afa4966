* strobe_cells.spice : small stand-ins for the delay stage and clock driver
.subckt dly_stage in code[4] code[3] code[2] code[1] code[0] out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20e-9 nfin=3
Nn1 mid in vss vss nmos_lvt l=20e-9 nfin=2
Nvm4 code[4] mid code[4] vss nmos_lvt l=20e-9 nfin=48
Cw_mid mid vss 0.15f
.ends
.subckt clk_buf in inb duty[6] duty[5] duty[4] duty[3] duty[2] duty[1] duty[0] clk clkb vdd vss
Npa1 clk in vdd vdd pmos_lvt l=20e-9 nfin=3
Nnb1 clkb inb vss vss nmos_lvt l=20e-9 nfin=2
Nvb1 duty[0] clkb duty[0] vss nmos_lvt l=20e-9 nfin=4
.ends
