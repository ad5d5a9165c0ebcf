#!/usr/bin/env bash
# ==============================================================================
# run_crossings.sh  shortest block benches at the crossing corners
# ==============================================================================
# Usage: crossings/run_crossings.sh [JOBS]   (from the project's root)
# Each line below is one run with signoff sim, nominal devices (--samples 0),
# at its corner's own supply and temperature. Every result, failures too, goes
# into results/crossings.txt with its command.
set -uo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/crossings
mkdir -p "$out"

# ------------------------------------------------------------------------------
# Runs: bench, corner, supply, temperature
# ------------------------------------------------------------------------------
runs=()
for corner in "ss_low_cold 1.08 -40" "ff_low_hot 1.08 125" "ff_high_cold 1.32 -40" \
              "ss_high_hot 1.32 125" "ss_light_passives 1.08 -40" "ff_heavy_passives 1.32 125"; do
  for bench in snm write1 rowdec boost wdrv sa offset margin; do
    runs+=("$bench $corner")
  done
done
for corner in "ff_low_hot 1.08 125" "ss_high_hot 1.32 125" "ff_heavy_passives 1.32 125"; do
  runs+=("leakage $corner")
done
runs+=("pattern ss_low_hot 1.08 125")

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
one() {
  read -r bench corner vdd temp <<<"$1"
  local folder="$out/${bench}_${corner}"
  local command="signoff sim crossings/crossings.toml $bench --corner $corner --samples 0 --at vdd=$vdd --at temp=$temp -j 1 --out $folder"
  local log="$out/${bench}_${corner}.log"
  $command >"$log" 2>&1
  local status=$?
  {
    echo "== $command"
    echo "exit status $status"
    grep -E "^($bench |row |Error|SIGNOFF)" "$log" || tail -n 5 "$log"
    echo
  } >"$out/${bench}_${corner}.txt"
}
export -f one
export out

printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'one "$@"' _ {}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
{
  echo "Crossing runs of crossings/run_crossings.sh on revision $(git rev-parse --short HEAD 2>/dev/null || echo unknown),"
  echo "nominal devices. Cell, precharge, write driver, SA, column and tile are"
  echo "simulated from their extracted layouts, the rest from schematics."
  echo "Made with: crossings/run_crossings.sh $jobs"
  echo
  for run in "${runs[@]}"; do
    read -r bench corner _ <<<"$run"
    cat "$out/${bench}_${corner}.txt"
  done
} >results/crossings.txt
echo "results/crossings.txt written"
