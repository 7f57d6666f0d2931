"""The retargeter: read -> stretch -> constrain -> solve -> write, each stage chosen by name (R2).

read: the .mag, tiles merged into shapes (read.py); stretch: the y stage, every y distance
kept or grown while the anchors move to the target row, the stretch placed where it costs the
drawing least (stretch.py); constrain: the x stage's constraint graph (constrain.py); solve:
CP-SAT minimum width, z3 proof (solve.py); write: .mag and LEF (write.py).

    retarget(src_mag, "hd272", "hs333", out_dir)   writes out_dir/<cell>.mag and .lef

Nothing is written unless every stage succeeds, and the input file is never opened for writing.
"""
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as templates
from ..magfile import write_all
from . import constrain, read, shapes, solve, stretch, write


@dataclass
class Result:
    cell: str
    src_sites: int
    sites: int
    lower_bound_sites: int
    z3: str
    z3_at_width: str
    forced: list = field(default_factory=list)
    snapped: list = field(default_factory=list)
    constraints: int = 0
    shapes: int = 0
    seconds: float = 0.0
    stage_seconds: dict = field(default_factory=dict)   # stage -> wall seconds (the benchmark's figures)
    devices: int = 0
    z3_rlimit_used: int = 0
    z3_checks: dict = field(default_factory=dict)      # check -> (verdict, rlimit count, seconds)
    files: dict = field(default_factory=dict)
    stages: dict = field(default_factory=dict, repr=False)   # every stage's output, for inspection


def stage_read(ctx):
    ctx["source"] = read.read_source(ctx["src_mag"], ctx["src_tpl"], kind=ctx["kind"])


def stage_stretch(ctx):
    src = ctx["source"]
    ctx["snapped"] = []
    ctx["shapes"] = shapes.make(ctx["src_tpl"], ctx["dst_tpl"], src.rects, src.pins, ctx["snapped"], src.spots)
    ctx["rules"] = shapes.Rules(ctx["src_tpl"], ctx["dst_tpl"])
    ctx["components"] = shapes.Components(ctx["shapes"])    # the per-layer graphs, from the source
    ctx["y_graph"] = stretch.solve(ctx["shapes"], ctx["rules"], ctx["components"], ctx["src_tpl"], ctx["dst_tpl"],
                                   ctx["src_mag"])


def stage_constrain(ctx):
    src = ctx["source"]
    ctx["problem"] = constrain.build(src.name, ctx["src_tpl"], ctx["dst_tpl"], ctx["shapes"], ctx["rules"],
                                     ctx["components"], src.width_nm, src_path=ctx["src_mag"], snapped=ctx["snapped"])
    ctx["problem"].y_graph = ctx["y_graph"]


def stage_solve(ctx):
    sol = solve.minimise(ctx["problem"])
    ctx["solution"] = solve.prove(ctx["problem"], sol) if ctx["prove"] else sol


def stage_write(ctx):
    cell = write.build_cell(ctx["source"], ctx["problem"], ctx["solution"], ctx["dst_tpl"])
    ctx["cell"] = cell
    texts = write.texts(cell, ctx["dst_tpl"])
    base = Path(ctx["out_dir"]) if ctx["out_dir"] is not None else Path()   # no folder: texts by file name only
    ctx["texts"] = {base / f"{cell.name}{suffix}": text for suffix, text in texts.items()}
    if ctx["out_dir"] is not None:
        write_all(ctx["texts"])


STAGES = {"read": stage_read, "stretch": stage_stretch, "constrain": stage_constrain, "solve": stage_solve,
          "write": stage_write}
Z3_DEVICE_LIMIT = 40  # R2.4: z3 re-proves every cell under 40 devices


def device_count(source, src_tpl):
    """Transistors of a source cell: its gate shapes (tiles merged, so one per device)."""
    return sum(1 for r in source.rects if "gate" in src_tpl.groups_of(r.layer))


def retarget(src_mag, src, dst, out_dir=None, kind="logic", stages=tuple(STAGES), prove=None, check_deck=True):
    t0 = time.perf_counter()
    src_tpl = src if isinstance(src, templates.Template) else templates.load(src, check_deck=check_deck)
    dst_tpl = dst if isinstance(dst, templates.Template) else templates.load(dst, check_deck=check_deck)
    ctx = {"src_mag": Path(src_mag), "src_tpl": src_tpl, "dst_tpl": dst_tpl, "kind": kind,
           "out_dir": out_dir, "prove": prove}
    ctx["stage_seconds"] = {}
    for name in stages:
        if name == "solve" and ctx["prove"] is None:
            ctx["prove"] = device_count(ctx["source"], src_tpl) < Z3_DEVICE_LIMIT
        t = time.perf_counter()
        STAGES[name](ctx)
        ctx["stage_seconds"][name] = time.perf_counter() - t
        if name == "solve":    # the solve stage's two solvers, each on its own
            ctx["stage_seconds"].update(ctx["solution"].seconds)
    if "solution" not in ctx:
        return ctx
    p, s = ctx["problem"], ctx["solution"]
    return Result(cell=ctx["source"].name, src_sites=p.src_sites, sites=s.sites, lower_bound_sites=s.lower_bound_sites,
                  z3=s.z3, z3_at_width=s.z3_at_width, forced=p.forced, snapped=p.snapped,
                  constraints=p.graph.number_of_edges(), shapes=len(p.shapes),
                  seconds=time.perf_counter() - t0, stage_seconds=ctx["stage_seconds"],
                  devices=device_count(ctx["source"], src_tpl), z3_rlimit_used=s.z3_rlimit_used, z3_checks=s.z3_checks, files={str(k): v for k, v in ctx.get("texts", {}).items()},
                  stages=ctx)
