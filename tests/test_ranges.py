import numpy as np
import pytest

from benches.function_2r import judge
from measure import ranges
from measure.waveform import MeasurementError

VREF = 0.5
VTH = 1.25
# input below VREF in mV, one Read a slot: four fine, four coarse, four fine
STAIRCASE_MV = [1, 4, 7.5, 11, 13, 200, 110, 14, 11, 2, 5.5, 9]


def make_reads(levels_mv=STAIRCASE_MV, gain=4.0, offsets_mv=None):
    reads = []
    for number, level in enumerate(levels_mv):
        vin = VREF - level / 1e3
        vin_f = max(0.0, VREF - 16 * level / 1e3)
        fine_out = min(VREF + gain * (VREF - vin_f), 1.75)
        chosen = ranges.COARSE if fine_out > VTH else ranges.FINE
        drive = VREF - (vin if chosen == ranges.COARSE else vin_f)
        extra = (offsets_mv or {}).get(number, 0.0) / 1e3
        reads.append({"integrator": (number + 1) % 4, "start": 710.5e-9 + 200e-9 * number, "vref": VREF,
                      "vin": vin, "vin_f": vin_f, "vout_f": fine_out, "vth": VTH, "range": chosen,
                      "vout": VREF + gain * drive + extra})
    return reads


def test_staircase_ranges_and_ideal_errors():
    reads = make_reads()
    assert [read["range"] for read in reads] == ["fine"] * 4 + ["coarse"] * 4 + ["fine"] * 4
    assert np.max(np.abs(ranges.ideal_errors(reads))) < 1e-12
    planted = make_reads(offsets_mv={5: 3.0})
    errors = ranges.ideal_errors(planted)
    assert errors[5] == pytest.approx(3e-3) and abs(errors[4]) < 1e-12


def test_ideal_error_takes_the_input_of_the_named_range():
    reads = make_reads()
    reads[9]["range"] = ranges.COARSE
    # the fine output judged against the coarse line is off by 4 x 15 x 2 mV
    assert ranges.ideal_errors(reads)[9] == pytest.approx(4 * 15 * 2e-3, rel=1e-6)


def test_each_range_gets_its_own_line():
    reads = make_reads(gain=3.8)
    lines, residuals = ranges.range_fits(reads)
    assert lines["coarse"][0] == pytest.approx(3.8, rel=1e-6)
    assert lines["fine"][0] == pytest.approx(3.8, rel=1e-6)
    assert np.max(np.abs(residuals)) < 1e-9
    bent = make_reads(offsets_mv={9: 2.0})
    _, residuals = ranges.range_fits(bent)
    assert np.argmax(np.abs(residuals)) == 9
    assert 1e-3 < abs(residuals[9]) < 2e-3


def test_a_range_with_too_few_reads_fails():
    with pytest.raises(MeasurementError, match="coarse"):
        ranges.range_fits(make_reads([1, 4, 7.5, 11, 13, 2]))


def test_range_errors_only_beyond_the_comparator_budget():
    reads = make_reads()
    assert ranges.range_errors(reads) == []
    reads[3]["vout_f"] = VTH + 0.030
    reads[6]["vout_f"] = VTH - 0.030
    reads[10]["vout_f"] = VTH + 0.015
    assert ranges.range_errors(reads) == [3, 6]
    reads[10]["range"] = ranges.COARSE
    assert ranges.range_errors(reads) == [3, 6]


def test_recoveries_are_own_fine_reads_after_a_coarse_rotation():
    reads = make_reads()
    assert ranges.recoveries(reads) == [8, 9, 10, 11]


def test_alternating_ranges_give_no_recovery():
    alternating = make_reads([1, 200, 4, 150, 7, 120, 9, 180, 2, 190, 5, 160])
    assert [read["range"] for read in alternating][:4] == ["fine", "coarse", "fine", "coarse"]
    with pytest.raises(MeasurementError, match="0 fine Reads"):
        ranges.recoveries(alternating)


def test_range_changes_by_direction():
    changes = ranges.range_changes(make_reads())
    assert changes == {"fine_to_coarse": [4], "coarse_to_fine": [8]}
    with pytest.raises(MeasurementError, match="coarse to fine"):
        ranges.range_changes(make_reads([1, 4, 7.5, 11, 13, 200, 110, 14]))


