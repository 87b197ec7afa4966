# Sign-off figures for the wire-load study tests

values_1x.csv and values_2x.csv are written in the format of signoff's
values.csv and stand in for a 1x and a 2x run in tests/test_wire2x.py. The 1x
comparator and channel figures are those of runs/ci. The 2x file is made up so
that comparator_rise at tt, model_read_eye_width at tt and
strobe_gate_spurious at ss_cold meet their limits at 1x and miss them at 2x,
and model_read_eye_height at tt does the reverse.
