# A copy of short_slots.toml with one change: w3_ns of [tt_125] is text.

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
w3_ns = "0.9 ns"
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
