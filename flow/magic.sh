#!/bin/sh
# Run a Magic Tcl script in batch with the sky130A set-up: magic.sh script.tcl
: "${PDK_ROOT:?PDK_ROOT is not set: point it at the directory holding sky130A}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "magic.sh: no $rc (is PDK_ROOT right?)" >&2; exit 2; }
exec magic -dnull -noconsole -rcfile "$rc" "$@" </dev/null
