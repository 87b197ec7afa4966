# Duty loop cases

Each case holds the decisions of one duty loop of read training and the codes
that the loop settles on. The first line gives the delay code that the eye
search chose (centre), the delay code D that the loop sets from the rising
samplers, the duty code and the duty edge flag. D is -1 when the rising
samplers fail at the eye's centre. The next 128 lines are the rising
samplers' decisions by delay code at duty code 0, 1 for a pass, and the last
128 lines are the falling samplers' decisions at delay D by duty code, from
-64 to 63.

`generate.py` in this folder writes every case from passing spans, and the
codes in each header follow from its spans by the loop's rules, worked by
hand. tests/test_duty.py holds argent_dq/duty.py and the logic's
argent_dq_window and argent_dq_duty, run through duty_tb.sv in Icarus, equal
to the headers. The falling_stops_at_first_fail case passes again beyond its
first failing code on both sides, so a loop that does not stop there lands
elsewhere.
