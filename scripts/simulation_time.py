import argparse
import os
import re
import sys

SAMPLE = re.compile(r"^(.+)_sample_\d+$")


class TimeError(Exception):
    pass


def tool_seconds(folder):
    """Seconds of every tool run in one run folder, each from its .cmd file to the last write of its log.

    signoff writes the .cmd file as it starts a tool and the tool writes its log until it ends, so a run that
    waited for a core counts its wait too."""
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise TimeError(f"cannot read {folder}: {error}") from error
    commands = [name for name in names if name.endswith(".log.cmd")]
    if not commands:
        raise TimeError(f"{folder} holds no tool run")
    total = 0.0
    for name in commands:
        command = os.path.join(folder, name)
        log = command[:-len(".cmd")]
        try:
            with open(command) as handle:
                line = handle.read().strip()
            started = os.stat(command).st_mtime
            ended = os.stat(log).st_mtime
        except OSError as error:
            raise TimeError(f"cannot read the run {command}: {error}") from error
        if not line.startswith("cd ") or " && " not in line:
            raise TimeError(f"{command} holds no command line")
        if ended < started:
            raise TimeError(f"{log} ends before its command was written")
        total += ended - started
    return total


def corner_of(run):
    """The corner of a run folder, tt_sample_3 giving tt."""
    match = SAMPLE.match(run)
    return match.group(1) if match else run


def configuration_times(folder):
    """{(bench, corner): [seconds of each run, or None where a run cannot be read]} of one configuration's
    run folder, and the reasons of the runs that cannot be read."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise TimeError(f"{spec} is missing")
    times, problems = {}, []
    bench_times(spec, "", times, problems)
    if not times:
        raise TimeError(f"{spec} holds no bench run")

    # a planted fault reruns its rows in a run folder of its own
    faults = os.path.join(folder, "faults")
    for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
        rerun = os.path.join(faults, fault, "run", "spec")
        if os.path.isdir(rerun):
            bench_times(rerun, f"fault {fault}: ", times, problems)
    return times, problems


def bench_times(spec, label, times, problems):
    """Add the seconds of every bench run under one spec folder to times, keyed by labelled bench and corner."""
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            path = os.path.join(spec, bench, run)
            if not os.path.isdir(path):
                continue
            try:
                seconds = tool_seconds(path)
            except TimeError as error:
                seconds = None
                problems.append(str(error))
            times.setdefault((label + bench, corner_of(run)), []).append(seconds)


def table(root, names):
    """The lines of the time table of every named configuration under root, and whether every entry was read."""
    lines = ["| configuration | bench | corner | runs | seconds |", "|---|---|---|---|---|"]
    complete, total, counted = True, 0.0, 0
    for name in names:
        try:
            times, problems = configuration_times(os.path.join(root, name))
        except TimeError as error:
            lines.append(f"| {name} | | | | missing ({error}) |")
            complete = False
            continue
        subtotal = 0.0
        for (bench, corner), runs in sorted(times.items()):
            if any(seconds is None for seconds in runs):
                lines.append(f"| {name} | {bench} | {corner} | {len(runs)} | missing |")
                complete = False
                continue
            seconds = sum(runs)
            subtotal += seconds
            counted += len(runs)
            lines.append(f"| {name} | {bench} | {corner} | {len(runs)} | {seconds:.0f} |")
        lines.append(f"| {name} | all | | {sum(len(runs) for runs in times.values())} | {subtotal:.0f} |")
        total += subtotal
        for problem in problems:
            lines.append(f"unread run: {problem}")
    lines.append(f"| every configuration | all | | {counted} | {total:.0f} |")
    if not complete:
        lines.append("the sum leaves out every entry marked missing")
    return lines, complete


def main(arguments):
    parser = argparse.ArgumentParser(prog="scripts.simulation_time",
                                     description="simulation time of each bench and corner of finished signoff runs")
    parser.add_argument("root", help="the folder that holds one run folder a configuration (build/signoff)")
    parser.add_argument("names", nargs="+", help="the configurations, as named in signoff/")
    options = parser.parse_args(arguments)
    if not os.path.isdir(options.root):
        print(f"simulation_time: {options.root} is missing", file=sys.stderr)
        return 1
    lines, complete = table(options.root, options.names)
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
