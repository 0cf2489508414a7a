import argparse
import sys
from pathlib import Path

from amquell import (AmquellError, arcs, cell, ceiling, charge, config as configuration, datasheet, histogram, index,
                     jobs, mapping, paths, plan, probe, qa, ranges, report, supply)
from amquell.layout import run_id

# commands that take no cell and corner
WHOLE_BUILD = ("plan", "merge-lib", "merge-csv", "merge-ser", "ceiling-report", "index", "report", "qa", "map",
               "paths", "summary", "edges", "edge-study", "datasheet", "histogram", "corners", "job", "jobs",
               "ranges", "range-ramp", "range-table")


def numbers(text, kind=float):
    try:
        values = [kind(v) for v in text.split(",")]
    except ValueError:
        raise AmquellError(f"'{text}' is not a comma-separated list of numbers") from None
    if not values or any(v <= 0 for v in values):
        raise AmquellError(f"'{text}' must hold positive numbers")
    return values


def edge_folders(given):
    folders = {}
    for entry in given:
        name, _, folder = entry.partition("=")
        if not name or not folder:
            raise AmquellError(f"--edge takes NAME=FOLDER, not '{entry}'")
        folders[name] = Path(folder)
    return folders


def node_of(args):
    return probe.Node(args.cell, args.corner, args.net, args.state, args.strike)


def chosen(args):
    return {"output": args.output, "pulse": args.pulse,
            "taus": numbers(args.taus) if args.taus else None,
            "fanouts": numbers(args.fanouts, int) if args.fanouts else None}


def options(args):
    return ["--config", args.config] + (["--profile", args.profile] if args.profile else []) + ["--build", args.build]


def paths_run(cfg, args):
    paths.run(cfg, args.build, run_id(cfg))
    print((Path(args.build) / "paths" / "summary.txt").read_text(), end="")


COMMANDS = {
    "plan": lambda cfg, args: print(plan.build_plan(cfg, args.build)),
    "states": lambda cfg, args: plan.cell_plan(cfg, args.build, args.cell, args.corner),
    "sweep": lambda cfg, args: charge.sweep(cfg, args.build, args.cell, args.corner, args.number),
    "playback": lambda cfg, args: charge.play(cfg, args.build, args.cell, args.corner, args.number, args.passed),
    "grid": lambda cfg, args: charge.grid(cfg, args.build, args.cell, args.corner, args.passed),
    "point": lambda cfg, args: charge.point(cfg, args.build, args.cell, args.corner, args.number, args.fanout,
                                            args.tau),
    "arc": lambda cfg, args: arcs.arc(cfg, args.build, args.cell, args.corner, args.number),
    "pins": lambda cfg, args: arcs.pins(cfg, args.build, args.cell, args.corner),
    "edges": lambda cfg, args: arcs.edges(cfg, args.build, args.corners),
    "ranges": lambda cfg, args: ranges.run(cfg, args.build, args.flavours),
    "range-ramp": lambda cfg, args: ranges.ramp_check(cfg, args.build, args.flavour, args.corner, args.target),
    "range-table": lambda cfg, args: print(ranges.table(cfg), end=""),
    "supply": lambda cfg, args: supply.run(cfg, args.build, args.cell, args.corner),
    "cell": lambda cfg, args: cell.assemble(cfg, args.build, args.cell, args.corner),
    "summary": lambda cfg, args: print(cell.summary(cfg, args.build)),
    "merge-lib": lambda cfg, args: cell.merge_libraries(args.target, args.sources),
    "merge-csv": lambda cfg, args: cell.merge_tables(args.target, args.sources),
    "merge-ser": lambda cfg, args: cell.merge_rates(args.target, args.sources),
    "qa": lambda cfg, args: qa.run(cfg, args.build),
    "datasheet": lambda cfg, args: datasheet.run(cfg, args.build),
    "corners": lambda cfg, args: print(cell.corners_table(cfg, args.build)),
    "histogram": lambda cfg, args: histogram.run(args.signoff, args.flavour, list(cfg.corners), args.target),
    "node": lambda cfg, args: probe.node(cfg, args.build, node_of(args)),
    "charges": lambda cfg, args: probe.charges(cfg, args.build, node_of(args), numbers(args.charges), **chosen(args)),
    "linear": lambda cfg, args: probe.linear(cfg, args.build, node_of(args), **chosen(args)),
    "ceiling": lambda cfg, args: ceiling.study(cfg, args.build, args.cell, args.corner),
    "ceiling-report": lambda cfg, args: ceiling.write_report(cfg, args.target, args.sources),
    "index": lambda cfg, args: index.write(args.target, args.sources),
    "edge-study": lambda cfg, args: print(report.edge_study_of(cfg, edge_folders(args.edge))),
    "map": lambda cfg, args: mapping.run(args.build, list(cfg.corners), cfg.paths, run_id(cfg),
                                         qa.pending_rows(qa.PENDING)),
    "paths": paths_run,
    "report": lambda cfg, args: print(report.build(args.build, args.signoff)),
    "job": lambda cfg, args: jobs.run(args.build, args.words, lambda: main(options(args) + args.words)),
    "jobs": lambda cfg, args: print(jobs.report(args.log, args.cores)),
}


