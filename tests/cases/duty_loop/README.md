# Duty loop cases

Each case holds the decisions of one duty loop of read training and the codes
that the loop settles on. The first line gives the delay code that the eye
search chose (centre), the delay code that the loop leaves, the duty code and
the duty edge flag. The delay is -1 when the rising samplers fail at the eye's
centre. The next 128 lines are the rising samplers' decisions by delay code at
duty code 0, 1 for a pass. Then come the falling samplers' decisions by duty
code, from -64 to 63, at the first code of the rising run that holds the
centre, and the same at its last code, 128 lines each.

`generate.py` in this folder writes every case from passing spans, and the
codes in each header follow from its spans by the loop's rules, worked by
hand. tests/test_duty.py holds argent_dq/duty.py and the logic's
argent_dq_window and argent_dq_duty, run through duty_tb.sv in Icarus, equal
to the headers. The falling_stops_at_first_fail case passes again beyond its
first failing code at both delays, so a loop that does not stop there lands
elsewhere.
