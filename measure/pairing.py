START_TOLERANCE_US = 1e-3


class CompareError(Exception):
    pass


def pair(cosimulated, transistor):
    """Each Read's output difference, co-simulated less transistor, in volts, after checking that both runs
    hold the same Reads of the same integrators at the same start."""
    code, first = cosimulated
    other_code, second = transistor
    if code != other_code:
        raise CompareError(f"trim code {code} in the co-simulated run, {other_code} in the transistor run")
    if len(first) != len(second):
        raise CompareError(f"{len(first)} Reads in the co-simulated run, {len(second)} in the transistor run")
    differences = []
    for one, two in zip(first, second):
        if one["integrator"] != two["integrator"]:
            raise CompareError(f"Read {one['read']} is of integrator {one['integrator']} in the co-simulated run "
                               f"and of integrator {two['integrator']} in the transistor run")
        if abs(one["start_us"] - two["start_us"]) > START_TOLERANCE_US + 1e-9:
            raise CompareError(f"Read {one['read']} starts at {one['start_us']:.4f} us in the co-simulated run "
                               f"and at {two['start_us']:.4f} us in the transistor run")
        differences.append(one["vout"] - two["vout"])
    return differences
