#!/usr/bin/env bash
# ==============================================================================
# setup.sh  --  Install and check the tools the project needs
# ==============================================================================
set -euo pipefail

# Debian packages
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v make  >/dev/null || missing+=(make)
if ((${#missing[@]})); then
    if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
    else
        echo "setup: install ${missing[*]}" >&2
        exit 1
    fi
fi

# Tools installed with the machine: the kit, the simulator, synthesis, sign-off
status=0
for tool in ngspice yosys iverilog vvp magic netgen openroad klayout signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH; it comes with the EDA image and is required" >&2
        status=1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "setup: the IHP SG13G2 kit is not under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2
    status=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: OpenROAD-flow-scripts is not under FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}" >&2
    status=1
fi
yosys -p 'help read_slang' >/dev/null 2>&1 || { echo "setup: yosys lacks read_slang" >&2; status=1; }
exit $status
