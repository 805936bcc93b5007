# Whole-pixel mismatch

The table below was written by scripts/corner_table.tcl from the run of

    signoff sim benches/mismatch.toml test_mode threshold frames --corner tt --samples 10

| Row | Unit | tt | tt sample 1 | tt sample 2 | tt sample 3 | tt sample 4 | tt sample 5 | tt sample 6 | tt sample 7 | tt sample 8 | tt sample 9 | tt sample 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| test_mode |  | 0.0 | - | - | - | - | - | - | - | - | - | - |
| frames |  | 0.0 | - | - | - | - | - | - | - | - | - | - |
| threshold_up | mV | 11.741 | - | - | - | - | - | - | - | - | - | - |
| threshold_dn | mV | 10.956 | - | - | - | - | - | - | - | - | - | - |
| test_mode_mismatch |  | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| frames_mismatch |  | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| threshold_up_mismatch |  | - | 11.314 | 11.339 | 11.366 | 11.399 | 11.471 | 11.384 | 11.437 | 11.661 | 11.37 | 11.679 |
| threshold_dn_mismatch |  | - | 11.323 | 11.067 | 10.16 | 10.942 | 11.061 | 11.031 | 11.436 | 10.188 | 11.359 | 10.174 |

## Rows against their limits

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-pulse steps of +25, -25 and 0 mV at the memory buffer, 12 mV threshold, decided within 20 us of enable: wrong events (extracted core) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole pixel, short frame sequence with both polarities and a gain change: wrong events | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Smallest BUF step down at which UP fires, within 0.5 mV, from test-mode steps in darkness; the threshold set at REF is 12 mV | at least 9, at most 15 | 11.741 | mV | tt | 11.741 | 11.741 | met on the schematic |
| Smallest BUF step up at which DN fires, within 0.5 mV, from test-mode steps in darkness; the threshold set at REF is 12 mV | at least 9, at most 15 | 10.956 | mV | tt | 10.956 | 10.956 | met on the schematic |
| Test mode over 10 mismatch seeds: wrong events in each | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Short frame sequence over 10 mismatch seeds: wrong events in each | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| UP threshold over 10 mismatch seeds: smallest BUF step down at which UP fires, in each | at least 9, at most 15 | 11.314 |  | tt sample 1 | 11.314 | 11.679 | met on the schematic |
| DN threshold over 10 mismatch seeds: smallest BUF step up at which DN fires, in each | at least 9, at most 15 | 10.16 |  | tt sample 3 | 10.16 | 11.436 | met on the schematic |
