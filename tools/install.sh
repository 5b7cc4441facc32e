#!/usr/bin/env bash
# Install what the build and tests use
set -euo pipefail

# Check the EDA tools of the machine image
missing=""
for tool in ngspice xschem magic iverilog verilator yosys openroad signoff make; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "install: not on PATH:$missing (the EDA tools come with the machine image)" >&2
  exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "install: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "install: no stock OpenROAD flow under FLOW_HOME (${FLOW_HOME:-unset})" >&2; exit 1; }

# Install Debian packages
if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
  echo "install: Debian packages"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync >/dev/null
fi

# Install Python packages
echo "install: Python packages"
python3 -m pip install -q --disable-pip-version-check -r tools/requirements.txt
echo "install: done"
