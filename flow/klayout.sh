#!/bin/sh
# Run KLayout with HOME a folder of its own, made for this run and removed
# after: KLayout reads ~/.klayout (macros, which -zz would run, plugins,
# libraries) and the ~/.local Python and Ruby paths, and -zz creates
# ~/.klayout/*. A run neither reads a user's set-up nor writes into HOME.
home=$(mktemp -d "${TMPDIR:-/tmp}/cedar_klayout.XXXXXX") || exit 2
trap 'rm -rf "$home"' EXIT
HOME=$home klayout "$@"