def test_judge_picks_the_worst_of_each_group_in_either_order():
    for first, second in ((1.5, 3.5), (3.5, 1.5)):
        figures, _, _ = judge(make_reads(offsets_mv={8: first, 4: second}))
        assert figures["recoveries"] == 4
        assert figures["range_errors"] == 0
        assert 0.5 < figures["range_change_mv"] <= max(first, second)
        assert figures["error_mv"] == pytest.approx(max(first, second), rel=1e-6)
    figures, _, _ = judge(make_reads(offsets_mv={8: 2.0}))
    assert figures["coarse_to_fine_mv"] > figures["fine_to_coarse_mv"]
    assert figures["recovery_mv"] == pytest.approx(figures["coarse_to_fine_mv"])


def record(levels_mv=STAIRCASE_MV, vdd=1.8, strobes=1, rng_level=None):
    """A sampled record of the Reads of make_reads, with each ph_r, the strobe and rng."""
    reads = make_reads(levels_mv)
    time = np.arange(0, 710.5e-9 + 200e-9 * len(reads) + 160e-9, 0.5e-9)
    table = {"time": time, "vref": np.full(time.size, VREF), "vth": np.full(time.size, VTH)}
    for name in ("vout", "vsrc", "vsrc_f", "vout_f", "strobe", "rng"):
        table[name] = np.zeros(time.size)
    for k in range(4):
        table[f"ph_r{k}"] = np.zeros(time.size)
    for read in reads:
        start = read["start"]
        sample = (time >= start - 200e-9) & (time < start)
        table["vsrc"][sample] = read["vin"]
        table["vsrc_f"][sample] = read["vin_f"]
        slot = (time >= start) & (time < start + 200e-9)
        table[f"ph_r{read['integrator']}"][(time >= start) & (time < start + 190e-9)] = vdd
        table["vout"][slot] = read["vout"]
        table["vout_f"][slot] = read["vout_f"]
        for pulse in range(strobes):
            at = start + 25e-9 + 40e-9 * pulse
            table["strobe"][(time >= at) & (time < at + 25e-9)] = vdd
        level = vdd if read["range"] == ranges.COARSE else 0.0
        table["rng"][(time >= start + 50e-9) & (time < start + 250e-9)] = level if rng_level is None else rng_level
    return table


def test_range_reads_from_a_record():
    found = ranges.range_reads(record(), {k: f"ph_r{k}" for k in range(4)}, 1.8)
    expected = make_reads()
    assert len(found) == len(expected)
    for read, want in zip(found, expected):
        assert read["range"] == want["range"]
        assert read["vin_f"] == pytest.approx(want["vin_f"], abs=1e-9)
        assert read["vout_f"] == pytest.approx(want["vout_f"], abs=1e-9)
        assert read["strobe"] == pytest.approx(want["start"] + 25e-9, abs=0.5e-9)


def test_record_faults_fail():
    phases = {k: f"ph_r{k}" for k in range(4)}
    with pytest.raises(MeasurementError, match="strobes"):
        ranges.range_reads(record(strobes=2), phases, 1.8)
    with pytest.raises(MeasurementError, match="rng is"):
        ranges.range_reads(record(rng_level=0.9), phases, 1.8)
    broken = record()
    del broken["vsrc_f"]
    with pytest.raises(MeasurementError, match="vsrc_f"):
        ranges.range_reads(broken, phases, 1.8)


def test_deck_fine_source_is_the_amplified_coarse_source():
    import re
    from benches.function_2r import DECK
    from model.ranges import fine_input
    text = open(DECK).read()

    def levels(name):
        match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)$", text, re.MULTILINE | re.DOTALL)
        values = [float(word) for word in match.group(1).replace("+", " ").split()[1::2]]
        return values

    coarse, fine = levels("vinput"), levels("vinput_f")
    assert len(coarse) == len(fine) == 23
    for vin, vin_f in zip(coarse, fine):
        assert vin_f == pytest.approx(fine_input(vin), abs=1e-6)
    # four fine levels, four coarse and four fine against the 1.25 V threshold, each fine output at least 20 mV
    # from it over the gains of the corners
    steps = coarse[::2][:1] + coarse[2::2]
    for gain in (3.6, 4.0, 4.3):
        outputs = [0.5 + gain * (0.5 - fine_input(vin)) for vin in steps]
        ranges_seen = ["coarse" if output > 1.25 else "fine" for output in outputs]
        assert ranges_seen == ["fine"] * 4 + ["coarse"] * 4 + ["fine"] * 4
        assert min(abs(output - 1.25) for output in outputs) > 0.02
