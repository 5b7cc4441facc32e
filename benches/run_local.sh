#!/usr/bin/env bash
# Run a command bench at one corner outside signoff, with mismatch where SEED is set
set -euo pipefail
corner=${1:?usage: run_local.sh CORNER COMMAND...}
shift
root=$(cd "$(dirname "$0")/.." && pwd)
script=$(basename "${2:-$1}" .py)
seed=${SEED:-}
work=$root/build/local/$corner/$script${3:+_$3}${seed:+_seed$seed}
mkdir -p "$work"

# Write the corner header and the cells, the ring as extracted from its layout
"$root/benches/corner_header.sh" "$corner" $seed > "$work/header.spice"
extracted=$root/build/layout/ring.spice
if [ ! -s "$extracted" ]; then
  echo "run_local: no $extracted (make layout)" >&2
  exit 1
fi
for cell in "$root"/build/xschem/*.spice; do
  [ "$(basename "$cell")" = ring.spice ] || cat "$cell"
done > "$work/cells.spice"
cat "$extracted" >> "$work/cells.spice"

export SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_DIR=$work
export SIGNOFF_CORNER=$corner SIGNOFF_SEED=$seed

# Pick model bins by finger width, as the kit's own spinit does
mkdir -p "$work/spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/spice/.spiceinit"
export SPICE_USERINIT_DIR=$work/spice
SIGNOFF_VDD=$(sed -n 's/^\.param vdd=//p' "$work/header.spice")
SIGNOFF_TEMP=$(sed -n 's/^\.temp //p' "$work/header.spice")
export SIGNOFF_VDD SIGNOFF_TEMP
echo "run_local: $corner in $work" >&2
cd "$root"
exec "$@"
