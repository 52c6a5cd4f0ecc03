# A copy of block_clocks.toml with one change: [tt_125] gives its clock as megahertz instead of mhz.

[tt_m40]
mhz = 35.0

[tt_25]
mhz = 45.0

[tt_125]
megahertz = 50.0

[ss_m40]
mhz = 15.0

[ss_25]
mhz = 27.0

[ss_125]
mhz = 40.0
