from measure.waveform import MeasurementError, crossings


def switch_opens(time, gate, gate_b, level, after):
    """When a transmission gate is open: the later of its NMOS gate falling and its PMOS gate rising through level."""
    falls = [t for t in crossings(time, gate, level, -1) if t >= after]
    rises = [t for t in crossings(time, gate_b, level, +1) if t >= after]
    if not falls or not rises:
        raise MeasurementError(f"no opening edge after {after:.4g} s")
    return max(falls[0], rises[0])


def switch_closes(time, gate, gate_b, level, after):
    """When a transmission gate starts to conduct: the earlier of its NMOS gate rising and its PMOS gate falling."""
    rises = [t for t in crossings(time, gate, level, +1) if t >= after]
    falls = [t for t in crossings(time, gate_b, level, -1) if t >= after]
    if not rises or not falls:
        raise MeasurementError(f"no closing edge after {after:.4g} s")
    return min(rises[0], falls[0])


def precharge_gaps(table, prefix, vdd):
    """For each end of Precharge in the record: the gap from SW5/SW7/SW8 opening to SW2/SW3 closing,
    and the settling time from SW2/SW3 closing to SW1 closing, in seconds."""
    time = table["time"]
    columns = {name: f"{prefix}{name}" for name in ("s58", "s58_b", "s23", "s23_b", "s1", "s1_b")}
    for column in columns.values():
        if column not in table:
            raise MeasurementError(f"the record lacks {column}")
    level = vdd / 2
    results = []
    for end in crossings(time, table[columns["s58"]], level, -1):
        opened = switch_opens(time, table[columns["s58"]], table[columns["s58_b"]], level, end - 1e-9)
        # SW2 and SW3 are open through all of Precharge, so a closing edge that comes early is still found
        closed = switch_closes(time, table[columns["s23"]], table[columns["s23_b"]], level, end - 100e-9)
        sampled = switch_closes(time, table[columns["s1"]], table[columns["s1_b"]], level, closed)
        results.append((closed - opened, sampled - closed))
    if not results:
        raise MeasurementError(f"{prefix}: no end of Precharge in the record")
    return results
