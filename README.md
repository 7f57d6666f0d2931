# dorow

A SKY130 standard-cell library and the retargeter that makes it. Each cell is drawn once, in
Magic, on our own 2.72 um source row (`hd272`, 0.46 um site). dorow compacts it onto our
3.33 um high-speed-style row (`hs333`, 0.48 um site, 0.37 um met1 pitch, 9 tracks, SITE
`dorow_hs333_site`) and signs off both libraries with the open tools.

## The two commands

On a fresh machine with the outside inputs below (the kit under $PDK_ROOT, the flow's sky130hs
platform, the tools on PATH), each command makes its own virtual environment (`.venv`, from
the pinned `requirements.txt`, Python 3.11) the first time:

    make library    # build both templates' libraries from source and sign them off
    make test       # the test ladder; this is what CI (.ci/run) runs; prints GAPS.md last,
                    # with its count of rows

`make library` writes everything under `build/` (never committed): retargeted .mag, GDS,
extracted netlists, Liberty, LEF, Verilog, datasheets, the routed block, and
`build/results.json`. It prints one line per finished job (time since the start, template,
cell, stage, the job's own seconds) and ends with a table of every cell (sites, DRC, LVS, worst
tt delay) and where the results are. `make library UPDATE=1` also copies the small views (technology LEF, cell LEF, Liberty,
Verilog, datasheets, reports) into `lib/`, which is committed; the tests check that the
committed views equal the regenerated ones. `make corners` characterizes every remaining
process corner (CI runs tt and ss).

CI (`.ci/run` = `make test`) on a clean clone, on 2 cores (`taskset -c 0,1`): about 35 minutes
in all, 34 of them the ladder (984 tests, measured 2044 s on 2026-12-17; the flip-flop's
characterization, about 5 minutes per corner and template on one core, the seven dense cases'
retargeting and sign-off on both rows, the XOR's characterization, the planted DRC/LVS gates and
the benches dominate). `make library` takes about 14 minutes on 6 cores; `make corners`
adds ff, sf and fs (then the block is also timed for hold at ff+min).

`make benchmark` (R2.7, a benchmark, never a timed test) retargets every library cell and every
test cell hd272 -> hs333 in one process on one core and prints each cell's seconds per stage
(read, stretch, constrain, solve with its CP-SAT and z3 parts, write), its width and lower bound,
and for each of z3's two checks its verdict, count of work (rlimit) and seconds; mission limit
10 minutes, our aim under 60 s. `python -m dorow benchmark --whole` also runs z3 at width - 1 on
the whole constraint graph, every node a variable (the proof before the projection), for the
record. Measured on 2026-12-17 on one core (`taskset -c 7 make benchmark`): **96 s for all 12
cells** (174 devices; our aim of 60 s not met: the 36- and 38-device flip-flops take 25 s each,
most of it CP-SAT). The slowest z3 check is case_sdff's at its width (CP-SAT's placement on the
whole graph): 3.8 s, 2.1 M of its rlimit of 10 M; every width - 1 proof (projected) takes under
0.03 s and at most 2,039 counts. On the whole graph (`--whole`), z3 at width - 1 answered
"unknown" past 50 M counts on case_dffsr (36 devices, 50 s) and case_sdff (38 devices, 54 s), and
needed 5.0 M on case_dffr and case_fa.

The ladder climbs as the flow does: 00 kit and tools, the list of what is not done (GAPS.md
against its generator, with its planted cases) and no file citing a reference document's file or
an issue, 01 templates, 02 .mag input, 03 source
cells (DRC, LVS), 04 retarget, 05 target cells (DRC, LVS), 05b the retargeter on dense cells (a
latch, flip-flops, a full adder and a tie cell drawn by the project, signed off on both rows with
their widths, lower bounds and z3 verdicts),
06 characterization (Liberty,
Verilog, function and swing, tap DC), 07 views against the committed ones, 08 the routed block,
09 XOR against the kit's cells (robust to position and orientation, a per-layer similarity and its limit), 10 the PTL XOR2 benches (sizing, beside the kit, the path
check of our Liberty in OpenSTA against ngspice). Planted faults sit in the rung whose check
they prove; the run ends with a summary of every cell's figures (DRC, LVS, sites and z3,
worst delays and output levels at tt and ss), the path checks, the block and each fault as
caught, then GAPS.md.

## What is not done: GAPS.md

