* =============================================================================
* comparator.sp : rx_comp rise, hysteresis and eye closure
* =============================================================================

.param vtrained = 0.17
.param vbottom  = 0.13
.param vtop     = 0.22

* -----------------------------------------------------------------------------
* Supply, calibration level and input pattern
* -----------------------------------------------------------------------------
* Three comparators run side by side, each with its own reference, input and
* samplers: at the trained Vref and at the bottom and top of the training
* window. The trained comparator is swept once more with its reference and
* input at vcal. The pattern source carries the 40 mVpp data, and in the DC
* sweeps Bsweep adds the input offset. Each input sits on its own level
* through 100 ohm.

Vdd      vdd      0        {vdd}
Vcal_src vcal_src 0        {vdd/4}
Rcal_lvl vcal_src vcal     750
Ccal_lvl vcal     0        {250f*cscale}
Vcal_ctl cal_src  0        0
Rcal_ctl cal_src  cal      100
Rtrim    trim_lo  0        100

* Nodes between two off transistors leak too little at -40 C for the
* operating point, so every node gets 1 Gohm to ground (0.2 nA at 0.17 V).
.option rshunt=1e9

* Eight zeros, eight ones and eight zeros give the settled step for the rise,
* then 40 bits of isolated ones and zeros after long runs give the worst
* crossing spread. Edges are 30 ps at 8 Gb/s, and there are 20 transitions.
* The pattern's DC value is 0 for the sweeps, and the transient starts from
* its first level.
Vpattern wave     0        DC 0 PWL(
+ 0p -20m 1000p -20m 1030p 20m 2000p 20m 2030p -20m 3000p -20m
+ 3030p 20m 3125p 20m 3155p -20m 3250p -20m 3280p 20m 3500p 20m
+ 3530p -20m 3750p -20m 3780p 20m 4125p 20m 4155p -20m 4750p -20m
+ 4780p 20m 4875p 20m 4905p -20m 5500p -20m 5530p 20m 6125p 20m
+ 6155p -20m 6250p -20m 6280p 20m 6875p 20m 6905p -20m 7000p -20m
+ 7030p 20m 7125p 20m 7155p -20m 7250p -20m 7280p 20m 7375p 20m
+ 7405p -20m 7625p -20m 7655p 20m 7875p 20m 7905p -20m 8500p -20m )

* Sweep offset, 20 uV a step within 2 mV of the centre and 100 uV beyond.
* A switching point inside 2 mV keeps the resolution of a uniform sweep.
Vsweep   sweep    0        0
Bsweep   pattern  wave     V = pwl(v(sweep), -180, -10e-3, -100, -2e-3, 100, 2e-3, 180, 10e-3)

* 4 GHz strobe for the samplers, as in a read
Vclk     clk_src  0        PULSE(0 {vdd} 100p 30p 30p 95p 250p)
Vclkb    clkb_src 0        PULSE({vdd} 0 100p 30p 30p 95p 250p)

* -----------------------------------------------------------------------------
* Comparator at the trained Vref
* -----------------------------------------------------------------------------
* Vref comes through the source resistance and decoupling of a vref_dac tap.

Vref_a  vref_a_src 0             {vtrained}
Rref_a  vref_a_src vref_a        8k
Cref_a  vref_a     0             {250f*cscale}
Vlvl_a  in_a       pattern       {vtrained}
Rin_a   in_a       inp_a         100

Xcomp_a inp_a vref_a vcal cal trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ outp_a outn_a vdd 0 rx_comp
Cw_outp_a outp_a 0 {cwire}
Cw_outn_a outn_a 0 {cwire}

Rclk_a  clk_src  clk_a  100
Rclkb_a clkb_src clkb_a 100
Xrise_a outp_a outn_a clk_a  0 0 0 0 0 even_a even_b_a vdd 0 sampler
Xfall_a outp_a outn_a clkb_a 0 0 0 0 0 odd_a  odd_b_a  vdd 0 sampler
Cq_even_a   even_a   0 1f
Cq_even_b_a even_b_a 0 1f
Cq_odd_a    odd_a    0 1f
Cq_odd_b_a  odd_b_a  0 1f