def parser_of():
    parser = argparse.ArgumentParser(prog="amquell")
    parser.add_argument("--config", default="amquell.toml")
    parser.add_argument("--profile")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan")
    for name in ("states", "pins", "supply", "cell", "ceiling"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
    for name in ("sweep", "arc"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
        sub.add_argument("number", type=int)
    sub = commands.add_parser("playback")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("number", type=int)
    sub.add_argument("passed", type=int, metavar="pass")
    sub = commands.add_parser("grid")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("passed", type=int, metavar="pass")
    sub = commands.add_parser("point")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("number", type=int)
    sub.add_argument("--fanout", type=float, required=True, help="a whole number of INVx1 loads")
    sub.add_argument("--tau", type=float, required=True, help="pulse axis constant in ps")
    commands.add_parser("qa")
    commands.add_parser("datasheet")
    commands.add_parser("map")
    commands.add_parser("paths")
    commands.add_parser("summary")
    sub = commands.add_parser("node")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("--net", required=True)
    sub.add_argument("--state", required=True, help="every input, as 'A=0 B=1'")
    sub.add_argument("--strike", required=True, choices=("nmos_drain", "pmos_drain"))
    for name in ("charges", "linear"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
        sub.add_argument("--net", required=True)
        sub.add_argument("--state", required=True, help="every input, as 'A=0 B=1'")
        sub.add_argument("--strike", required=True, choices=("nmos_drain", "pmos_drain"))
        sub.add_argument("--output", help="the watched output; default the struck net or its first output")
        sub.add_argument("--pulse", help="pulse spec; default the one whose slowest constant is least")
        sub.add_argument("--fanouts", help="comma-separated; default the configuration's")
        sub.add_argument("--taus", help="comma-separated axis values in ps; default the spec's")
        if name == "charges":
            sub.add_argument("--charges", required=True, help="comma-separated charges in fC")
    sub = commands.add_parser("edges")
    sub.add_argument("corners", nargs="*", help="default every corner of the configuration")
    sub = commands.add_parser("ranges")
    sub.add_argument("flavours", nargs="*", help="R, L or SL; default every flavour of the configuration's cells")
    sub = commands.add_parser("range-ramp")
    sub.add_argument("flavour", choices=tuple(configuration.FLAVOURS))
    sub.add_argument("corner")
    sub.add_argument("--target", default="build/ranges", help="folder of the figure and table")
    commands.add_parser("range-table")
    sub = commands.add_parser("report")
    sub.add_argument("--signoff", help="report.json of a signoff run")
    commands.add_parser("corners")
    sub = commands.add_parser("histogram")
    sub.add_argument("--signoff", required=True, help="the folder of a signoff run, build/signoff/NAME")
    sub.add_argument("--flavour", required=True, choices=tuple(configuration.FLAVOURS))
    sub.add_argument("--target", default="build/histogram", help="folder of the image and table")
    sub = commands.add_parser("edge-study")
    sub.add_argument("--edge", action="append", required=True, help="NAME=FOLDER, the models folder of a signoff run")
    sub = commands.add_parser("job")
    sub.add_argument("words", nargs="+", metavar="command", help="an amquell command and its arguments, after --")
    sub = commands.add_parser("jobs")
    sub.add_argument("log", help="a job log such as build/jobs.log")
    sub.add_argument("--cores", type=int, help="default the most jobs open at once in the log")
    for name in ("merge-lib", "merge-csv", "merge-ser", "ceiling-report", "index"):
        sub = commands.add_parser(name)
        sub.add_argument("target")
        sub.add_argument("sources", nargs="+")
    return parser


def main(argv=None):
    args = parser_of().parse_args(argv)
    try:
        cfg = configuration.load(args.config, args.profile)
        if args.command not in WHOLE_BUILD:
            if args.cell not in cfg.cells:
                raise AmquellError(f"cell {args.cell} is not in the configuration")
            cfg.corner(args.corner)
        COMMANDS[args.command](cfg, args)
    except AmquellError as error:
        print(f"amquell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
