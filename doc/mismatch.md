# Whole-pixel mismatch

The table below was written by scripts/corner_table.tcl from the run of

    signoff sim benches/mismatch.toml test_mode frames --corner tt --samples 10

| Row | Unit | tt | tt sample 1 | tt sample 2 | tt sample 3 | tt sample 4 | tt sample 5 | tt sample 6 | tt sample 7 | tt sample 8 | tt sample 9 | tt sample 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| test_mode |  | 0.0 | - | - | - | - | - | - | - | - | - | - |
| frames |  | 0.0 | - | - | - | - | - | - | - | - | - | - |
| test_mode_mismatch |  | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| frames_mismatch |  | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

## Rows against their limits

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-pulse steps of +25, -25 and 0 mV at the memory buffer, 12 mV threshold, decided within 20 us of enable: wrong events (extracted core) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole pixel, short frame sequence with both polarities and a gain change: wrong events | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Test mode over 10 mismatch seeds: wrong events in each | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Short frame sequence over 10 mismatch seeds: wrong events in each | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
