#!/usr/bin/env bash
# Installs what the build, the benches and the tests use, where it is missing.
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in ngspice xschem iverilog rsvg-convert; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    missing=("${missing[@]/rsvg-convert/librsvg2-bin}")
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" make patch rsync
fi
for tool in make patch; do
    command -v "$tool" >/dev/null || { apt-get update -qq; DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$tool"; }
done

# yosys must carry read_slang, and signoff is the machine's own sign-off command
for tool in yosys signoff magic openroad; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
yosys -p 'help read_slang' >/dev/null 2>&1 || { echo "setup: yosys has no read_slang" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow scripts under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }

python3 -c 'import numpy, pytest, matplotlib' 2>/dev/null || python3 -m pip install -q -r requirements.txt
