#!/bin/sh
# Runs each block's shortest bench at the crossings of crossings/crossings.toml and writes doc/crossings.rst.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
out=build/crossings
mkdir -p "$out"

benches="ref tuneconv integ detector pd"
corners="ss_cold_high ff_hot_low ss_passive_low ff_passive_high"
failed=0

for corner in $corners; do
    for bench in $benches; do
        log="$out/$bench.$corner.log"
        if signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 > "$log" 2>&1; then
            echo "pass" > "$log.status"
        else
            echo "exit $?" > "$log.status"
            failed=1
        fi
    done
done

# record
{
    echo "Crossings"
    echo "========="
    echo
    echo "Written by crossings/run.sh (make crossings) from the schematic. Each block's shortest bench ran once at each crossing of the specification's ranges, as defined in crossings/crossings.toml, with no mismatch. The lines below are the figures and row verdicts that signoff sim printed, failures included."
    echo
    echo ".. list-table::"
    echo "   :header-rows: 1"
    echo
    echo "   * - Corner"
    echo "     - Process, supply, temperature, passives"
    echo "   * - ss_cold_high"
    echo "     - ss, 1.32 V, -40 C, res and cap typical"
    echo "   * - ff_hot_low"
    echo "     - ff, 1.08 V, 85 C, res and cap typical"
    echo "   * - ss_passive_low"
    echo "     - ss, 1.2 V, 27 C, res and cap at their low ends (bcs)"
    echo "   * - ff_passive_high"
    echo "     - ff, 1.2 V, 27 C, res and cap at their high ends (wcs)"

    # every row missed or not measured, in one list ahead of the details
    echo
    echo "Rows missed"
    echo "-----------"
    echo
    misses=$(cat "$out"/*.log | grep -E "^row [^,]*, (missed|not measured)")
    if [ -n "$misses" ]; then
        echo "$misses" | sed 's/^row /- /'
    else
        echo "None."
    fi
    for corner in $corners; do
        echo
        echo "$corner"
        echo "$corner" | sed 's/./-/g'
        for bench in $benches; do
            log="$out/$bench.$corner.log"
            echo
            echo "$bench ($(cat "$log.status")):"
            echo
            echo "::"
            echo
            lines=$(grep -E "^($bench $corner:|row )" "$log")
            [ -n "$lines" ] || lines=$(tail -n 3 "$log")
            echo "$lines" | sed 's/^/   /'
        done
    done
} > doc/crossings.rst

exit $failed
