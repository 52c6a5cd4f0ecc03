# Inputs of the phases bench tests

The two waveforms are cut from a run of the phases bench, as the list one folder up says. The short-slot files are written for the tests in the format of the sizing sweep's short-slot file, with only the keys that the phases bench reads. Their works are made up to fit the synthetic phases of `tests/test_phases.py`, whose t1 is 1.1 ns and t3 1.0 ns, and are not results of the sweep. Each other file is a copy of `short_slots.toml` with one change.

| file | what is wrong |
|---|---|
| short_slots.toml | nothing; a 1.0 ns t1 work, a 0.9 ns t3 work and a 2.0 ns evaluate at every point |
| missing_evaluate.toml | [ss_25] has no evaluate_ns |
| text_work.toml | w3_ns of [tt_125] is the string "0.9 ns" |
