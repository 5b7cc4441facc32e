#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corners=${CORNERS:-"ss_cold ff_hot_low ss_passlow ff_passhigh"}
decks=${DECKS:-"cp phases pfd divider"}
summary=$root/build/crossings/summary.txt
mkdir -p "$root/build/crossings"
: > "$summary"
status=0

for corner in $corners; do
  for deck in $decks; do
    work=$root/build/crossings/$corner/$deck
    mkdir -p "$work"
    "$root/benches/corner_header.sh" "$corner" > "$work/header.spice"
    cat "$root"/build/xschem/*.spice > "$work/cells.spice"
    cp "$root/benches/$deck.sp" "$work/"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
    echo "crossings: $deck at $corner" >&2

    # Run the deck and keep its figures
    if (cd "$work" && ngspice -b "$deck.sp" > run.log 2>&1); then
      result=pass
    else
      result=FAIL
      status=1
    fi
    echo "== $corner $deck $result" >> "$summary"
    grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' "$work/run.log" >> "$summary" || true
  done
done

echo "crossings: results in $summary" >&2
exit $status
