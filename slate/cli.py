"""python -m slate characterize | write | install | sample-lib | unseen | searches | constraint-searches | budget | summary | corners | jobs | pending"""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from slate import config as configs
from slate import pending
from slate.characterize import ROOT, Tally, Worker, results_path, write_failure, write_results
from slate.errors import SlateError


def present_key(cell, corner):
    return f"slate:liberty:{cell}/{corner}/present"


def cores():
    """Cores this process may run on, which taskset or a container can make fewer than the machine's."""
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return os.cpu_count() or 1


def chosen(config, args):
    """The sessions of a configuration that --cells and --corners pick, in the configuration's order."""
    for name in (args.cells or []) + (args.corners or []):
        if name not in config.cells + config.corners:
            raise SlateError(f"{name} is not a cell or corner of {config.path}")
    work = [
        (corner, cell)
        for corner, cell in config.sessions
        if corner in (args.corners or config.corners) and cell in (args.cells or config.cells)
    ]
    if not work:
        raise SlateError(f"{config.path} runs none of {' '.join((args.cells or []) + (args.corners or []))} together")
    return work


def whole_corners(config, args, command):
    """The corners that --corners picks for a command that takes whole corners."""
    if args.cells:
        raise SlateError(f"{command} takes whole corners; --cells is not allowed")
    for name in args.corners or []:
        if name not in config.corners:
            raise SlateError(f"{name} is not a corner of {config.path}")
    return args.corners or config.corners


def characterize(args):
    config = configs.load(args.config)
    work = chosen(config, args)
    jobs = args.jobs or cores()
    tally = Tally()
    workers = {}
    for corner, cell in work:
        worker = workers[corner, cell] = Worker(config, corner, cell, tally=tally)
        try:
            worker.grid_planned = worker.grid_points()
        except Exception:
            pass  # the session meets the same fault when it starts, and is recorded as failed there
        tally.plan(worker.grid_planned)
    print(
        f"characterize {config.name}: {len(work)} session(s) on {jobs} worker(s), {tally.planned} points in their grid rounds",
        file=sys.stderr,
        flush=True,
    )

    def one(item):
        corner, cell = item
        try:
            results = workers[corner, cell].run()
            refinement = [
                f"{table['pin']} {table['pulse']} misses {miss['error'] * 1e12:.2f} ps at {miss['slew'] * 1e9:.4g} ns"
                for table in results["mpw"]
                for miss in table["refinement_misses"]
            ]
            refinement += [
                f"{table['key']} misses the midpoint {miss['slew'] * 1e9:.4g} ns of axis {miss['axis']} by more than "
                f"{miss['bound'] * 1e12:.2f} ps"
                for table in results.get("constraints", [])
                for miss in table["refinement_misses"]
            ]
            if refinement:
                raise SlateError(f"{cell} at {corner}: refinement ran out of additions: {'; '.join(refinement)}")
        except Exception as error:  # any crash must drop the old results too
            if not isinstance(error, SlateError):
                error = SlateError(f"{cell} at {corner}: {type(error).__name__}: {error}")
            write_failure(config.name, corner, cell, str(error))
            if config.name == "lib":
                pending.set_row(present_key(cell, corner), f"session failed: {error}")
            return f"FAILED {error}"
        path = write_results(results)
        session = results["sessions"][0]
        return f"{cell} {corner}: {session['transients']} transients, {session['core_seconds']:.1f} core-s -> {path.relative_to(ROOT)}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, work))
    for line in outcomes:
        print(line, file=sys.stderr)
    return 1 if any(line.startswith("FAILED") for line in outcomes) else 0


def write(args):
    from slate import liberty

    config = configs.load(args.config)
    target = liberty.library_folder(config.name, ROOT / "build" / "lib")
    for corner in whole_corners(config, args, "write"):
        folder = ROOT / "build" / "results" / config.name / corner
        present = sorted(path.stem for path in folder.glob("*.json") if not path.name.endswith(".failed.json"))
        if not present:
            raise SlateError(f"no results in {folder}; run characterize first")
        tables = {cell: config.constraint_keys(corner, cell) for cell in present}
        liberty.write(config.name, corner, results_dir=ROOT / "build" / "results", out_dir=target, only=present, constraints=tables, named_by=str(config.path), points=config.constraint_points, mpw_points=config.mpw_points)
        print(f"write {config.name} {corner}: {', '.join(present)} -> {(target / corner).relative_to(ROOT)}", file=sys.stderr)
    return 0


def install(args):
    """Copy a corner's libraries to lib/ when every session of it succeeded."""
    from slate import liberty

    config = configs.load(args.config)
    corners = whole_corners(config, args, "install")
    for corner in corners:
        if corner in config.cells_at:
            raise SlateError(
                f"{config.path} runs {len(config.cells_of(corner))} of its {len(config.cells)} cells at {corner}, "
                f"so installing {corner} would replace the whole library there; leave it out with --corners"
            )
    status = 0
    for corner in corners:
        here = config.cells_of(corner)
        failed = [cell for cell in here if not results_path(config.name, corner, cell).is_file()]
        if failed:
            print(f"install {corner}: lib/ left untouched, no results for {', '.join(failed)}", file=sys.stderr)
            status = 1
            continue
        built = liberty.library_folder(config.name, ROOT / "build" / "lib")
        target = ROOT / "lib"
        (target / corner).mkdir(parents=True, exist_ok=True)
        for old in (target / corner).glob("*.lib"):
            if old.stem not in here:
                old.unlink()
        for cell in here:
            shutil.copy(built / corner / f"{cell}.lib", target / corner / f"{cell}.lib")
            pending.remove_row(present_key(cell, corner))
        shutil.copy(built / f"slate_sg13g2_{corner}.lib", target / f"slate_sg13g2_{corner}.lib")
        print(f"install {corner}: {len(here)} cell(s) -> lib/", file=sys.stderr)
    return status


