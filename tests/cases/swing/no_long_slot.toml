# A copy of short_slots.toml with one change: w3_register_ns of [ss_m40] is 9.86, which leaves the shift chain a t4 of 40 ps at 50 MHz, shorter than a 50 ps phase edge.

[tt_m40]
w1_ns = 1.60
w3_ns = 4.20
w3_register_ns = 1.20
nand3_mhz = 80.0

[tt_25]
w1_ns = 1.50
w3_ns = 3.00
w3_register_ns = 1.10
nand3_mhz = 90.0

[tt_125]
w1_ns = 1.40
w3_ns = 2.40
w3_register_ns = 1.00
nand3_mhz = 100.0

[ss_m40]
w1_ns = 2.10
w3_ns = 11.50
w3_register_ns = 9.86
nand3_mhz = 28.0

[ss_25]
w1_ns = 1.90
w3_ns = 5.60
w3_register_ns = 1.10
nand3_mhz = 40.0

[ss_125]
w1_ns = 1.80
w3_ns = 3.00
w3_register_ns = 1.00
nand3_mhz = 50.0
