#!/bin/sh
# Starts the KLayout application with the dovetail PCell library loaded; every argument goes
# on to klayout, so `tools/klayout.sh -e` edits a new layout and `tools/klayout.sh -b -r X.py`
# runs a script in batch mode.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)

# The application embeds a Python of its own, which cannot load the packages of the build's
# venv, so make klayout-venv builds one for that version alone.
site=$(ls -d "$root"/.venv-klayout/lib/python3.*/site-packages 2>/dev/null | head -n 1)
if [ -z "$site" ] || [ ! -f "$root/.venv-klayout/.done" ]; then
    echo "klayout.sh: $root/.venv-klayout is missing or unfinished; run make klayout-venv" >&2
    exit 1
fi
command -v klayout >/dev/null 2>&1 || { echo "klayout.sh: no klayout on PATH" >&2; exit 1; }

# KLAYOUT_PYTHONPATH goes ahead of the application's own packages, where PYTHONPATH does not,
# so the venv's numpy is the one imported.
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export KLAYOUT_PYTHONPATH="$root:$site${KLAYOUT_PYTHONPATH:+:$KLAYOUT_PYTHONPATH}"
exec klayout -rm "$root/dovetail/pcells/library.py" "$@"