* -----------------------------------------------------------------------------
* Comparator at the bottom of the window
* -----------------------------------------------------------------------------
* Vref comes through the source resistance and decoupling of a vref_dac tap.

Vref_b  vref_b_src 0             {vbottom}
Rref_b  vref_b_src vref_b        8k
Cref_b  vref_b     0             {250f*cscale}
Vlvl_b  in_b       pattern       {vbottom}
Rin_b   in_b       inp_b         100

Xcomp_b inp_b vref_b vcal cal trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ outp_b outn_b vdd 0 rx_comp
Cw_outp_b outp_b 0 {cwire}
Cw_outn_b outn_b 0 {cwire}

Rclk_b  clk_src  clk_b  100
Rclkb_b clkb_src clkb_b 100
Xrise_b outp_b outn_b clk_b  0 0 0 0 0 even_b even_b_b vdd 0 sampler
Xfall_b outp_b outn_b clkb_b 0 0 0 0 0 odd_b  odd_b_b  vdd 0 sampler
Cq_even_b   even_b   0 1f
Cq_even_b_b even_b_b 0 1f
Cq_odd_b    odd_b    0 1f
Cq_odd_b_b  odd_b_b  0 1f

* -----------------------------------------------------------------------------
* Comparator at the top of the window
* -----------------------------------------------------------------------------
* Vref comes through the source resistance and decoupling of a vref_dac tap.

Vref_d  vref_d_src 0             {vtop}
Rref_d  vref_d_src vref_d        8k
Cref_d  vref_d     0             {250f*cscale}
Vlvl_d  in_d       pattern       {vtop}
Rin_d   in_d       inp_d         100

Xcomp_d inp_d vref_d vcal cal trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ outp_d outn_d vdd 0 rx_comp
Cw_outp_d outp_d 0 {cwire}
Cw_outn_d outn_d 0 {cwire}

Rclk_d  clk_src  clk_d  100
Rclkb_d clkb_src clkb_d 100
Xrise_d outp_d outn_d clk_d  0 0 0 0 0 even_d even_b_d vdd 0 sampler
Xfall_d outp_d outn_d clkb_d 0 0 0 0 0 odd_d  odd_b_d  vdd 0 sampler
Cq_even_d   even_d   0 1f
Cq_even_b_d even_b_d 0 1f
Cq_odd_d    odd_d    0 1f
Cq_odd_b_d  odd_b_d  0 1f

.control
set num_threads=1
option klu

* -----------------------------------------------------------------------------
* Hysteresis, DC sweeps up and down
* -----------------------------------------------------------------------------
* Each sweep starts from its own operating point and follows its branch, so a
* loop gain above one would show as two switching points.

dc vsweep -180 180 1
let dv_a = v(inp_a) - v(vref_a)
meas dc up_a find dv_a when v(outp_a)=v(outn_a) cross=1
let dv_b = v(inp_b) - v(vref_b)
meas dc up_b find dv_b when v(outp_b)=v(outn_b) cross=1
let dv_d = v(inp_d) - v(vref_d)
meas dc up_d find dv_d when v(outp_d)=v(outn_d) cross=1
dc vsweep 180 -180 -1
let dv_a = v(inp_a) - v(vref_a)
meas dc down_a find dv_a when v(outp_a)=v(outn_a) cross=1
let dv_b = v(inp_b) - v(vref_b)
meas dc down_b find dv_b when v(outp_b)=v(outn_b) cross=1
let dv_d = v(inp_d) - v(vref_d)
meas dc down_d find dv_d when v(outp_d)=v(outn_d) cross=1

