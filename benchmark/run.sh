#!/usr/bin/env bash
# Build time of out_pmos against Magic's device generator, and of single arrays of 100 to 2000 fingers
set -euo pipefail
cd "${BASH_SOURCE[0]%/*}/.."

repeats=${REPEATS:-5}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run the real interpreter, not a version manager's shim, which adds its own start-up
python=$(python3 -c 'import sys; print(sys.executable)')
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[[ -f $rcfile ]] || { echo "benchmark: no Magic start-up file at $rcfile" >&2; exit 1; }

# time one command repeatedly and keep the least wall time
best() {
  local least=
  for ((run = 0; run < repeats; run++)); do
    /usr/bin/time -f "%e" -o "$work/time" "$@" >"$work/out" 2>&1 || { cat "$work/out" >&2; exit 1; }
    local seconds
    seconds=$(<"$work/time")
    if [[ -z $least ]] || (( $(echo "$seconds < $least" | bc) )); then
      least=$seconds
    fi
  done
  echo "$least"
}

cd "$work"
magic_start=$(best magic -dnull -noconsole -rcfile "$rcfile" "$OLDPWD/benchmark/magic_start.tcl")
magic_draw=$(best magic -dnull -noconsole -rcfile "$rcfile" "$OLDPWD/benchmark/magic_pfet.tcl")
cd "$OLDPWD"
export PYTHONPATH=.
python_start=$(best "$python" -c 'import tritile.cells')
tritile_build=$(best "$python" -m tritile build out_pmos --out "$work/build")

echo "least wall time of $repeats runs, in s"
printf '%-44s %6s\n' "Magic, start-up only" "$magic_start"
printf '%-44s %6s\n' "Magic, start-up and pfet_g5v0d10v5 nf=168" "$magic_draw"
printf '%-44s %6s\n' "Python, start-up and import of tritile" "$python_start"
printf '%-44s %6s\n' "tritile build out_pmos" "$tritile_build"
echo "ratio of whole runs: $(echo "scale=2; $magic_draw / $tritile_build" | bc)"
echo "ratio net of start-up: $(echo "scale=2; ($magic_draw - $magic_start) / ($tritile_build - $python_start)" | bc)"

for fingers in 100 500 2000; do
  seconds=$(best "$python" benchmark/array.py "$fingers" "$work/build")
  printf '%-44s %6s\n' "tritile pmos of $fingers fingers" "$seconds"
  "$python" benchmark/array.py "$fingers" "$work/build"
done
