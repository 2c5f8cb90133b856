import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_corner_outside_signoff_fails():
    with pytest.raises(spice.SimulationError):
        spice.Corner({})


def test_corner_with_a_missing_header_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "25"}
    with pytest.raises(spice.SimulationError):
        spice.Corner(env)


def test_figures_are_read_from_echo_lines(tmp_path):
    run = spice.Run(tmp_path, "noise\nfmax_ghz = 8.75\nbeta = -2.5e-1\nnot a figure = x\n")
    assert run.figures() == {"fmax_ghz": 8.75, "beta": -0.25}
    with pytest.raises(spice.SimulationError):
        run.figure("fmin_ghz")


def test_table_with_a_time_column_per_vector(tmp_path):
    (tmp_path / "out.txt").write_text("0 1 0 3\n1e-12 2 1e-12 4\n")
    table = spice.Run(tmp_path, "").table("out.txt", ["a", "b"])
    assert np.allclose(table["time"], [0, 1e-12])
    assert np.allclose(table["a"], [1, 2])
    assert np.allclose(table["b"], [3, 4])


def test_table_with_one_time_column(tmp_path):
    (tmp_path / "out.txt").write_text("0 1 3\n1e-12 2 4\n")
    table = spice.Run(tmp_path, "").table("out.txt", ["a", "b"])
    assert np.allclose(table["b"], [3, 4])


def test_table_with_the_wrong_width_fails(tmp_path):
    (tmp_path / "out.txt").write_text("0 1 3 5 6 7\n")
    with pytest.raises(spice.SimulationError):
        spice.Run(tmp_path, "").table("out.txt", ["a", "b"])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "out.txt").write_text("0 1 3\n1e-12 nan 4\n")
    with pytest.raises(spice.SimulationError):
        spice.Run(tmp_path, "").table("out.txt", ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Run(tmp_path, "").table("out.txt", ["a"])