* vcal on the trained comparator, then back to the trained Vref. Vectors
* belong to one plot, so the levels travel in variables. Each level is read
* back from its source node, because a failed alter only warns.
let trained = v(vref_a_src)[0]
let vcal_level = v(vcal_src)[0]
set trained = "$&trained"
set vcal_level = "$&vcal_level"
alter vref_a dc = $vcal_level
alter vlvl_a dc = $vcal_level
dc vsweep -180 180 1
let at_vcal = abs(v(vref_a_src)[0] - $vcal_level) lt 1e-6
let dv_c = v(inp_a) - v(vref_a)
meas dc up_c find dv_c when v(outp_a)=v(outn_a) cross=1
dc vsweep 180 -180 -1
let dv_c = v(inp_a) - v(vref_a)
meas dc down_c find dv_c when v(outp_a)=v(outn_a) cross=1
alter vref_a dc = $trained
alter vlvl_a dc = $trained

* ngspice goes on after a let that names a missing measure and keeps the
* entry it had, so every entry starts at 1000 mV and a sweep without its
* crossing fails the row.
let hysteresis = vector(4) * 0 + 1000
let hysteresis[0] = abs(dc1.up_a - dc2.down_a) * 1000
let hysteresis[1] = abs(dc1.up_b - dc2.down_b) * 1000
let hysteresis[2] = abs(dc3.up_c - dc4.down_c) * 1000
let hysteresis[3] = abs(dc1.up_d - dc2.down_d) * 1000
echo hysteresis at 0.17 V, 0.13 V, vcal and 0.22 V: $&hysteresis mV

* -----------------------------------------------------------------------------
* Rise and crossing spread
* -----------------------------------------------------------------------------

tran 1p 8.2n 0 2p
let at_trained = abs(v(vref_a_src)[0] - $trained) lt 1e-6
* A step without its 20 or 80 % crossing keeps 1000 ps, as above.
let rise = vector(3) * 0 + 1000
let fall = vector(3) * 0 + 1000
let spread = vector(3)
let paired = 1

* 0.17 V: settled levels, then 20 and 80 % of the step
let d_a = v(outp_a) - v(outn_a)
let di_a = v(inp_a) - v(vref_a)
meas tran low_a  avg d_a from=0.5n to=1.0n
meas tran high_a avg d_a from=1.5n to=2.0n
let th20_a = low_a + 0.2 * (high_a - low_a)
let th80_a = low_a + 0.8 * (high_a - low_a)
meas tran r20_a when d_a=$&th20_a rise=1 td=0.9n
meas tran r80_a when d_a=$&th80_a rise=1 td=0.9n
meas tran f80_a when d_a=$&th80_a fall=1 td=1.9n
meas tran f20_a when d_a=$&th20_a fall=1 td=1.9n
let rise[0] = (r80_a - r20_a) * 1e12
let fall[0] = (f20_a - f80_a) * 1e12

* output crossing less input crossing, every transition
let delays_a = vector(20)
let n = 0
while n lt 20
  let count = n + 1
  meas tran t_in  when di_a=0 cross=$&count td=0.5n
  meas tran t_out when d_a=0  cross=$&count td=0.5n
  let delays_a[n] = t_out - t_in
  unlet t_in
  unlet t_out
  let n = n + 1
end
let dmin_a = vecmin(delays_a)
let dmax_a = vecmax(delays_a)
echo 0.17 V: swing $&low_a to $&high_a V, delays $&dmin_a to $&dmax_a s
let spread[0] = (dmax_a - dmin_a) * 1e12

* A kickback glitch would add output crossings and shift the pairing, which
* puts a delay outside 0 to half a UI, so the spread is withdrawn.
if dmin_a lt 0
  let paired = 0
end
if dmax_a gt 62.5e-12
  let paired = 0
end

* 0.13 V: settled levels, then 20 and 80 % of the step
let d_b = v(outp_b) - v(outn_b)
let di_b = v(inp_b) - v(vref_b)
meas tran low_b  avg d_b from=0.5n to=1.0n
meas tran high_b avg d_b from=1.5n to=2.0n
let th20_b = low_b + 0.2 * (high_b - low_b)
let th80_b = low_b + 0.8 * (high_b - low_b)
meas tran r20_b when d_b=$&th20_b rise=1 td=0.9n
meas tran r80_b when d_b=$&th80_b rise=1 td=0.9n
meas tran f80_b when d_b=$&th80_b fall=1 td=1.9n
meas tran f20_b when d_b=$&th20_b fall=1 td=1.9n
let rise[1] = (r80_b - r20_b) * 1e12
let fall[1] = (f20_b - f80_b) * 1e12

