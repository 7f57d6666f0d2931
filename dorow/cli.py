"""Command line: `python -m dorow build | retarget | docs | gaps | benchmark`."""
import argparse
import sys

from .errors import DorowError


def cmd_docs(args):
    from .paths import REPO
    from .views.templates_doc import render
    (REPO / "docs" / "templates.md").write_text(render())
    return 0


def cmd_retarget(args):
    from .retarget import STAGES, retarget
    stages = list(STAGES)[: list(STAGES).index(args.stop_after) + 1]
    res = retarget(args.mag, args.source, args.target, args.out, kind=args.kind, stages=stages)
    if hasattr(res, "sites"):
        print(f"{res.cell}: {res.src_sites} -> {res.sites} sites (lower bound {res.lower_bound_sites}), "
              f"z3 width-1: {res.z3}, {res.constraints} constraints, {res.seconds:.2f} s")
    return 0


def cmd_benchmark(args):
    from .retarget import benchmark
    return benchmark.main(["--whole"] if args.whole else [])


def cmd_gaps(args):
    from . import gaps
    return gaps.main(["--check"] if args.check else ["--show"] if args.show else [])


def cmd_build(args):
    from . import build
    return build.main(args)


def main(argv=None):
    p = argparse.ArgumentParser(prog="dorow")
    sub = p.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("docs", help="write docs/templates.md from the template tables")
    d.set_defaults(fn=cmd_docs)
    r = sub.add_parser("retarget", help="retarget one .mag")
    r.add_argument("mag")
    r.add_argument("--source", default="hd272")
    r.add_argument("--target", default="hs333")
    r.add_argument("--out", default="build/retarget")
    r.add_argument("--kind", default="logic")
    r.add_argument("--stop-after", default="write", choices=["read", "stretch", "constrain", "solve", "write"])
    r.set_defaults(fn=cmd_retarget)
    m = sub.add_parser("benchmark", help="retarget every library and test cell; print seconds per cell and stage")
    m.add_argument("--whole", action="store_true", help="also z3 at width - 1 on the whole graph (the proof before "
                   "the projection), for the record")
    m.set_defaults(fn=cmd_benchmark)
    g = sub.add_parser("gaps", help="write GAPS.md and docs/checks.md from the project's state")
    g.add_argument("--check", action="store_true", help="only say whether the committed files are stale")
    g.add_argument("--show", action="store_true", help="print GAPS.md with its count of rows")
    g.set_defaults(fn=cmd_gaps)
    b = sub.add_parser("build", help="build and sign off the library (both templates)")
    b.add_argument("--templates", default="hd272,hs333")
    b.add_argument("--corners", default="ci", help="ci (tt, ss) or all")
    b.add_argument("--cells", default="")
    b.add_argument("--no-block", action="store_true")
    b.add_argument("--update", action="store_true", help="copy the regenerated LEF/Liberty/Verilog into lib/")
    b.set_defaults(fn=cmd_build)
    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except DorowError as e:
        print(f"dorow: error: {e}", file=sys.stderr)
        return 2
