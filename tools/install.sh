#!/usr/bin/env bash
# The one install step of nipmatchlna, used by `make test`, `make signoff` and .ci/run: installs what
# the project uses and is missing (Debian packages, then Python packages from PyPI), and fails, naming
# it, on a tool that no package of this project provides. Runs as root on a Debian machine; quick when
# everything is there already.
set -euo pipefail

missing=()
for tool in iverilog vvp make; do command -v "$tool" >/dev/null || missing+=("$tool"); done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install: Debian packages for: ${missing[*]}"
  apt-get update -qq
  apt-get install -y -qq iverilog make
fi

# tools that come with the machine's kit and sign-off set-up, not from a package of this project
for tool in ngspice signoff python3 klayout magic netgen yosys openroad; do
  command -v "$tool" >/dev/null || { echo "install: $tool is missing, and no package of this project provides it" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || { echo "install: no OpenROAD flow under FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "install: no ihp-sg13g2 kit under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
# the layout scripts and the rule script run in the kit's Python, which carries the klayout module
"${PYTHON_EXE:?install: PYTHON_EXE, the Python with the klayout module, is not set}" -c "import klayout.db" \
  || { echo "install: $PYTHON_EXE has no klayout module" >&2; exit 1; }

# Python packages that the measurement code, the rule script, the plots and the tests import
if ! python3 -c "import numpy, pytest, klayout.db, matplotlib" 2>/dev/null; then
  echo "install: pytest, numpy, klayout and matplotlib from PyPI"
  python3 -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib
fi
echo "install: done"