`GAPS.md` is the one list of what is not done, and CI prints it last. Its first part, kept by
hand, holds the figures not met (G1 ...), each the row a known-gap test names. Its second part
is written by `make gaps` (`python -m dorow gaps`) and never edited: one row for each
deliverable of the specification in `docs/deliverables.yaml` (every R3 central cell, every R4
cell at each drive with its views, the R5 reports, R6.1-R6.5, R7's corners, R8's six planted
faults, R10's items, each with its SPEC id) whose evidence is not in the project, and one for
each planted-case slot of `tests/checks.yaml` that no test fills. Evidence is read from the
project's state: a cell-table row signed off in both templates (its drawing, hand CDL, sign-off
tests collected and not marked as a gap, committed LEF, Liberty, Verilog with specify and
datasheet in each template), a collected test id, a committed report or view. A cell that lands
removes its row in the same commit: rung 0 fails while the committed GAPS.md differs from what
the generator writes.

`tests/checks.yaml` lists each check of the ladder with the planted cases it needs (SPEC R11.1):
for every term of its verdict and every side of its limit, a case in which one item alone is
past the limit (must fail) or just inside it (must pass). A planted test names the slots it
fills with `@pytest.mark.plant(check, term, side, ...)`, one slot per side; a test that records
a planted case without naming a slot stops the collection. `docs/checks.md` (written by `make gaps`) lists every slot
with its tests.

## Outside inputs

Everything dorow reads from outside the repository. A missing one stops the build and fails rung 0
of the tests with an error naming it (`nokit: ...`); nothing is silently left out.

