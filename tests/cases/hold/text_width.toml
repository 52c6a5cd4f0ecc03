# w3_ns of tt_25 is text
[tt_m40]
w1_ns = 1.5
w3_ns = 2.0

[tt_25]
w1_ns = 1.5
w3_ns = "2.0"

[tt_125]
w1_ns = 1.5
w3_ns = 2.0

[ss_m40]
w1_ns = 2.0
w3_ns = 3.0

[ss_25]
w1_ns = 2.0
w3_ns = 2.5

[ss_125]
w1_ns = 2.0
w3_ns = 2.5
