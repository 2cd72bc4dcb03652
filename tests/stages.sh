#!/bin/sh
# Time each stage of the build and checks on this machine, one stage after the
# other (each stage still runs its own steps in parallel), from a clean build/.
# For the README's table: taskset -c 0,1 tests/stages.sh
# Prints "stage <name> <seconds> s" per stage, then the checks' last line.
cd "$(dirname "$0")/.." || exit 2
J=$(nproc)
for stage in layout drc lvs pex sim measure margins liberty lef pinaccess damage; do
    t0=$(date +%s)
    make -k -j"$J" "$stage" > "build/stage_$stage.log" 2>&1 || echo "stage $stage had failures (build/stage_$stage.log)"
    echo "stage $stage $(( $(date +%s) - t0 )) s"
done
t0=$(date +%s)
make -j"$J" test > build/stage_test.log 2>&1
echo "stage rest-of-test $(( $(date +%s) - t0 )) s"
tail -1 build/stage_test.log
