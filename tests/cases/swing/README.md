# Short-slot files for the swing bench

`short_slots.toml` is written for the tests in the format of the sizing sweep's short-slot file. Its numbers are made up, near the NAND3 evaluate times of the present cells, and are not results of the sweep. Each other file is a copy of it with one change.

| file | what is wrong |
|---|---|
| short_slots.toml | nothing; tt_125 has its nand3_mhz at the rated 100 MHz exactly |
| missing_point.toml | the table [ss_125] is left out |
| missing_key.toml | [tt_25] has no w3_register_ns |
| zero_width.toml | w1_ns of [ss_m40] is 0 |
| negative_clock.toml | nand3_mhz of [ss_25] is -40 |
| text_width.toml | w3_ns of [tt_m40] is the string "4.20" |
| nan_width.toml | w3_register_ns of [ss_m40] is nan |
| above_rated.toml | nand3_mhz of [tt_125] is 100.5, above the rated 100 MHz |
| garbled.toml | the header of [tt_25] is not closed |
| no_long_slot.toml | the file reads, but w3_register_ns of [ss_m40] is 9.86, which leaves the shift chain a t4 of 40 ps at 50 MHz, shorter than a 50 ps phase edge, so the shift chain is not run there |

## Block clocks

`block_clocks.toml` is written for the tests in the format of the block clock file that the phases bench writes, with one table per point and its clock in `mhz`. Its clocks of 35, 45 and 50 MHz at tt and 15, 27 and 40 MHz at ss (-40, 25 and 125 C) are made up for development and are not results of the phases bench. Each other file is a copy of it with one change.

| file | what is wrong |
|---|---|
| block_clocks.toml | nothing |
| clocks_missing_point.toml | the table [ss_25] is left out |
| clocks_missing_key.toml | [tt_125] gives its clock as megahertz instead of mhz |
| clocks_text.toml | mhz of [ss_m40] is the string "15.0" |
| clocks_nan.toml | mhz of [tt_25] is nan |
| clocks_zero.toml | mhz of [ss_125] is 0 |
| clocks_garbled.toml | the header of [tt_25] is not closed |
