# a block clock of 100 MHz at every point, the period that the summaries of these tests print
[tt_m40]
mhz = 100.0

[tt_25]
mhz = 100.0

[tt_125]
mhz = 100.0

[ss_m40]
mhz = 100.0

[ss_25]
mhz = 100.0

[ss_125]
mhz = 100.0
