import os

import pytest

from benches import rotation, trim
from benches.spice import analysis_temperatures, run
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim_gains code 3 : 4.40 4.42 4.38 4.40
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim_gains code 4 : 4.10 4.12 4.08 4.10
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim_gains code 5 : 3.80 3.82 3.78 3.80
trim_chosen 4
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


def test_parse_reads_every_code_and_the_choice():
    gains, chosen = trim.parse(LOG, 4)
    assert chosen == 4
    assert sorted(gains) == [3, 4, 5]
    assert gains[5] == [3.80, 3.82, 3.78, 3.80]


def test_parse_refuses_a_choice_that_is_not_nearest():
    with pytest.raises(MeasurementError):
        trim.parse(LOG.replace("trim_chosen 4", "trim_chosen 5"), 4)
    with pytest.raises(MeasurementError):
        trim.parse(LOG.replace("trim_chosen 4", "trim_chosen 3"), 4)


def test_nearest_code_in_both_orders():
    assert trim.nearest_code({2: [4.3], 6: [3.9]}) == 6
    assert trim.nearest_code({2: [3.9], 6: [4.3]}) == 2
    assert trim.nearest_code({1: [3.7, 4.1], 0: [4.5, 4.3]}) == 1


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("trim_chosen 4\n", ""),
    lambda text: text.replace("trim_chosen 4", "trim_chosen 6"),
    lambda text: text.replace("4.12", "4.1x2"),
    lambda text: text.replace("3.78 3.80\n", "3.78\n"),
    lambda text: text.replace("code 5", "code 9"),
    lambda text: text.replace("4.08", "-4.08"),
    lambda text: "",
])
def test_parse_fails_on_a_damaged_log(damage):
    with pytest.raises(MeasurementError):
        trim.parse(damage(LOG), 4)


def test_gain_spread_is_range_over_mean():
    assert trim.gain_spread_pct([4.0, 4.1, 3.9, 4.0]) == pytest.approx(5.0)
    assert trim.gain_spread_pct([3.9, 4.0, 4.0, 4.1]) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        trim.gain_spread_pct([4.0])


def test_analysis_temperatures_in_order():
    assert analysis_temperatures(LOG) == [27, 27, 27, -40]
    with pytest.raises(MeasurementError):
        analysis_temperatures("Doing analysis at TEMP = hot and TNOM = 27\n")


def test_rotation_slots():
    # integrator 1 precharges first, then 2, 3 and 0
    assert rotation.read_instant(1, 0) == pytest.approx(860e-9)
    assert rotation.read_instant(0, 0) == pytest.approx(1460e-9)
    assert rotation.read_instant(1, 1) == pytest.approx(1660e-9)
    assert rotation.slot_start(rotation.sample_slot(2)) == pytest.approx(710e-9)
    lines = rotation.phase_sources(2, "_2")
    sample = next(line for line in lines if line.startswith("vph_s_2 "))
    precharge = next(line for line in lines if line.startswith("vph_p_2 "))
    assert "pulse(0 {supply} 7.1e-07 " in sample
    assert "pulse(0 {comp*supply} 5.1e-07 2e-10 2e-10 1.498e-07 8e-07)" in precharge


def test_search_in_ngspice_picks_the_nearest_code(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no kit models in the toy\n")
    deck = f"""toy trim search
.include {header}
.include {os.path.join(CASES, 'toy_trim_cells.spice')}
{trim.circuit((1,))}
.control
set num_threads=1
{chr(10).join(trim.search((1,), 3))}
.endc
.end
"""
    log = run(deck, "trim", str(tmp_path), [])
    gains, chosen = trim.parse(log, 1)

    # gain 5.3 - 0.3 code: 4.4 at code 3, predicted code 3.89, then code 4 is run beside it
    assert sorted(gains) == [3, 4]
    assert gains[3][0] == pytest.approx(4.4, abs=1e-3)
    assert gains[4][0] == pytest.approx(4.1, abs=1e-3)
    assert chosen == 4


def test_a_code_echoed_twice_fails():
    with pytest.raises(MeasurementError):
        trim.parse_gains(LOG + "trim_gains code 4 : 4.1 4.1 4.1 4.1\n", 4)


def test_temperatures_of_the_trim_and_the_measurement():
    gains, _ = trim.parse(LOG, 4)
    trim.check_temperatures(LOG, gains, -40, 1)
    with pytest.raises(MeasurementError):
        trim.check_temperatures(LOG, gains, 105, 1)
    with pytest.raises(MeasurementError):
        trim.check_temperatures(LOG, gains, -40, 2)


def toy_search(tmp_path, cells, start=trim.NOMINAL_CODE):
    header = tmp_path / "header.spice"
    header.write_text("* no kit models in the toy\n")
    deck = f"""toy trim search
.include {header}
.include {os.path.join(CASES, cells)}
{trim.circuit((1,))}
.control
set num_threads=1
{chr(10).join(trim.search((1,), start))}
.endc
.end
"""
    return trim.parse(run(deck, "trim", str(tmp_path), []), 1)


def test_search_returns_to_the_start_when_its_neighbour_is_farther(tmp_path):
    # gain 5.5 - 0.45 code: 4.15 at code 3 and 3.70 at code 4, neither within 0.12 of 4
    gains, chosen = toy_search(tmp_path, "toy_trim_steep_cells.spice")
    assert sorted(gains) == [3, 4]
    assert gains[4][0] == pytest.approx(3.70, abs=1e-3)
    assert chosen == 3


def test_search_walks_from_another_start(tmp_path):
    # gain 5.3 - 0.3 code from code 6: 3.5, then the predicted code 5 at 3.8, then code 4 at 4.1
    gains, chosen = toy_search(tmp_path, "toy_trim_cells.spice", start=6)
    assert sorted(gains) == [4, 5, 6]
    assert chosen == 4


def bracket_log(gains, chosen):
    lines = [f"trim_gains code {code} : {gain}" for code, gain in gains.items()]
    return "\n".join(lines + [f"trim_chosen {chosen}", ""])


@pytest.mark.parametrize("gains, chosen", [
    ({3: 4.05}, 3),
    ({3: 3.95}, 3),
    ({3: 4.2, 4: 3.7}, 3),
    ({4: 3.7, 3: 4.2}, 3),
    ({3: 3.2, 1: 4.16, 2: 3.6}, 1),
    ({3: 4.9, 7: 4.3}, 7),
    ({0: 3.8}, 0),
])
def test_a_choice_that_is_proved_nearest_passes(gains, chosen):
    assert trim.parse(bracket_log(gains, chosen), 1)[1] == chosen


@pytest.mark.parametrize("gains, chosen", [
    ({3: 4.2}, 3),
    ({3: 3.8}, 3),
    ({3: 4.4, 4: 4.15}, 4),
    ({3: 4.2, 4: 4.3}, 3),
    ({3: 3.6, 1: 4.2}, 1),
])
def test_a_choice_without_its_neighbour_or_against_the_trend_fails(gains, chosen):
    with pytest.raises(MeasurementError):
        trim.parse(bracket_log(gains, chosen), 1)


def test_search_starts_at_the_code_of_its_process(monkeypatch):
    assert trim.start_code("ss") == 1 and trim.start_code("ff") == 6
    assert trim.start_code("tt") == 3 and trim.start_code("") == 3
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert trim.search((0, 1, 2, 3))[0] == "set code = 1"
    assert trim.search((0, 1, 2, 3), start=3)[0] == "set code = 3"
    monkeypatch.delenv("SIGNOFF_PROCESS")
    assert trim.search((0, 1, 2, 3))[0] == "set code = 3"
