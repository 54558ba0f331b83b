#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make g++ rsync patch >/dev/null
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# the layout script runs in the kit's python, which has the klayout module
layout_python="${PYTHON_EXE:-/opt/eda/bin/python3}"
"$layout_python" -m pip install -q --disable-pip-version-check gdstk

for tool in ngspice verilator iverilog yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
