# A copy of block_clocks.toml with one change: mhz of [ss_125] is 0.

[tt_m40]
mhz = 35.0

[tt_25]
mhz = 45.0

[tt_125]
mhz = 50.0

[ss_m40]
mhz = 15.0

[ss_25]
mhz = 27.0

[ss_125]
mhz = 0.0