def corner_of(path):
    """The corner of a file of a library folder: its subfolder, or the corner in slate_sg13g2_CORNER.lib."""
    if len(path.parts) > 1:
        return path.parts[0]
    return path.stem.removeprefix("slate_sg13g2_")


def sample_lib(args):
    """Write a sample's cells, corners and tables from another configuration's results, and copy them to lib/NAME.

    Nothing is copied unless every file was written, and lib/NAME then holds
    exactly the files just written. With --corners only those corners are
    written and replaced, and the files of the others stay as they are.
    """
    from slate import liberty

    config = configs.load(args.config)
    source = args.results
    if config.name in (liberty.FULL, source):
        raise SlateError(f"sample-lib writes a sample from the results of another configuration, not {config.name} from {source}")
    corners = args.corners or list(config.corners)
    unknown = [corner for corner in corners if corner not in config.corners]
    if unknown:
        raise SlateError(f"{config.path} samples no corner {', '.join(unknown)}; its corners are {', '.join(config.corners)}")
    built = liberty.subset_folder(config.name, source)
    target = liberty.library_folder(config.name, ROOT / "lib")
    needed = [results_path(source, corner, cell, ROOT) for corner, cell in config.sessions if corner in corners]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        raise SlateError(f"{target.relative_to(ROOT)} left untouched, no results file {', '.join(missing)}")

    # build
    if built.exists():
        shutil.rmtree(built)
    for corner in [corner for corner in config.corners if corner in corners]:
        here = config.cells_of(corner)
        tables = {cell: config.constraint_keys(corner, cell) for cell in here}
        try:
            liberty.write(source, corner, results_dir=ROOT / "build" / "results", out_dir=built, only=here, constraints=tables, named_by=str(config.path), points=config.constraint_points, mpw_points=config.mpw_points)
        except SlateError as error:
            raise SlateError(f"{target.relative_to(ROOT)} left untouched: {error}") from None

    # install, dropping what the sample no longer names at the corners written
    written = {path.relative_to(built) for path in built.rglob("*.lib")}
    if target.exists():
        for old in target.rglob("*.lib"):
            name = old.relative_to(target)
            if name not in written and (args.corners is None or corner_of(name) in corners):
                old.unlink()
        for folder in sorted(target.iterdir()):
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
    for name in sorted(written):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(built / name, target / name)
    print(f"sample-lib {config.name} from {source}: {len(written)} file(s) -> {target.relative_to(ROOT)}", file=sys.stderr)
    return 0


def unseen(args):
    from slate import unseen as check

    config = configs.load(args.config)
    return check.main(config, jobs=args.jobs or cores(), sessions=chosen(config, args), leave=args.leave_out)


def searches(args):
    from slate import searches as compare

    config = configs.load(args.config)
    return compare.main(config, jobs=args.jobs or cores(), sessions=chosen(config, args))


def constraint_searches(args):
    from slate import constraint_searches as compare

    config = configs.load(args.config)
    return compare.main(config, jobs=args.jobs or cores(), sessions=chosen(config, args))


def budget(args):
    from slate import budget as counting

    return counting.main(configs.load(args.config))


def summary(args):
    from slate import summary as report

    config = configs.load(args.config)
    return report.main(config, corners=whole_corners(config, args, "summary"))


def corners(args):
    from slate import corners as table

    return table.main(configs.load(args.config))


def jobs(args):
    config = configs.load(args.config)
    for corner, cell in config.sessions:
        print(f"{sys.executable} -m slate characterize --config {args.config} --corners {corner} --cells {cell} --jobs 1")
    return 0


def study(args):
    from slate import study as convergence

    return convergence.main(jobs=args.jobs or cores())


def show_pending(args):
    rows = pending.read()
    for key, reason in rows:
        print(f"{key}  {reason}")
    gates = pending.gate_rows(rows)
    if gates:
        print(f"accuracy gate(s) on the pending list: {', '.join(key for key, _ in gates)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slate")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("characterize", characterize), ("write", write), ("install", install), ("unseen", unseen), ("searches", searches), ("constraint-searches", constraint_searches), ("budget", budget), ("summary", summary), ("corners", corners), ("jobs", jobs)):
        command = commands.add_parser(name)
        command.add_argument("--config", required=True)
        command.add_argument("--cells", nargs="*")
        command.add_argument("--corners", nargs="*")
        command.add_argument("--jobs", type=int, default=0)
        if name == "unseen":
            command.add_argument("--leave-out", action="store_true", help="leave a missing table out of the library and list it in signoff/pending, instead of failing")
        command.set_defaults(function=function)
    command = commands.add_parser("sample-lib")
    command.add_argument("--config", required=True)
    command.add_argument("--results", required=True)
    command.add_argument("--corners", nargs="*", help="write and replace only these corners of the sample")
    command.set_defaults(function=sample_lib)
    command = commands.add_parser("pending")
    command.set_defaults(function=show_pending)
    command = commands.add_parser("study", help="the convergence study of the step settings, into reports/study.md")
    command.add_argument("--jobs", type=int, default=0)
    command.set_defaults(function=study)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except SlateError as error:
        print(f"slate: {error}", file=sys.stderr)
        return 1
