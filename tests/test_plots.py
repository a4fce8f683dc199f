import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plots.py")
CORNERS = ["tt", "ff_hot"]
CASES = ["precharge", "sample_0.5", "sample_0.9", "sample_1.3", "read_0.5", "read_0.9", "read_1.3"]
PLOTS = ["transfer_inl.png", "offset_spread.png", "noise.png", "loop_gain_tt.png", "loop_gain_ff_hot.png"]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(folder):
    spec = os.path.join(folder, "spec")
    rows = ["row,where,value,unit,netlist"]
    frequency = np.logspace(3, 10, 29)

    for corner in CORNERS:
        residual = [0.10, -0.05, -0.20, 0.05]
        lines = ["trim code 3, gain at 27 C and 1.8 V 4.0010", "level vin_V vout_V residual_mV"]
        for level, error in enumerate(residual):
            vin = 0.5 - 0.05 * level
            lines.append(f"{level} {vin:.5f} {0.5 + 4 * (0.5 - vin) + error / 1e3:.5f} {error:.3f}")
        write(os.path.join(spec, "inl", corner, "inl.txt"), "\n".join(lines) + "\n")
        rows.append(f"inl,{corner},0.2,mV,schematic")

        for sample, offsets in enumerate([(0.1, 0.3, 0.2, 0.4), (-0.5, 0.5, 0.0, 0.1)], start=1):
            lines = ["trim code 3, gains at 27 C and 1.8 V: 4.0 4.0 4.0 4.0",
                     "integrator compensated_mV uncompensated_mV"]
            lines += [f"{index} {value:.3f} {value * 20:.3f}" for index, value in enumerate(offsets)]
            write(os.path.join(spec, "offset", f"{corner}_sample_{sample}", "offsets.txt"), "\n".join(lines) + "\n")
            rows.append(f"offset_spread,{corner} sample {sample},{np.ptp(offsets):.3f},mV,schematic")

        for name in ("precharge_noise.dat", "sample_noise.dat"):
            lines = [" frequency        onoise_spectrum "]
            lines += [f" {f:.9e}  {1e-6 / np.sqrt(f):.9e} " for f in frequency]
            write(os.path.join(spec, "noise", f"{corner}_temp_105", name), "\n".join(lines) + "\n")
        rows.append(f"noise,{corner} temp=105,300.0,uV,schematic")

        for case in CASES:
            gain = 1000 / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e8)
            lines = [" frequency        loop_re          loop_im         "]
            lines += [f" {f:.9e}  {g.real:.9e} {g.imag:.9e} " for f, g in zip(frequency, gain)]
            write(os.path.join(spec, "stability", corner, case, "loop.dat"), "\n".join(lines) + "\n")
            rows.append(f"phase_margin,{corner},70.0,deg,schematic")

    write(os.path.join(spec, "values.csv"), "\n".join(rows) + "\n")
    return spec


def draw(folder, out):
    os.makedirs(out, exist_ok=True)
    return subprocess.run([sys.executable, SCRIPT, str(folder), "--run", "made-up run", "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def test_matplotlib_imports():
    import matplotlib.pyplot  # noqa: F401


def test_writes_every_plot(tmp_path):
    make_run(tmp_path / "run")
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = tmp_path / "out" / name
        assert path.is_file(), name
        assert 1000 < path.stat().st_size < 100_000, name


def test_missing_file_fails(tmp_path):
    spec = make_run(tmp_path / "run")
    os.remove(os.path.join(spec, "stability", "ff_hot", "read_1.3", "loop.dat"))
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "read_1.3" in result.stderr
    assert not os.listdir(tmp_path / "out")


def test_missing_corner_fails(tmp_path):
    spec = make_run(tmp_path / "run")
    os.rename(os.path.join(spec, "noise", "ff_hot_temp_105"), os.path.join(spec, "noise", "other"))
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "ff_hot" in result.stderr


def test_garbled_table_fails(tmp_path):
    spec = make_run(tmp_path / "run")
    path = os.path.join(spec, "noise", "tt_temp_105", "sample_noise.dat")
    with open(path) as handle:
        lines = handle.readlines()
    lines[5] = " 1.0e+04  garbage \n"
    write(path, "".join(lines))
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "sample_noise.dat line 6" in result.stderr


def test_truncated_offsets_fail(tmp_path):
    spec = make_run(tmp_path / "run")
    path = os.path.join(spec, "offset", "tt_sample_2", "offsets.txt")
    with open(path) as handle:
        lines = handle.readlines()
    write(path, "".join(lines[:-1]))
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "expected 4" in result.stderr


def test_spread_against_values_fails(tmp_path):
    spec = make_run(tmp_path / "run")
    path = os.path.join(spec, "values.csv")
    with open(path) as handle:
        text = handle.read()
    write(path, text.replace("offset_spread,tt sample 1,0.300", "offset_spread,tt sample 1,0.030"))
    result = draw(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "values.csv gives 0.03" in result.stderr


def test_empty_run_name_fails(tmp_path):
    make_run(tmp_path / "run")
    os.makedirs(tmp_path / "out")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "run"), "--run", " ", "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "run name" in result.stderr
