#!/usr/bin/env bash
# installs what the project runs on a fresh machine: Debian and Python packages, and checks the EDA tools
set -euo pipefail

if ! command -v make >/dev/null || ! command -v patch >/dev/null; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
fi

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib

# tools of the machine that no registry serves
missing=""
for tool in ngspice magic netgen signoff verilator iverilog vvp; do
  command -v "$tool" >/dev/null || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "Error: missing EDA tools:$missing (the project needs ngspice 45, Magic, netgen, Verilator, Icarus Verilog, signoff and the sky130A PDK)" >&2
  exit 1
fi
if [ ! -f "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "Error: the sky130A PDK is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
  exit 1
fi
