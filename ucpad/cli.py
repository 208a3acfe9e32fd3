"""Command line: `ucpad extract|reduce|verify|assemble|all|report|figures|steps|paths|cases|profile|study`.

Each stage reads and writes under --build (default build/); `ucpad all` runs extract,
reduce, verify and assemble for the default cells. The stages of later issues (spef,
characterize, liberty) exit with an error that names their row on signoff/pending.
"""

from __future__ import annotations

import argparse
import io
import signal
import sys
from pathlib import Path

from . import kit as kitmod
from .errors import InputError, UcpadError

UNBUILT = {
    "spef": "unbuilt:release1:spef",
    "characterize": "unbuilt:release2:engine",
    "liberty": "unbuilt:release2:header",
}


def _cells(args) -> list[str]:
    return [kitmod.cell_name(c) for c in (args.cell or kitmod.DEFAULT_CELLS)]


def _runs_at_once(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value}: at least one run must go at once")
    return value


class Interrupted(BaseException):
    """SIGINT or SIGTERM, raised in the main thread. Every stage's with-blocks stop their
    runs and remove their new folders on the way out, as for any other failure."""

    def __init__(self, signum: int):
        super().__init__(signum)
        self.signum = signum


def _interrupt(signum, frame):
    # A second signal would break into the cleanup of the first, so later ones are ignored.
    for each in (signal.SIGINT, signal.SIGTERM):
        signal.signal(each, signal.SIG_IGN)
    raise Interrupted(signum)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ucpad", description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    sub = ap.add_subparsers(dest="stage", required=True)
    stages = {"extract": "kit", "reduce": "kit workers", "verify": "kit jobs",
              "assemble": "kit corner", "all": "kit corner jobs"}
    for name, options in stages.items():
        p = sub.add_parser(name)
        p.add_argument("--cell", action="append", help="cell (short or kit name); repeatable")
        p.add_argument("--kit", default=None, help="kit name (default $PDK, else sky130A)")
        if "corner" in options:
            p.add_argument("--corner", default=kitmod.DEFAULT_CORNER,
                           help="names the folder of the assembled netlist")
        if "workers" in options:
            p.add_argument("--jobs", type=_runs_at_once, default=None,
                           help="processes building candidate models at once (default: the "
                                "cores this process may use)")
        if "jobs" in options.split():
            p.add_argument("--jobs", type=_runs_at_once, default=None,
                           help="ngspice runs at once (default: the cores this process may use)")
        if name == "assemble":
            p.add_argument("--unproved", action="store_true",
                           help="do not read the step proof: every port net gets its Liao-Dai "
                                "model, and the steps bench refuses the netlist")
    p = sub.add_parser("report", help="write the committed reports/ files from a build")
    p.add_argument("--cell", action="append", help="cell (short or kit name); repeatable")
    p.add_argument("--reports", type=Path, default=None,
                   help="folder to write (default: the repository's reports/)")
    p.add_argument("--profile", action="store_true",
                   help="write only cost_profile.md and model_gaps.md, from the profile's "
                        "report.json, which must exist")
    p.add_argument("--study", action="store_true",
                   help="write only partitioning.md and partitioning.png, from the study's "
                        "report.json, which must exist")
    p = sub.add_parser("figures", help="release-1 figures of one pad (the signoff bench)")
    p.add_argument("--cell", required=True)
    p.add_argument("--netlist", default=None, help="default: $SIGNOFF_NETLIST")
    p.add_argument("--json", type=Path, default=None,
                   help="also write the figures and each port net's R, C and node counts, "
                        "as wired and full, to this file")
    p = sub.add_parser("steps", help="step-proof figures of one pad (the signoff bench)")
    p.add_argument("--cell", required=True)
    p.add_argument("--netlist", default=None, help="default: $SIGNOFF_NETLIST")
    p = sub.add_parser("paths", help="whole pad paths, assembled against full (the signoff bench)")
    p.add_argument("--cell", required=True)
    p.add_argument("--netlist", default=None, help="default: $SIGNOFF_NETLIST")
    p.add_argument("--header", default=None, help="default: $SIGNOFF_HEADER")
    p.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    p.add_argument("--jobs", type=_runs_at_once, default=None,
                   help="ngspice runs at once (default: the cores this process may use)")
    sub.add_parser("cases", help="the RC cases through the reduction (the signoff bench)")
    p = sub.add_parser("profile", help="ngspice's cost of one path edge on each netlist, and "
                                       "PAD's capacitance with and without the model-gap devices")
    p.add_argument("--jobs", type=_runs_at_once, default=None,
                   help="ngspice runs at once (default: every run of a pad)")
    p = sub.add_parser("study", help="every candidate partition of the PAD nets and two small "
                                     "nets against the full network, on the training set")
    p.add_argument("--kit", default=None, help="kit name (default $PDK, else sky130A)")
    p.add_argument("--jobs", type=_runs_at_once, default=None,
                   help="ngspice runs at once (default and most: the cores this process "
                        "may use)")
    for name in UNBUILT:
        sub.add_parser(name)
    args = ap.parse_args(argv)
    command = "python3 -m ucpad " + " ".join(sys.argv[1:] if argv is None else argv)

    # Progress lines go out one at a time into a pipe or a log file too, not a buffer at once.
    if isinstance(sys.stdout, io.TextIOWrapper):
        sys.stdout.reconfigure(line_buffering=True)

    # SIGTERM's own action ends Python at once, with no cleanup. A signal that the caller
    # ignores (a background job's SIGINT) stays ignored.
    handlers = {}
    for each in (signal.SIGINT, signal.SIGTERM):
        if signal.getsignal(each) is not signal.SIG_IGN:
            handlers[each] = signal.signal(each, _interrupt)
    try:
        return _stage(args, command)
    except Interrupted as exc:
        print(f"ucpad {args.stage}: interrupted ({signal.Signals(exc.signum).name})",
              file=sys.stderr)
        return 128 + exc.signum
    finally:
        for each, handler in handlers.items():
            signal.signal(each, handler)


