#!/usr/bin/env bash
# Magic layout run for one cell
set -u
cell=${1:?usage: tools/run_magic.sh CELL}
root=$(cd "$(dirname "$0")/.." && pwd)
magicrc=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Refuse to start without the kit's Magic setup
if [ ! -f "$magicrc" ]; then
    echo "run_magic: no Magic setup for ihp-sg13g2 at '$magicrc' (check PDK_ROOT)" >&2
    exit 1
fi

mkdir -p "$root/build/log"
log=$root/build/log/$cell.magic
echo "run_magic: drawing $cell"
CELL=$cell magic -dnull -noconsole -rcfile "$magicrc" "$root/lib/layout.tcl" </dev/null >"$log.out" 2>"$log.err"
status=$?

# Magic reports most command errors on stderr and carries on, so any stderr line fails the run
if [ $status -ne 0 ] || [ -s "$log.err" ]; then
    echo "run_magic: $cell failed (exit $status):" >&2
    sed 's/^/  /' "$log.err" >&2
    exit 1
fi
grep '^slice:' "$log.out"
