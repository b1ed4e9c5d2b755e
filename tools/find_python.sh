#!/bin/sh
# Prints the path of a Python interpreter of the version given (such as 3.12), as a fresh machine
# of the project's kind has it: on PATH as pythonX.Y, or under pyenv's root in versions/X.Y.*.
# Exits 1 with a message naming both places when there is none.
set -eu
version=${1:?usage: tools/find_python.sh X.Y}
case $version in
    [0-9].[0-9]|[0-9].[0-9][0-9]) ;;
    *) echo "find_python: '$version' is not a version such as 3.12" >&2; exit 1 ;;
esac
# pyenv's shims put pythonX.Y on PATH for every version it holds, but a shim of a version that
# is not pyenv's global one exits 127, so a candidate counts only when it runs
works() {
    [ -n "$1" ] && "$1" -c 'import sys; sys.exit(0)' >/dev/null 2>&1
}
found=$(command -v "python$version" 2>/dev/null || true)
if works "$found"; then
    echo "$found"
    exit 0
fi
root=${PYENV_ROOT:-}
if [ -z "$root" ] && command -v pyenv >/dev/null 2>&1; then
    root=$(pyenv root 2>/dev/null || true)
    # pyenv root falls back on HOME, which CI empties; the pyenv on PATH knows its own root
    if [ ! -d "$root/versions" ]; then
        root=$(dirname "$(dirname "$(readlink -f "$(command -v pyenv)")")")
    fi
fi
if [ -n "$root" ]; then
    found=$(ls -d "$root"/versions/"$version".*/bin/"python$version" 2>/dev/null | sort -V | tail -n 1)
    if works "$found"; then
        echo "$found"
        exit 0
    fi
fi
echo "find_python: no Python $version: neither python$version on PATH nor ${root:-pyenv's root}/versions/$version.*/bin/python$version" >&2
exit 1