| where | file | read for |
|---|---|---|
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/magic/sky130A.magicrc` | Magic start-up (DRC, extraction, GDS) |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/magic/sky130A.tech` | Magic technology; the hvtp.4 value of our KLayout verdict |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/klayout/drc/sky130A_mr.drc` | KLayout DRC deck |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/netgen/sky130A_setup.tcl` | netgen LVS set-up |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/combined/sky130.lib.spice` | ngspice device models (one section copied per corner) |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/openlane/rules.openrcx.sky130A.min.calibre` | OpenRCX rules, block ff+min |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/openlane/rules.openrcx.sky130A.nom.calibre` | OpenRCX rules, block tt+nom |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.tech/openlane/rules.openrcx.sky130A.max.calibre` | OpenRCX rules, block ss+max |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` | metal stack of our technology LEF |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` | kit-XOR: the kit's hd cells |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` | kit comparison: hd Liberty |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` | kit comparison: hd Liberty at ss (flip-flop) |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` | kit comparison: hd cell areas |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` | kit comparison: hd SPICE netlists |
| `$PDK_ROOT/$PDK` (default /opt/pdk, sky130A) | `libs.ref/sky130_fd_sc_hd/mag` | kit comparison: hd layouts extracted by Magic |
| `$FLOW_HOME/platforms/sky130hs` (OpenROAD-flow-scripts, default /opt/orfs/flow; the kit's hs cells exist only there) | `gds/sky130_fd_sc_hs.gds` | kit-XOR: the kit's hs cells |
| `$FLOW_HOME/platforms/sky130hs` (OpenROAD-flow-scripts, default /opt/orfs/flow; the kit's hs cells exist only there) | `lib/sky130_fd_sc_hs__tt_025C_1v80.lib` | kit comparison: hs Liberty (tt only) |
| `$FLOW_HOME/platforms/sky130hs` (OpenROAD-flow-scripts, default /opt/orfs/flow; the kit's hs cells exist only there) | `lef/sky130_fd_sc_hs_merged.lef` | kit comparison: hs cell areas |

Tools on PATH: `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `iverilog`, `vvp` (Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45, OpenROAD with OpenSTA, Icarus Verilog), and Python 3.11 (`PYTHON311`, default `python3.11`). `.ci/run` installs from Debian's packages any of these that a Debian package gives (magic, netgen-lvs, ngspice, klayout, iverilog, python3.11-venv) when the machine lacks it; OpenROAD, the kit and the flow platform must be on the machine.

## Cells

| cell | what | hd272 | hs333 |
|---|---|---|---|
| `dorow_inv_1` | inverter x1 (nfet_01v8 0.65, pfet_01v8 1.0) | 3 sites | 3 sites |
| `dorow_xor2_1` | differential pass-transistor XOR2/XNOR2 (the multiple-input PTL XOR thesis, sections 2-4-5 and III-3, Figures 2.14 and 3.6a): A, A_N gate four nfet_01v8 W 0.42 pass devices, B, B_N drive their diffusions, two cross-coupled pfet_01v8_hvt W 0.42 pull-ups restore X and X_N; every pair must be complementary | 6 sites | 6 sites |
| `dorow_tap_1` | well tap | 1 site | 1 site |
| `dorow_dffsr_1` | positive-edge D flip-flop, asynchronous active-low SET_B and RESET_B (reset wins when both are low: Q = 0, Q_N = 1), Q and Q_N buffered from the storage nodes; 38 devices (clocked-inverter master and slave with AOI21 storage gates, storage W 0.42, output inverters as `dorow_inv_1`) | 26 sites | 25 sites |

The flip-flop is the first sequential cell (SPEC R3.3): its ff group (the Liberty's) is in the
cell table, and from it come the timing arcs (CLK -> Q / Q_N rising_edge, RESET_B and SET_B clear
and preset arcs), the timing checks (setup and hold of D, recovery and removal of RESET_B and
SET_B, minimum pulse widths of CLK high and low and of each asynchronous pin low, each by
bisection with the characterization plan's criterion: CLK -> Q pushed out 10 % or the wrong value
stored), the Verilog model (with $setuphold, $recrem and $width from the Liberty) and the
sequence of its function check (priority, release near a clock edge at the Liberty's recovery and
removal plus a margin, clock edges loading 0 and 1). Its figures beside the kit's
sky130_fd_sc_hd__dfbbp_1 are in `lib/reports/dorow_dffsr_1_vs_kit.md`.

The retargeter's dense test cells (`tests/cases/dense/`, drawn by the project with hand CDLs; test
inputs, not library cells), each (but the tie cell) with no straight free line across its n half,
DRC and LVS clean on both rows between taps and in an array, z3 proving one site less impossible.
The newer ones are drawn the way other designers draw: pins labelled as wide as their li1 shapes,
several labels on one pin, label widths of an odd number of 5 nm units, a poly resistor (Magic
`rmp`) in the tie cell:

| case | what | devices | hd272 | hs333 | drawn within |
|---|---|---|---|---|---|
| `case_latch` | positive-level D latch, clocked-inverter input and feedback | 12 | 8 sites | 8 sites | 12 sites |
| `case_dff` | positive-edge master-slave DFF | 22 | 14 sites | 14 sites | 16 sites |
| `case_dffr` | positive-edge DFF, asynchronous active-low reset (NOR storage gates) | 30 | 18 sites | 18 sites | 20 sites |
| `case_tie` | constant cell: HI and LO each through a poly resistor (`rmp`, sky130_fd_pr__res_generic_po) | 0 | 3 sites | 3 sites | 3 sites |
| `case_dffsr` | positive-edge DFF, asynchronous active-low set and reset (reset wins), Q and Q_N (AOI21 storage gates) | 36 | 23 sites | 23 sites | 26 sites |
| `case_fa` | full adder, 28-transistor mirror adder | 28 | 16 sites | 16 sites | 16 sites |
| `case_sdff` | positive-edge scan DFF (Q takes SCD while SCE = 1, else D), Q and Q_N | 38 | 23 sites | 23 sites | 24 sites |

Pins (R2.5, `dorow/pins.py`): a pin is the li1 shape its port labels lie on, whatever the labels'
size or number; a label only names it. A router lands on a pin at a landing spot: an mcon inside
that shape, centred on an li1 x track, its met1 pad clear of the cell's met1 by m1.2. The reader
refuses a label on no li1 and a pin with no spot near its labels; the compactor keeps each label
on its li1 (its width kept, its height stretching with the li1) and puts one spot of each pin on
a track, sliding it along its li1; the LEF writer refuses a pin with no spot on a track, and the
checks test every written cell for one.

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
| `cells/hd272/*.mag` | the source drawings (drawn by `cells/draw_cells.py`; the flip-flop by `cells/draw_dffsr.py` on the flip-flop core shared with the dense cases, `dorow/draw_ff.py`) |
| `cells/cdl/*.cdl` | hand-written schematics (LVS reference for both templates) |
| `dorow/retarget/` | the compactor: `read` (every layer of Magic's sky130A technology, by name or alias; a layer the template table has no entry for is refused with the reason and line; tiles of each layer merged into maximal strips; shapes outside the cell boundary and labels on no li1 refused) -> `stretch` (the y stage: every y edge a variable of one system of difference constraints, anchors fixed at the target row, every y distance kept or grown, so a row stretches along a staircase where no straight line is free) -> `constrain` (the x stage: per-layer constraint graphs, networkx; tiles of one polygon never neck) -> `solve` (CP-SAT minimum width with each pin's landing spot on a track; z3 proof in difference logic under an rlimit count: width - 1 on the graph projected onto the width and the landing spots, CP-SAT's placement on the whole graph) -> `write` (.mag, LEF); `benchmark.py` times it (`make benchmark`) |
| `dorow/pins.py` | what a pin is (R2.5): the li1 shape its labels lie on, of any size and number; a landing spot is an mcon inside it on an li1 x track, its met1 pad clear of the cell's met1. The reader, the compactor, the LEF writer and the checks read this one definition |
| `dorow/magtech.py` | the layer names (and aliases) of Magic's sky130A technology, read from the kit's tech file |
| `dorow/tools/` | one module per tool and task: magic (DRC, extraction, GDS), klayout_drc, netgen, ngspice, openroad |
| `dorow/charz/` | NLDM characterization, one module per kind of work: events (input states, arcs), bench (ngspice deck), measure, tables, leakage (per state, extrapolated to gmin = 0), limits (each corner's max_transition / max_capacitance from its own tables by the plan's rule), resim; `sequential/` the same for flip-flops in one interactive ngspice session per cell and corner (stimulus, scenes, searches: the bisections of the timing checks, measure, tables, resim); numbers in `dorow/charz_plan.yaml` |
| `dorow/sequences.py` | the function check of a sequential cell (R8, R9): one clock-edge sequence on the extracted netlist in ngspice and in the Verilog model in Icarus |
| `dorow/bench/` | the central cells' own benches, sharing no measurement code with `dorow/charz`: sizing (R5.1), kitcompare (R5.2, and our Liberty against it), pathcheck (OpenSTA against ngspice), libcheck (every Liberty entry type of every combinational cell against our own simulation at a point between table indices, SPEC R11.2), seqcheck (the same for the sequential cells, with its own bisections), entries (what those two share: an entry against the bench, its gate, a cell's verdict), kitdff (the flip-flop beside the kit's dfbbp_1, R5.2); numbers in `dorow/bench/bench_plan.yaml` |
| `dorow/kitxor.py`, `dorow/kitxor_plan.yaml` | the XOR against every kit hd and hs cell: each cell normalised to its boundary, ours in the four orientations, per-layer similarity 1 - area(A xor B) / area(A or B); equal to a kit cell when every layer is at or above the plan's limit (0.90, reason in the plan) |
| `dorow/views/` | LEF (pins, OBS, ANTENNAGATEAREA / ANTENNADIFFAREA traced from the layout), technology LEF (`build/lib/<T>/dorow_<T>_tech.tlef`: its own file stem, so OpenROAD reads it beside the cell LEF), Liberty, Verilog, datasheet writers |
| `block/` | the routed block (spine: registered by the flip-flop at its inputs and outputs, clk, rst_n and set_n; two PTL XOR2 layers fed the capture flops' Q and Q_N, and inverters): pnr.tcl (place and route), antenna.tcl (the router's antenna check), sta.tcl (OpenRCX extraction of the routed block and STA at SPEC R6.3's corner-RC pairs), spine.sdc (R6.3's values exactly), signoff.yaml (the pairs and what each signs off) |
| `lib/<template>/` | committed views, all a block flow reads: technology LEF with our SITE, cell LEF, Liberty (tt, ss), Verilog; datasheets, retarget report |
| `lib/reports/` | committed reports: the PTL XOR2 sizing sweep, the comparison with the kit (incl. the path check), and per logic cell its Liberty against the independent bench (`<cell>_vs_liberty.md`) |
| `tests/` | the ladder: kit, templates, .mag input, source cells, retarget, target cells, dense cases, characterization, views, block, kit XOR, PTL benches, planted faults |
| `tests/cases/dense/` | the retargeter's dense test cells (`cases.yaml`: latch, DFF, DFF with reset, DFF with set and reset, scan DFF, full adder, tie cell with poly resistors), each drawn by its `draw_*.py` with a hand CDL; test inputs, not library cells |
| `GAPS.md` | the one list of what is not done: figures not met (kept by hand) and every SPEC item not yet built (generated) |
| `docs/deliverables.yaml` | every deliverable of the specification with its SPEC id and the evidence that shows it done (`dorow/gaps.py` reads it) |
| `tests/checks.yaml`, `docs/checks.md` | each check of the ladder and the planted cases it needs (R11.1); the table of slots and their tests (`dorow/checks.py` writes it) |
| `dorow/citations.py` | the rung-0 scan: no tracked file names a reference document's file, and every reason is cited by its SPEC id |

## Packages

All Python packages come from PyPI, pinned in `requirements.txt`: z3-solver, ortools, klayout,
gdstk, networkx, numpy, pytest, Jinja2, liberty-parser, PyYAML. Every named package was
served; none was replaced.
