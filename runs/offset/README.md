# Offset bench records

`make offset` runs bench/offset.py at each corner on 30 named seeds (4101 to 4130)
and writes CORNER.txt here. The bench is not in the CI configuration, because it
costs about an hour of CPU a corner against its 4-minute share.

tt.txt was made by `signoff sim signoff/argent_dq.toml offset --corner tt` while the
bench was still listed there, with the bench and the leaf cells that it uses as they
stand in the commit that added this file. Its figures: worst_mv 10.96 (limit 10), seeds 30, raw_sigma_mv
4.24, strobe_worst_mv 6.62 (limit 3), zq_error_pct 14.85 (limit 10), with 3506 s of
ngspice CPU. The other corners have not been run.
