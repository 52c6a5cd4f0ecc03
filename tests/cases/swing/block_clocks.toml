# Test case for the swing bench's reader, in the format that the phases bench writes.
# The clocks are made up for development and are not results of the phases bench.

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
mhz = 40.0
