import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stress_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "top_switch_overstressed.spice"
NAMES = ["time", "v(tp)", "v(tn)", "v(vcm)", "v(tswd)", "v(tswb)", "v(vdd)", "v(xtop.boost)", "v(xtop.gate)", "v(xtop.mid)"]


def waveforms(rows):
    return "\n".join([" ".join(NAMES)] + [" ".join(f"{value:.6e}" for value in row) for row in rows])


def cell():
    return stress_figures.devices((ROOT / "cells" / "top_switch.spice").read_text())


def test_every_device_of_the_cell_is_found():
    ports, found = cell()
    assert ports == ["tp", "tn", "vcm", "tsw", "tswb", "vdd", "vss"]
    names = [name for name, _ in found]
    assert {"xpc", "xpg", "xnc", "xnd", "xtp", "xtn", "xcb"} <= set(names)
    assert dict(found)["xpg"] == ["gate", "tswb", "boost", "boost"]
    assert not any(name.startswith("cw") for name in names)


def test_known_levels_and_worst_in_both_orders():
    ports, found = cell()
    # tp, tn, vcm, tswd, tswb, vdd, boost, gate, mid
    quiet = [0.5, 0.5, 0.5, 1.2, 0.0, 1.2, 1.2, 1.2, 0.9]
    lifted = [0.5, 0.5, 0.5, 1.2, 0.0, 1.2, 1.7, 1.6, 0.9]
    for rows in ([[0.0, *quiet], [1e-9, *lifted]], [[0.0, *lifted], [1e-9, *quiet]]):
        worst = stress_figures.stress(stress_figures.read_waveforms(waveforms(rows)), ports, found)
        assert worst["xpg"] == pytest.approx(1.7)
        assert worst["xtp"] == pytest.approx(1.6)
        assert worst["xnd"] == pytest.approx(0.9)
        assert max(worst.values()) == pytest.approx(1.7)


def test_missing_node_and_garbled_line_fail():
    ports, found = cell()
    text = waveforms([[0.0, 0.5, 0.5, 0.5, 1.2, 0.0, 1.2, 1.2, 1.2, 0.9]])
    with pytest.raises(stress_figures.StressError):
        stress_figures.stress(stress_figures.read_waveforms(text.replace("v(xtop.mid)", "v(xtop.other)")), ports, found)
    with pytest.raises(stress_figures.StressError):
        stress_figures.read_waveforms(text + "\n1e-9 0.5 0.5")
    with pytest.raises(stress_figures.StressError):
        stress_figures.read_waveforms(text.replace("1.200000e+00", "x", 1))
    with pytest.raises(stress_figures.StressError):
        stress_figures.devices("* nothing here\n")


def stress_run(tmp_path, top_switch):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    project = tmp_path / "project"
    for folder in ("cells", "benches", "signoff", "scripts", "tests"):
        shutil.copytree(ROOT / folder, project / folder)
    shutil.copytree(ROOT / "build" / "layout", project / "build" / "layout")
    (project / "cells" / "top_switch.spice").write_text(top_switch)
    out = tmp_path / "out"
    subprocess.run(["signoff", "sim", "signoff/intsplitsar.toml", "stress", "--corner", "ff_1p32V_85C",
                    "--at", "vdd=1.32", "--out", str(out)], cwd=project, capture_output=True, text=True, timeout=600)
    runs = list(out.glob("spec/stress/*"))
    assert len(runs) == 1, f"no single run under {out}"
    text = "".join(path.read_text(errors="replace") for path in runs[0].glob("*.log"))
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}, text


def test_overstressed_booster_reads_its_known_level(tmp_path):
    values, _ = stress_run(tmp_path, CASE.read_text())
    assert values["gate_v"] == pytest.approx(1.685, abs=0.01)
    assert values["xpg_v"] == pytest.approx(1.69, abs=0.03)
    assert values["voltage_v"] >= values["gate_v"]
    assert values["voltage_v"] > 1.65


def test_booster_without_its_inner_node_gives_no_figure(tmp_path):
    values, text = stress_run(tmp_path, CASE.read_text().replace("boost", "lift"))
    assert "voltage_v" not in values, text[-2000:]
