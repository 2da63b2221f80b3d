#!/usr/bin/env bash
# Installs what the benches and tests use, and stops with a clear error where something can't be installed.
set -euo pipefail

apt_packages=()
command -v ngspice >/dev/null || apt_packages+=(ngspice)
command -v make >/dev/null || apt_packages+=(make)
command -v python3 >/dev/null || apt_packages+=(python3 python3-numpy)
command -v iverilog >/dev/null || apt_packages+=(iverilog)
if ((${#apt_packages[@]})); then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${apt_packages[@]}"
fi
python3 -c "import numpy" 2>/dev/null || python3 -m pip install --quiet numpy
python3 -c "import scipy" 2>/dev/null || python3 -m pip install --quiet scipy
python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install --quiet klayout
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

if ! command -v signoff >/dev/null; then
    echo "setup: the sign-off command 'signoff' is not on PATH; it comes with the machine and can't be installed here" >&2
    exit 1
fi
if [ ! -f "${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ]; then
    echo "setup: the IHP SG13G2 kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi
if [ ! -d "${FLOW_HOME:-/nonexistent}/platforms/ihp-sg13g2" ]; then
    echo "setup: OpenROAD-flow-scripts with the ihp-sg13g2 platform is not under FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 1
fi
for tool in openroad yosys timeout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; the trim controller's flow needs it" >&2; exit 1; }
done
ngspice --version | head -n 2 | tail -n 1
python3 -c "import numpy; print('numpy', numpy.__version__)"
python3 -c "import scipy; print('scipy', scipy.__version__)"
iverilog -V 2>&1 | sed -n 1p
python3 -c "import klayout; print('klayout', klayout.__version__)"
python3 -c "import matplotlib; print('matplotlib', matplotlib.__version__)"
