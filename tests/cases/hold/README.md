# Hold bench inputs

These files are written for the tests of the hold bench. The netlists follow the cell netlists' format, and the short-slot tables follow the format that the sizing sweep writes to `benches/short_slots.toml`, with round placeholder widths rather than measured ones.

| file | what it holds |
|---|---|
| fq_aoi22_t3.spice | nothing is wrong; a type 3 AND-OR-invert with two strips of two devices, before the cell is drawn |
| gate_on_vdd.spice | fq_inv_t1 with a second logic device whose gate is on VDD |
| short_slots.toml | nothing is wrong; placeholder widths, the longest w3 being 3 ns |
| garbled_short_slots.toml | the ss_125 table's header is not closed |
| no_ss_125.toml | the ss_125 table is left out |
| text_width.toml | w3_ns of tt_25 is text, not a number |
