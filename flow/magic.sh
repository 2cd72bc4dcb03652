#!/bin/sh
# Run a Magic Tcl script in batch with the sky130A set-up: magic.sh script.tcl
# File locking is off: parallel make steps read the same .mag at once, and a
# cell Magic opens read-only because another process holds its lock is written
# differently (lef write drops its header).
: "${PDK_ROOT:?PDK_ROOT is not set: point it at the directory holding sky130A}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "magic.sh: no $rc (is PDK_ROOT right?)" >&2; exit 2; }
[ -f "$1" ] || { echo "magic.sh: no script $1" >&2; exit 2; }
wrap=$(mktemp "${TMPDIR:-/tmp}/cedar_magic.XXXXXX.tcl") || exit 2
trap 'rm -f "$wrap"' EXIT
printf 'locking disable\nsource {%s}\n' "$(readlink -f "$1")" > "$wrap"
magic -dnull -noconsole -rcfile "$rc" "$wrap" </dev/null
