# GAPS: figures not yet met

One row per figure the library does not meet yet. A test may be marked as a known gap
only by naming its row here (`@pytest.mark.gap("G1")`); nothing else is skipped.
No release is cut while this list holds a row.

| row | requirement | figure not met | since |
|---|---|---|---|
| G1 | issue 5 part 6 (R3.1, R9): path check inv_1 -> xor2 -> xor2 -> inv_1, OpenSTA on our Liberty within 15 % of ngspice on extracted netlists | STA is pessimistic on every edge: OUT rise / fall +19.1 / +22.0 % (hd272 tt), +16.8 / +21.3 % (hd272 ss), +16.5 / +21.7 % (hs333 tt), +14.5 / +21.5 % (hs333 ss). Causes (lib/reports/dorow_xor2_1_vs_kit.md): the diffusion input's pin capacitance counts the 5 fF load it passes, the inverter driving it sees less (+32 ps on OUT rise); in the path B leads B_N by an inverter delay, so the pull-up is already on when the later pin arrives, which tables measured with the pair switching together cannot see (+34 ps); the pass output's slow tail and unequal output loads (+18 ps). Every constant-capacitance and skew convention tried is optimistic somewhere; no sound NLDM fix found. The planted halved-arc path fault cannot be shown caught while the baseline misses. | 2026-12-16 |
