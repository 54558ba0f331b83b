import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import dither_study  # noqa: E402
import model_run  # noqa: E402


@pytest.mark.parametrize("name", sorted(dither_study.VARIANTS))
def test_variant_changes_only_the_dither(tmp_path, name):
    original = model_run.LOGIC.read_text().splitlines()
    variant = dither_study.variant_logic(name, tmp_path).read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, variant) if old != new]
    assert len(original) == len(variant)
    assert len(changed) == (0 if name == "independent" else 1)
    for old, new in changed:
        assert old == dither_study.DITHER_LINE
        assert new == dither_study.VARIANTS[name][1]


def test_missing_dither_line_fails(tmp_path, monkeypatch):
    logic = tmp_path / "sar_logic.sv"
    logic.write_text("module sar_logic;\nendmodule\n")
    monkeypatch.setattr(model_run, "LOGIC", logic)
    with pytest.raises(model_run.ModelError):
        dither_study.variant_logic("none", tmp_path / "out")
