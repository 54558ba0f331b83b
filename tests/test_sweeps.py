import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sweeps  # noqa: E402


def test_figures_from_measures_and_echoes():
    text = "delay_ns = 1.25\nidda                =  -5.9e-06 from=  1.6e-07 to=  1.16e-06\nnode 0.5\nx = nan\n"
    values = sweeps.figures_of(text)
    assert values["delay_ns"] == 1.25
    assert values["idda"] == pytest.approx(-5.9e-6)
    assert "node" not in values
    assert values["x"] != values["x"]


def test_corner_from_folder_name():
    assert sweeps.corner_of("ss_1p32V_m40C_vin_fs_1", sweeps.CROSSED) == ("ss_1p32V_m40C", "vin_fs_1")
    assert sweeps.corner_of("ss_bcs_1p08V_m40C", sweeps.CROSSED) == ("ss_bcs_1p08V_m40C", "")
    with pytest.raises(sweeps.SweepError):
        sweeps.corner_of("tt_1p20V_27C", sweeps.CROSSED)


def test_worst_in_both_orders():
    assert sweeps.worst([1.1, 3.2, 2.0], 12) == 3.2
    assert sweeps.worst([3.2, 1.1, 2.0], 12) == 3.2
    assert sweeps.worst([-4.0, 3.0], None) == -4.0
    assert sweeps.worst([3.0, -4.0], None) == -4.0
    with pytest.raises(sweeps.SweepError):
        sweeps.worst([], 12)


def test_spread_of_a_known_set():
    mean, sigma = sweeps.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    assert sweeps.spread([-2.0, 2.0])[1] == pytest.approx(2 * 2 ** 0.5)
    with pytest.raises(sweeps.SweepError):
        sweeps.spread([1.0])


def test_missing_runs_fail(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.run_folders(tmp_path, "comparator")
