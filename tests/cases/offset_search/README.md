# Search cases

Each case holds the decisions that a sampler gives at every code of one trim
or ZQ search, and the code that argent_dq_search settles on. The first line
gives the width, whether the code is signed (two's complement), whether the
search inverts the decision, the code and the end flag. Every further line is
one decision, 1 for a high read, indexed by the code's bit pattern.

The codes were found by the Python search in argent_dq/offset.py, and
tests/test_offset.py holds them equal to argent_dq_search in Icarus, through
search_tb.sv at every width and through logic/tb/argent_dq_trim_tb.sv at six
signed bits. The nonmonotonic cases read high again above their first low
code, so a search that stops at the first change lands elsewhere.
