# Front end: complements from one inverter raised S1's dark level

RST_N and OVF_N were first made in the front end by one inverter each, from RST and OVF, with the NMOS of each pair on the line itself. In fullscale at tt (`signoff sim signoff/fujev.toml fullscale --corner tt`, schematic front end) S1 in darkness rose from 2.41 V to 2.437 V at BUF, S1's window grew from 6.74 to 7.21 fC and the S2/S1 ratio fell from 17.2 to 16.4.

The inverter lags its line by 1.3 to 3.1 ns, so the NMOS of each pair opened first. At VRST and at FD's level during integration (about 2.6 V) the NMOS is already off, and only the PMOS conducts. Its gate's fast edge, from the inverter, then came after the NMOS's gate had fallen, so nothing cancelled its channel and overlap charge on the isolated node. A front-end deck with the old and the new cell side by side, driven through 1 kOhm with 20 ns edges, gave the following charges (fC, schematic, not kept in the project).

| Charge | tt | ss_cold | ff_hot |
|---|---|---|---|
| FD and CS as RST opens, aligned external pair | 0.11 | 0.11 | 0.08 |
| the same, one inverter | 0.30 | 0.26 | 0.34 |
| the same, two inverters | 0.11 | 0.12 | 0.05 |
| FD as OVF opens, aligned external pair | 0.07 | 0.07 | 0.05 |
| the same, one inverter | 0.26 | 0.23 | 0.28 |
| the same, two inverters | 0.07 | 0.09 | 0.01 |

The NMOS gate of each pair now comes from a second inverter, so the PMOS always opens first and the NMOS's falling gate cancels most of its charge, as the aligned external pair did. In every case FD and CS took back as OVF closed what they had taken as it opened, within the leakage of the 5 us between the two edges.
