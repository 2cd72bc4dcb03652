#!/bin/sh
# Run a Magic Tcl script in batch with the kit's set-up: magic.sh script.tcl
# File locking is off: parallel make steps read the same .mag at once, and a
# cell Magic opens read-only because another process holds its lock is written
# differently (lef write drops its header).
here=$(dirname "$(readlink -f "$0")")
rc=$(tclsh "$here/../tech/kit.tcl" 'libs.tech/magic/{PDK}.magicrc') || exit 2
[ -f "$1" ] || { echo "magic.sh: no script $1" >&2; exit 2; }
wrap=$(mktemp "${TMPDIR:-/tmp}/cedar_magic.XXXXXX.tcl") || exit 2
trap 'rm -f "$wrap"' EXIT
printf 'locking disable\nsource {%s}\n' "$(readlink -f "$1")" > "$wrap"
magic -dnull -noconsole -rcfile "$rc" "$wrap" </dev/null
