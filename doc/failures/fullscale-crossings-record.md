# Full-scale figures lost from the crossings record

## What was seen
doc/crossings.md listed the full-scale row as not measured at all five crossings and showed no full-scale figure at all, while fullscale alone at ss, 0 C and high supplies (`signoff sim benches/crossings.toml fullscale --corner ss_cold_high`) printed S2/S1 16.35.

## Cause
Two things hid the figures. The deck printed its figures only when every one of its checks held, so a crossing where one check missed (S1 below VSAT in darkness, or S1 bending before the loaded REF) printed nothing, not even the figures that it had found. And signoff sim starts a command's runs together (all six runs of a short two-bench, three-crossing test started at once), make crossings gave it 35 runs, and signoff stops a run after 30 minutes unless its bench sets another limit. fullscale is the longest of them, about 8 CPU-minutes, and a run took 10 minutes of wall time with only one other of its own beside it, so a fullscale run that waits behind the others for its CPU can be stopped at the limit without a line in its log. The console output of that run was not kept, so which of the two hid each crossing is not known.

## Fix
fullscale now prints every figure that it finds and gives each check that misses a line that begins with "miss:", and it gives the ratio only when every check held. scripts/corner_table.tcl lists those lines, each simulator error, and each run that printed no figure at all, under the crossings table, and make crossings clears build/crossings before it runs. The fullscale bench has a limit of 60 minutes a run.
