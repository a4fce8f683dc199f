import os
import tomllib

from benches import function_2r, stability

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def benches(name):
    with open(os.path.join(ROOT, "signoff", f"{name}.toml"), "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}


def test_bacsint_rows_stand_for_the_two_range_op_amp():
    # bacsint_2r.toml leaves phase margin and noise to bacsint's rows, which is only true at one bias point
    assert stability.UNIT_CURRENT == function_2r.UNIT_CURRENT
    own = benches("bacsint")
    assert own["stability"]["command"] == "python3 -m benches.stability"
    assert own["noise"]["command"] == "python3 -m benches.noise"
    assert not {"stability_2r", "noise_2r"} & set(benches("bacsint_2r"))
