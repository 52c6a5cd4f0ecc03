# Test inputs

Inputs written for the tests. Each netlist is a broken copy of a cell netlist, and the JSON file is a truncated rule table.

| file | what is wrong |
|---|---|
| garbled_device.spice | a device with three nodes |
| unterminated.spice | a .subckt without .ends |
| bad_width.spice | a width that is not a number |
| no_precharge.spice | the precharge device's gate is on P2, so it is not diode connected |
| garbled_rules.json | the rule table is cut off |
