# Synthetic model tables for the logic tests

These tables stand in for the model's tables in the pytest tests of the
logic only. The logic bench never reads them, because it makes its own
tables from the block simulations of its run. `generate.py` in this folder
writes every .mem file from closed-form curves, and rerunning it gives the
same files.

| File | How it is made |
|---|---|
| meta.mem | 0.7 V, 125 ps UI, vcal and the ZQ reference at 175 mV |
| vref_uv.mem | 119 mV plus 2.111 mV a code |
| zq_pu_node_uv.mem | half the divider of RZQ 240 ohm and a pull-up segment falling from 400 to 120 ohm in conductance steps, then RZQ open (350 mV) and shorted (0 V) |
| zq_pd_node_uv.mem | half the divider of the pull-up at each code and a pull-down segment falling from 360 to 120 ohm |
| trim_shift_uv.mem | 1.5 mV a signed step less 4 uV times the step squared, so the ends are -43.9 and +42.7 mV |
| sampler_shift_uv.mem | 320 uV plus 600 uV a signed step for the rising sampler (patterns 0 to 31), then the falling one 20 uV lower, so the rising ends are -9.28 and +9.32 mV; slope and offset follow the sampler trim table that the model bench measured at tt |
| sample_time_fs.mem | 400 ps plus 1.2 ps a code, 3 ps later on the falling sampler, 2 ps earlier when inverted |
| duty_shift_fs.mem | the falling sampler earlier by 30 ps × tanh(code × 1.2 ps / 30 ps) for codes -64 to 63, so 1.2 ps a code about code 0 and 29.6 ps at the ends, and the rising sampler moved 4 % as far, both 0 at code 0 |
| eye_window_fs.mem | an 80 ps window at 170 mV closing as a parabola over 60 mV either side, centred at 240 ps plus the bit skew |
| bit_skew_fs.mem | -14 ps to +14 ps in 4 ps steps |
