#!/usr/bin/env bash
# Installs what the build and the tests use on a fresh machine of the chip kind.
set -euo pipefail

missing=""
# pytest and matplotlib (datasheet plots) from Debian: its pip refuses to
# install into the system Python
for package in make python3 python3-pytest python3-matplotlib; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  apt-get update
  apt-get install -y --no-install-recommends $missing
fi

# Tools of the machine image, which no registry serves; a missing one fails here
for tool in signoff ngspice iverilog vvp yosys magic klayout openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow at ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
