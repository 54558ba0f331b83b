import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_top_level_is_what_its_generator_writes():
    result = subprocess.run([sys.executable, "scripts/netlist_top.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_every_control_line_reaches_a_half():
    text = (ROOT / "cells" / "intsplitsar.spice").read_text().replace("\n+ ", " ")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("xa ", "xb ", "alogic "))}
    for half in "ab":
        ports = lines[f"x{half}"]
        assert ports[9:124] == [f"c{half}{k}" for k in range(115)]
    outputs = " ".join(lines["alogic"])
    assert "ca0_d ]" in outputs and "dout_valid_d dout9_d" in outputs
