#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh   Debian and Python packages the project needs
# ----------------------------------------------------------------------------
set -euo pipefail

# tools installed with the machine, which no package provides
missing=""
for tool in signoff ngspice yosys magic netgen klayout openroad iverilog vvp; do
    command -v "$tool" >/dev/null || missing="$missing $tool"
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || missing="$missing sky130A-under-PDK_ROOT"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || missing="$missing OpenROAD-flow-scripts-under-FLOW_HOME"
if [ -n "$missing" ]; then
    echo "setup: not found:$missing" >&2
    exit 1
fi

# Debian packages
if [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync >/dev/null
else
    sudo apt-get update -qq
    sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync >/dev/null
fi

# Python packages
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
