import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench_run(tmp_path, schematic):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    project = tmp_path / "project"
    for folder in ("cells", "benches", "signoff", "tests"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "cells" / "msb_array.spice").write_text(schematic)
    out = tmp_path / "out"
    subprocess.run(["signoff", "sim", "signoff/msb_array.toml", "msb_array", "--schematic", "--corner", "tt_1p20V_27C",
                    "--out", str(out)], cwd=project, capture_output=True, text=True, timeout=600)
    logs = list(out.glob("spec/msb_array/*/run.log"))
    assert len(logs) == 1, f"no single run log under {out}"
    text = logs[0].read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def schematic():
    return (ROOT / "cells" / "msb_array.spice").read_text()


def widened(unit):
    # 9.55 um instead of 9.505 um is 0.94 % more capacitance, 0.91 % above the new mean
    text, count = re.subn(rf"(?m)^({unit} \S+ \S+ cap_cmim) w=9.505u l=9.505u", r"\1 w=9.55u l=9.55u", schematic())
    assert count == 1
    return text


def test_equal_units_read_no_spread(tmp_path):
    values = bench_run(tmp_path, schematic())
    assert values["unit_spread_pct"] < 0.001
    assert values["top_mismatch_pct"] < 0.001
    assert values["unit_mean_ff"] == pytest.approx(137.0, rel=0.01)


@pytest.mark.parametrize("unit", ["xcp5", "xcn12"])
def test_one_larger_unit_on_either_side(tmp_path, unit):
    values = bench_run(tmp_path, widened(unit))
    assert values["unit_spread_pct"] == pytest.approx(0.91, abs=0.05)
    assert values["top_mismatch_pct"] == pytest.approx(0.94 / 16, abs=0.01)


def test_missing_unit_reads_far_past_the_row(tmp_path):
    text, count = re.subn(r"(?m)^xcn3 .*\n", "", schematic())
    assert count == 1
    values = bench_run(tmp_path, text)
    assert values["unit_spread_pct"] > 90