def _stage(args, command: str) -> int:
    try:
        if args.build.exists() and not args.build.is_dir():
            raise InputError(f"build folder {args.build} is a file")
        if args.stage in UNBUILT:
            print(f"ucpad {args.stage}: not built yet (signoff/pending row "
                  f"{UNBUILT[args.stage]})", file=sys.stderr)
            return 2
        if args.stage in ("extract", "reduce", "verify", "assemble", "all", "study"):
            kitmod.kit(args.kit)
        if args.stage in ("extract", "all"):
            from .extract import main_extract
            main_extract(_cells(args), args.build, kit=args.kit, command=command)
        if args.stage in ("reduce", "all"):
            from .reduce import main_reduce
            from .verify.stage import workers_default
            main_reduce(_cells(args), args.build, kit=args.kit, command=command,
                        workers=args.jobs or workers_default())
        if args.stage in ("verify", "all"):
            from .verify.stage import main_verify
            main_verify(_cells(args), args.build, args.jobs, kit=args.kit, command=command)
        if args.stage in ("assemble", "all"):
            from .assemble import main_assemble
            main_assemble(_cells(args), args.build, args.corner, kit=args.kit,
                          proof=not getattr(args, "unproved", False), command=command)
        if args.stage == "report":
            from .reports import main_report
            if args.study:
                from .reports import write_study
                files = write_study(args.build, args.reports, command=command)
                print("report study: wrote " + ", ".join(str(p) for p in files))
                return 0
            main_report(_cells(args), args.build, args.reports, command=command,
                        profile_only=args.profile)
        if args.stage == "figures":
            from .figures import main_figures
            return main_figures(args.cell, args.netlist, args.build, json_path=args.json)
        if args.stage == "steps":
            from .verify.bench import main_steps
            return main_steps(args.cell, args.netlist, args.build)
        if args.stage == "paths":
            from .verify.paths import main_paths
            return main_paths(args.cell, args.build, args.netlist, args.header, args.dir,
                              args.jobs)
        if args.stage == "cases":
            from .cases import main_cases
            return main_cases(args.build)
        if args.stage == "profile":
            from .verify.profile import main_profile
            return main_profile(args.build, args.jobs, command=command)
        if args.stage == "study":
            from .verify.study import main_study
            return main_study(args.build, args.jobs, kit=args.kit, command=command)
    except UcpadError as exc:  # the project's own errors: one line; any other keeps its traceback
        print(f"ucpad {args.stage}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
