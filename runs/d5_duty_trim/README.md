# Duty trim in clk_buf, a trial not yet in the product

duty_trim.patch applies to commit b247b00 with `git apply`. It adds a signed duty
trim duty[6:0] (two's complement) to clk_buf and carries the port through
dqs_clock and dqs_rx after gate. A positive code switches pull-up units onto the
second node of the clkb chain, so clkb rises earlier against clk. Code 0 leaves
both chains with the same idle load. The strobe bench in the patch measures each
seed's duty table on transistors and judges the whole path at the code that
cancels the clock half's own distortion at duty 0, which stands in for the loop
that the logic does not have yet.

The figures below come from `signoff sim signoff/argent_dq.toml strobe --corner C`
on the patched tree.

| Corner | dcd_ps at the bench's code | dcd_ps at duty 0 | Largest duty step (ps) | Bench CPU (s) |
|---|---|---|---|---|
| ss_hot | 2.32 | 16.17 | 1.30 | 670 to 720 |
| tt | 0.88 | 6.45 | 1.03 | 732 |

The duty codes picked for the seeds mm_alder, mm_birch, mm_cedar and mm_larch
were -5, +15, +3, +2 at ss_hot and -5, +7, +2, -1 at tt. At ss_hot, mm_birch
moves by -32.5 ps at +63 and +29.8 ps at -64. The trim added 12 ps to the path
at tt (510 to 522 ps at code 64) and moved the supply sensitivity from -0.74 to
-0.757 ps/mV at tt and from -1.03 to -1.08 ps/mV at ss_hot.

It was not taken into the product, because three parts are missing: the logic's
loop that finds the code in read training by equalising the even and odd sampler
window centres, the model's table of the falling sampler's shift against duty
code, and a strobe bench within its CPU budget (about 12 CPU minutes a corner
here, against 3). ss_cold, ff_hot and ff_cold were not run.

A trim of this kind landed later, on the clkb chain alone and with a loop that needs less reach (design failures, section 6.5).
