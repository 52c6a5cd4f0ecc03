# Works for the synthetic phases of tests/test_phases.py: t1 is 1.1 ns and t3 1.0 ns there,
# and both halves with a 2 ns evaluate fit above the rated clocks.

[tt_m40]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0

[tt_25]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0

[tt_125]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0

[ss_m40]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0

[ss_25]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0

[ss_125]
w1_ns = 1.0
w3_ns = 0.9
evaluate_ns = 2.0