* output crossing less input crossing, every transition
let delays_b = vector(20)
let n = 0
while n lt 20
  let count = n + 1
  meas tran t_in  when di_b=0 cross=$&count td=0.5n
  meas tran t_out when d_b=0  cross=$&count td=0.5n
  let delays_b[n] = t_out - t_in
  unlet t_in
  unlet t_out
  let n = n + 1
end
let dmin_b = vecmin(delays_b)
let dmax_b = vecmax(delays_b)
echo 0.13 V: swing $&low_b to $&high_b V, delays $&dmin_b to $&dmax_b s
let spread[1] = (dmax_b - dmin_b) * 1e12

* A kickback glitch would add output crossings and shift the pairing, which
* puts a delay outside 0 to half a UI, so the spread is withdrawn.
if dmin_b lt 0
  let paired = 0
end
if dmax_b gt 62.5e-12
  let paired = 0
end

* 0.22 V: settled levels, then 20 and 80 % of the step
let d_d = v(outp_d) - v(outn_d)
let di_d = v(inp_d) - v(vref_d)
meas tran low_d  avg d_d from=0.5n to=1.0n
meas tran high_d avg d_d from=1.5n to=2.0n
let th20_d = low_d + 0.2 * (high_d - low_d)
let th80_d = low_d + 0.8 * (high_d - low_d)
meas tran r20_d when d_d=$&th20_d rise=1 td=0.9n
meas tran r80_d when d_d=$&th80_d rise=1 td=0.9n
meas tran f80_d when d_d=$&th80_d fall=1 td=1.9n
meas tran f20_d when d_d=$&th20_d fall=1 td=1.9n
let rise[2] = (r80_d - r20_d) * 1e12
let fall[2] = (f20_d - f80_d) * 1e12

* output crossing less input crossing, every transition
let delays_d = vector(20)
let n = 0
while n lt 20
  let count = n + 1
  meas tran t_in  when di_d=0 cross=$&count td=0.5n
  meas tran t_out when d_d=0  cross=$&count td=0.5n
  let delays_d[n] = t_out - t_in
  unlet t_in
  unlet t_out
  let n = n + 1
end
let dmin_d = vecmin(delays_d)
let dmax_d = vecmax(delays_d)
echo 0.22 V: swing $&low_d to $&high_d V, delays $&dmin_d to $&dmax_d s
let spread[2] = (dmax_d - dmin_d) * 1e12

* A kickback glitch would add output crossings and shift the pairing, which
* puts a delay outside 0 to half a UI, so the spread is withdrawn.
if dmin_d lt 0
  let paired = 0
end
if dmax_d gt 62.5e-12
  let paired = 0
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Each figure is the worse of the levels.

echo rise at 0.17 V, 0.13 V and 0.22 V: $&rise ps, fall $&fall ps
let rise_ps          = vecmax(rise)
let hysteresis_mv    = vecmax(dc4.hysteresis)

* Both figures are withdrawn when the trained comparator missed vcal or its
* way back, so a failed move can never pass.
if dc3.at_vcal and at_trained
  print rise_ps hysteresis_mv
else
  echo figures withdrawn: the trained comparator missed vcal or the way back
  let paired = 0
end

* The spread is printed only when every crossing paired, so that a slow or
* glitching comparator still prints the rows that it misses.
if paired
  echo crossing spread at 0.17 V, 0.13 V and 0.22 V: $&spread ps
  let added_closure_ps = vecmax(spread)
  print added_closure_ps
else
  echo crossing spread withdrawn: a delay lies outside 0 to half a UI
end
.endc

.end
