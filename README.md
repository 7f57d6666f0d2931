# dorow

A SKY130 standard-cell library and the retargeter that makes it. Each cell is drawn once, in
Magic, on our own 2.72 um source row (`hd272`, 0.46 um site). dorow compacts it onto our
3.33 um high-speed-style row (`hs333`, 0.48 um site, 0.37 um met1 pitch, 9 tracks, SITE
`dorow_hs333_site`) and signs off both libraries with the open tools.

## The two commands

On a fresh machine with the kit ($PDK_ROOT/sky130A) and the tools on PATH (Magic, netgen,
KLayout, ngspice, OpenROAD/OpenSTA, Icarus Verilog), each command makes its own virtual
environment (`.venv`, from the pinned `requirements.txt`, Python 3.11) the first time:

    make library    # build both templates' libraries from source and sign them off
    make test       # the test ladder; this is what CI (.ci/run) runs; prints GAPS.md last

`make library` writes everything under `build/` (never committed): retargeted .mag, GDS,
extracted netlists, Liberty, LEF, Verilog, datasheets, the routed block, and
`build/results.json`. `make library UPDATE=1` also copies the small views (LEF, Liberty,
Verilog, datasheets, reports) into `lib/`, which is committed; the tests check that the
committed views equal the regenerated ones. `make corners` characterizes every remaining
process corner (CI runs tt and ss).

CI (`.ci/run` = `make test`) on a clean clone, on 2 cores (`taskset -c 0,1`): about 6.5
minutes in all, 6 of them the ladder (the XOR's characterization, about a minute per corner
and template on one core, and the routed block dominate); about the same on 8 cores.
`make library` takes about 5 minutes on 8 cores; `make corners` adds ff, sf and fs.

The ladder climbs as the flow does: 00 kit and tools, 01 templates, 02 .mag input, 03 source
cells (DRC, LVS), 04 retarget, 05 target cells (DRC, LVS), 06 characterization (Liberty,
Verilog, function and swing, tap DC), 07 views against the committed ones, 08 the routed block,
09 XOR against the kit's cells, 10 the PTL XOR2 benches (sizing, beside the kit, the path
check of our Liberty in OpenSTA against ngspice). Planted faults sit in the rung whose check
they prove; the run ends with a summary of every cell's figures (DRC, LVS, sites and z3,
worst delays and output levels at tt and ss), the path checks, the block and each fault as
caught, then GAPS.md.

## Cells

| cell | what | hd272 | hs333 |
|---|---|---|---|
| `dorow_inv_1` | inverter x1 (nfet_01v8 0.65, pfet_01v8 1.0) | 3 sites | 3 sites |
| `dorow_xor2_1` | differential pass-transistor XOR2/XNOR2 (thesis Fig. 2.14, 3.6a): A, A_N gate four nfet_01v8 W 0.42 pass devices, B, B_N drive their diffusions, two cross-coupled pfet_01v8_hvt W 0.42 pull-ups restore X and X_N; every pair must be complementary | 6 sites | 6 sites |
| `dorow_tap_1` | well tap | 1 site | 1 site |

A differential cell declares its complementary pairs and its diffusion inputs in the cell
table; characterization, function checks and the Verilog model apply only states in which
every pair is complementary, and each pair switches together (how, and what NLDM cannot
model about a pass cell, is written in each Liberty header and the cell's datasheet). The
sizing sweep and the comparison with the kit's xor2_1 / xnor2_1 are in `lib/reports/`.

## What is where

| path | what |
|---|---|
| `templates/hd272.yaml`, `templates/hs333.yaml` | the row templates (rule tables), every value with the kit's rule name; side by side in `docs/templates.md` |
| `cells/cells.yaml` | the cell table: one row per cell drives every per-cell check |
| `cells/hd272/*.mag` | the source drawings (drawn by `cells/draw_cells.py`) |
| `cells/cdl/*.cdl` | hand-written schematics (LVS reference for both templates) |
| `dorow/retarget/` | the compactor: `read` -> `constrain` (per-layer constraint graphs, networkx) -> `solve` (CP-SAT minimum width, z3 proof) -> `write` (.mag, LEF) |
| `dorow/tools/` | one module per tool and task: magic (DRC, extraction, GDS), klayout_drc, netgen, ngspice, openroad |
| `dorow/charz/` | NLDM characterization, one module per kind of work: events (input states, arcs), bench (ngspice deck), measure, tables, resim; numbers in `dorow/charz_plan.yaml` |
| `dorow/bench/` | the central cells' own benches, sharing no measurement code with `dorow/charz`: sizing (R5.1), kitcompare (R5.2, and our Liberty against it), pathcheck (OpenSTA against ngspice); numbers in `dorow/bench/bench_plan.yaml` |
| `dorow/views/` | LEF, technology LEF, Liberty, Verilog, datasheet writers |
| `block/` | the routed block (spine: two PTL XOR2 layers fed complementary pairs, and inverters) |
| `lib/<template>/` | committed views: LEF, Liberty (tt, ss), Verilog, datasheets, retarget report |
| `lib/reports/` | committed reports: the PTL XOR2 sizing sweep and the comparison with the kit (incl. the path check) |
| `tests/` | the ladder: kit, templates, .mag input, source cells, retarget, target cells, characterization, views, block, kit XOR, PTL benches, planted faults |
| `GAPS.md` | the one list of figures not yet met |

## Packages

All Python packages come from PyPI, pinned in `requirements.txt`: z3-solver, ortools, klayout,
gdstk, networkx, numpy, pytest, Jinja2, liberty-parser, PyYAML. Every named package was
served; none was replaced.
