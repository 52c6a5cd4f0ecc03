# Source generator cases

| file | what it holds |
|---|---|
| two_strips.spice | a type 2 gate with a strip of two devices and a strip of one, the longer strip first |
| two_strips_reversed.spice | the same gate with the one-device strip first |
| equal_strips.spice | a type 4 gate with two one-device strips, the weaker (0.5/0.5 um) second |
