import math

import numpy as np
import pytest

from enstak import post

IF_HZ = 1.5e6
CLOCK_HZ = 804e6
AMPLITUDE = 20e-3
Q_GAIN_DB = 0.1
Q_PHASE_ERROR_DEG = 0.5
FOLLOWER_DB = -0.2
X_MEAN = 0.48


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_full_run(folder):
    t = np.linspace(0, 1.1667e-6, 11668)
    i = AMPLITUDE / 2 * np.cos(2 * np.pi * IF_HZ * t)
    q_amplitude = AMPLITUDE / 2 * 10 ** (Q_GAIN_DB / 20)
    q = q_amplitude * np.cos(2 * np.pi * IF_HZ * t + np.radians(90 + Q_PHASE_ERROR_DEG))
    load = i * 10 ** (-FOLLOWER_DB / 20)
    write_record(folder / "conversion_full.txt", {
        "time": t, "v(ifip)": 0.75 + i, "v(ifin)": 0.75 - i, "v(ifqp)": 0.75 + q, "v(ifqn)": 0.75 - q,
        "v(xdut.yip)": 1.3 + load, "v(xdut.yin)": 1.3 - load,
        "v(xdut.xcore.xp)": X_MEAN + 0.01 * np.cos(2 * np.pi * 2 * 402e6 * t),
        "v(xdut.xcore.xn)": X_MEAN - 0.01 * np.cos(2 * np.pi * 2 * 402e6 * t),
    })
    clock = 0.9 * np.sin(2 * np.pi * CLOCK_HZ * t)
    write_record(folder / "conversion_clock.txt", {"time": t, "v(xdut.xlo.clock)": clock, "v(xdut.xlo.clock_b)": -clock})


def run(name, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([name])
    printed = capsys.readouterr()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.out.splitlines()}
    return status, values, printed.err


def test_full_mode_figures(tmp_path, monkeypatch, capsys):
    """Catches the full-only bench reading another gain, an I/Q error off its record, or asking for a sniff run."""
    write_full_run(tmp_path)
    status, values, error = run("conversion_full", tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert values["cg_full_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 1e-3), abs=1e-3)
    assert values["cg_q_full_db"] == pytest.approx(values["cg_full_db"] + Q_GAIN_DB, abs=1e-3)
    assert values["iq_gain_error_db"] == pytest.approx(Q_GAIN_DB, abs=1e-3)
    assert values["iq_phase_error_deg"] == pytest.approx(Q_PHASE_ERROR_DEG, abs=0.01)
    assert values["follower_full_db"] == pytest.approx(FOLLOWER_DB, abs=1e-3)
    assert values["lo_duty_pct"] == pytest.approx(50, abs=0.5)
    assert values["x_mean_full_v"] == pytest.approx(X_MEAN, abs=1e-3)
    assert not any("sniff" in name for name in values)


def test_whole_bench_needs_its_sniff_run(tmp_path, monkeypatch, capsys):
    """Catches the two-mode bench passing on a record that holds the full run only."""
    write_full_run(tmp_path)
    status, _, error = run("conversion", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "conversion_sniff.txt: file is missing" in error


def test_full_mode_missing_clock(tmp_path, monkeypatch, capsys):
    """Catches a full-mode run judged without the squared LO it prints the duty of."""
    write_full_run(tmp_path)
    (tmp_path / "conversion_clock.txt").unlink()
    status, _, error = run("conversion_full", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "conversion_clock.txt: file is missing" in error


def test_full_mode_garbled_record(tmp_path, monkeypatch, capsys):
    """Catches a garbled row of the full-mode record read as a number."""
    write_full_run(tmp_path)
    path = tmp_path / "conversion_full.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    status, values, error = run("conversion_full", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "is not a number" in error
    assert "cg_full_db" not in values
