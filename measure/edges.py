import bisect
from collections import Counter

import numpy as np

from measure.waveform import MeasurementError, crossings, value_at

PHASES = tuple(f"ph_{kind}{k}" for kind in "srdp" for k in range(4))
DIRECTIONS = {"rise": +1, "fall": -1}


def read_reference(path, phases=PHASES):
    """The RTL's phase edges as csi_sequencer_edges prints them: the release of reset in ns, every phase's level
    there, the time of every rising clock edge after it, and each phase edge as (phase, direction, clock edge)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the RTL edge list {path}: {error}") from error

    release = None
    levels = {}
    clocks = []
    edges = []
    end = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path} line {number}"
        if end is not None:
            raise MeasurementError(f"{where}: '{line.strip()}' after the closing line")
        try:
            if words[0] == "release" and len(words) == 2 and release is None:
                release = float(words[1]) * 1e-9
            elif words[0] == "level" and len(words) == 3 and words[1] in phases and words[2] in ("0", "1"):
                if words[1] in levels:
                    raise MeasurementError(f"{where}: a second level for {words[1]}")
                levels[words[1]] = int(words[2])
            elif words[0] == "clock" and len(words) == 3 and int(words[1]) == len(clocks) + 1:
                instant = float(words[2]) * 1e-9
                if clocks and instant <= clocks[-1]:
                    raise MeasurementError(f"{where}: clock edge {words[1]} does not follow the one before")
                clocks.append(instant)
            elif words[0] in DIRECTIONS and len(words) == 3 and words[2] in phases:
                edge = int(words[1])
                if edge != len(clocks) or edge < 1:
                    raise MeasurementError(f"{where}: an edge on clock edge {edge} under clock edge {len(clocks)}")
                edges.append((words[2], words[0], edge))
            elif words[0] == "end" and len(words) == 2:
                end = int(words[1])
            else:
                raise MeasurementError(f"{where}: cannot read '{line.strip()}'")
        except ValueError as error:
            raise MeasurementError(f"{where}: cannot read '{line.strip()}'") from error

    if release is None:
        raise MeasurementError(f"{path} gives no release of reset")
    missing = [phase for phase in phases if phase not in levels]
    if missing:
        raise MeasurementError(f"{path} gives no level for {', '.join(missing)}")
    if end is None or end != len(clocks) or not clocks:
        raise MeasurementError(f"{path} is cut short: {len(clocks)} clock edges, closing line {end}")
    if clocks[0] <= release:
        raise MeasurementError(f"{path}: clock edge 1 comes before the release of reset")
    return {"release": release, "levels": levels, "clocks": clocks, "edges": edges}


def phase_edges(time, values, level):
    """Every crossing of level, as (time, 'rise' or 'fall'), in time order."""
    found = [(instant, "rise") for instant in crossings(time, values, level, +1)]
    found += [(instant, "fall") for instant in crossings(time, values, level, -1)]
    return sorted(found)


def compare(table, reference, vdd, phases=PHASES, tolerance_s=1e-9):
    """The transistor record against the RTL's edge list, from the release of reset to the end of the record.

    table holds time, clk, rst_n and every phase. Each phase crossing of vdd/2 after the release is assigned to
    the latest rising clock crossing before it (edge 0 lies between the release and the first clock edge, where
    the RTL moves nothing). A phase whose level at the release differs from the RTL's counts as one wrong edge.
    """
    for name in ("time", "clk", "rst_n") + tuple(phases):
        if name not in table:
            raise MeasurementError(f"the record lacks {name}")
    time = table["time"]
    level = vdd / 2

    releases = crossings(time, table["rst_n"], level, +1)
    if len(releases) != 1:
        raise MeasurementError(f"rst_n rises {len(releases)} times in the record, expected once")
    release = releases[0]
    if abs(release - reference["release"]) > tolerance_s:
        raise MeasurementError(f"reset is released at {release * 1e9:.3f} ns in the record and at "
                               f"{reference['release'] * 1e9:.3f} ns in the RTL run")

    clocks = [instant for instant in crossings(time, table["clk"], level, +1) if instant > release]
    if len(clocks) != len(reference["clocks"]):
        raise MeasurementError(f"{len(clocks)} clock edges after reset in the record, "
                               f"{len(reference['clocks'])} in the RTL run")
    for number, (recorded, listed) in enumerate(zip(clocks, reference["clocks"]), 1):
        if abs(recorded - listed) > tolerance_s:
            raise MeasurementError(f"clock edge {number} is at {recorded * 1e9:.3f} ns in the record and at "
                                   f"{listed * 1e9:.3f} ns in the RTL run")

    wrong = []
    recorded_edges = []
    for phase in phases:
        start = int(value_at(time, table[phase], release) > level)
        if start != reference["levels"][phase]:
            wrong.append(f"{phase} is {start} at the release, the RTL has {reference['levels'][phase]}")
        for instant, direction in phase_edges(time, table[phase], level):
            if instant > release:
                recorded_edges.append((phase, direction, bisect.bisect_left(clocks, instant), instant))

    recorded = Counter((phase, direction, edge) for phase, direction, edge, _ in recorded_edges)
    expected = Counter(reference["edges"])
    for (phase, direction, edge), count in sorted((recorded - expected).items()):
        wrong += [f"{phase} {direction} on clock edge {edge}, not in the RTL"] * count
    for (phase, direction, edge), count in sorted((expected - recorded).items()):
        wrong += [f"{phase} {direction} on clock edge {edge} missing"] * count

    by_clock = {}
    delays = {"rise": [], "fall": []}
    for _, direction, edge, instant in recorded_edges:
        if edge >= 1:
            by_clock.setdefault(edge, []).append(instant)
            delays[direction].append(instant - clocks[edge - 1])
    if not by_clock:
        raise MeasurementError("no phase moves on any clock edge after reset")
    skew = max(max(times) - min(times) for times in by_clock.values())

    return {
        "wrong_edges": len(wrong),
        "wrong": wrong,
        "skew_s": float(skew),
        "delay_s": float(np.mean(delays["rise"] + delays["fall"])),
        "delay_rise_s": float(np.mean(delays["rise"])) if delays["rise"] else float("nan"),
        "delay_fall_s": float(np.mean(delays["fall"])) if delays["fall"] else float("nan"),
        "edges": len(recorded_edges),
        "window_s": (release, float(time[-1])),
        "clock_edges": len(clocks),
    }
