# Crossings of the ranges

The table below was written by scripts/corner_table.tcl from the run of

    signoff sim benches/crossings.toml fd_gain sub_loop cmp_loop vsat_loop drift settling conversion test_mode threshold fullscale --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_rc_high,ss_rc_low,fs_hot_high,sf_cold_low

| Row | Unit | ss_cold_high | ff_hot_low | ss_hot_low | ff_rc_high | ss_rc_low | fs_hot_high | sf_cold_low |
|---|---|---|---|---|---|---|---|---|
| fd_gain | V/V | 0.989611 | 0.985985 | 0.987657 | 0.988967 | 0.986236 | 0.986577 | 0.98913 |
| fullscale_ratio |  | 33.4143 | 35.4286 | 30.99 | 30.5739 | 38.5388 | 41.5588 | 30.1584 |
| drift | mV | 0.117 | 0.335 | 0.022 | 0.276 | 0.13 | 0.865 | 0.132 |
| test_mode |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| sub_stability | deg | 95.7725 | 94.2812 | 92.559 | 95.8159 | 92.1616 | 94.4535 | 95.5356 |
| cmp_stability | deg | 90.5117 | 90.2969 | 90.6651 | 90.7349 | 92.1461 | 89.1922 | 88.3507 |
| vsat_stability | deg | 91.9848 | 93.1264 | 92.9814 | 92.0926 | 92.8766 | 91.8202 | 93.2193 |
| sf1_settling | mV | 0.001 | 0.003 | 0.003 | 0.002 | 0.001 | 0.003 | 0.001 |
| buf_settling | mV | 0.008 | 0.008 | 0.009 | 0.007 | 0.011 | 0.01 | 0.011 |
| vbp_settling | mV | 0.11 | 0.09 | 0.104 | 0.086 | 0.111 | 0.096 | 0.108 |
| threshold_up | mV | 11.726 | 11.369 | 11.768 | 12.542 | 10.562 | 10.588 | 10.523 |
| threshold_dn | mV | 11.598 | 11.513 | 10.228 | 11.681 | 11.498 | 10.696 | 13.721 |
| conversion_ratio |  | 8.62638 | 9.23463 | 8.472 | 8.63623 | 9.09623 | 9.11186 | 9.1544 |

## Checks that missed

Every run's own checks held.

## Figures that fullscale printed

| Figure | ff_hot_low | ff_rc_high | fs_hot_high | sf_cold_low | ss_cold_high | ss_hot_low | ss_rc_low |
|---|---|---|---|---|---|---|---|
| s1_dark_v | 2.14837 | 2.26661 | 1.91359 | 2.6818 | 2.44105 | 2.2371 | 2.39901 |
| vsat_dark_v | 1.93303 | 2.01725 | 1.718 | 2.40327 | 2.19249 | 1.98581 | 2.18207 |
| s1_window_fc | 2.53123 | 4.39863 | 2.10986 | 4.99557 | 4.56553 | 4.74417 | 2.79414 |
| s1_kept_fc | 2 | 4 | 2 | 5 | 4 | 4 | 2 |
| s1_switch_fc | 3 | 5 | 3 | 6 | 5 | 5 | 3 |
| s1_linear_fc | 5 | 5 | 5 | 10 | 10 | 6 | 10 |
| s2_fc | 93.895 | 135.818 | 102.358 | 149.214 | 151.438 | 144.35 | 106.271 |

## Rows against their limits, worst over the crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frame-difference gain magnitude, memory buffer output to subtraction output (extracted core) | at least 0.9, at most 1.1 | 0.98599 | V/V | ff_hot_low | 0.98599 | 0.98961 | met on the schematic |
| Full-scale charge of S2 over that of S1 | at least 10 | 30.158 |  | sf_cold_low | 30.158 | 41.559 | met on the schematic |
| Drift of the stored previous frame at the subtraction output over 1 ms, amplifier gated off | at most 4 | 0.865 | mV | fs_hot_high | 0.022 | 0.865 | met on the schematic |
| Test-pulse steps of +25, -25 and 0 mV at the memory buffer, 12 mV threshold, decided within 20 us of enable: wrong events (extracted core) | at most 0 | 0 |  | ss_cold_high | 0 | 0 | met on the schematic |
| Phase margin of the subtraction amplifier's loop, worst of reset and amplify | at least 60 | 92.162 | deg | ss_rc_low | 92.162 | 95.816 | met on the schematic |
| Phase margin of the comparator in its auto-zero loop | at least 60 | 88.351 | deg | sf_cold_low | 88.351 | 92.146 | met on the schematic |
| Phase margin of the column's VSAT buffer, worst of the free line and the line loading 120 REF nodes | at least 60 | 91.82 | deg | fs_hot_high | 91.82 | 93.219 | met on the schematic |
| Change of the sampled S1 in the last 0.5 us before SMP1 opens, with the whole column waking together | at most 0.5 | 0.003 | mV | ff_hot_low | 0.001 | 0.003 | met on the schematic |
| Change of BUF in the last 0.5 us before STB_UP, with the whole column waking together | at most 0.5 | 0.011 | mV | ss_rc_low | 0.007 | 0.011 | met on the schematic |
| VBP at STB_UP against VBP as the amplifier's reset opens, with the whole column waking together; V* follows VBP about one for one | at most 0.25 | 0.111 | mV | ss_rc_low | 0.086 | 0.111 | met on the schematic |
| Smallest BUF step down at which UP fires, within 0.5 mV, from test-mode steps in darkness; the threshold set at REF is 12 mV | at least 9, at most 15 | 10.523 | mV | sf_cold_low | 10.523 | 12.542 | met on the schematic |
| Smallest BUF step up at which DN fires, within 0.5 mV, from test-mode steps in darkness; the threshold set at REF is 12 mV | at least 9, at most 15 | 10.228 | mV | ss_hot_low | 10.228 | 13.721 | met on the schematic |
| S1's conversion gain over S2's, from one test-pulse step read in both; CS of 100 fF against FD's 12 fF gives about 9 | at least 7.5 | 8.472 |  | ss_hot_low | 8.472 | 9.2346 | met on the schematic |
