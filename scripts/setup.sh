#!/usr/bin/env bash
# installs what the build, the tests and the benches use; safe to run again
set -euo pipefail

missing=()
for tool in ngspice xschem iverilog vvp yosys openroad klayout signoff; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: not on PATH: ${missing[*]} (they come with the machine image)" >&2
    exit 1
fi

need_apt=()
command -v tclsh >/dev/null || need_apt+=(tcl)
command -v make >/dev/null || need_apt+=(make)
if [ ${#need_apt[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${need_apt[@]}"
fi

python3 -c 'import numpy, scipy, pytest, matplotlib, cocotb' 2>/dev/null || python3 -m pip install -q numpy scipy pytest matplotlib 'cocotb==2.1.0'

mkdir -p "$HOME/.xschem"
