# a block clock of 100 MHz at tt 25 C, the period that the summaries of these tests print
[tt_25]
mhz = 100.0
