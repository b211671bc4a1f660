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

# time one command repeatedly; keep the least wall time and the least time that it prints for its drawing
best() {
  local least= least_drawn=
  for ((run = 0; run < repeats; run++)); do
    /usr/bin/time -f "%e" -o "$work/time" "$@" >"$work/out" 2>&1 || { cat "$work/out" >&2; exit 1; }
    local seconds drawn
    seconds=$(<"$work/time")
    drawn=$(sed -n 's/^drawn in \([0-9.]*\) s$/\1/p' "$work/out")
    if [[ -z $least ]] || (( $(echo "$seconds < $least" | bc) )); then
      least=$seconds
    fi
    if [[ -n $drawn ]] && { [[ -z $least_drawn ]] || (( $(echo "$drawn < $least_drawn" | bc) )); }; then
      least_drawn=$drawn
    fi
  done
  echo "$least ${least_drawn:--}"
}

row() {
  printf '| %s | %s | %s |\n' "$1" $2
}

cd "$work"
read -r magic_start _ < <(best magic -dnull -noconsole -rcfile "$rcfile" "$OLDPWD/benchmark/magic_start.tcl")
read -r magic_whole magic_drawn < <(best magic -dnull -noconsole -rcfile "$rcfile" "$OLDPWD/benchmark/magic_pfet.tcl")
cd "$OLDPWD"
export PYTHONPATH=.
read -r python_start _ < <(best "$python" -c 'import tritile.cells')
read -r tritile_whole tritile_drawn < <(best "$python" benchmark/build.py out_pmos "$work/build")

# a run that printed no drawing time did not draw
for drawn in "$magic_drawn" "$tritile_drawn"; do
  [[ $drawn != - ]] || { echo "benchmark: a drawing run printed no time; see $work/out" >&2; cat "$work/out" >&2; exit 1; }
done

echo "least of $repeats runs, in s"
echo "| run | whole run | drawing and writing |"
echo "|---|---|---|"
row "Magic, start-up only" "$magic_start -"
row "Magic, pfet_g5v0d10v5 of 90 fingers of 49 um with its guard ring" "$magic_whole $magic_drawn"
row "Python, start-up and import of tritile" "$python_start -"
row "tritile, out_pmos" "$tritile_whole $tritile_drawn"
for fingers in 100 500 2000; do
  read -r whole drawn < <(best "$python" benchmark/build.py "$fingers" "$work/build")
  row "tritile, PMOS of $fingers fingers" "$whole $drawn"
done
echo "out_pmos against Magic's device: $(echo "scale=1; $magic_whole / $tritile_whole" | bc) times faster in whole runs," \
     "$(echo "scale=1; $magic_drawn / $tritile_drawn" | bc) times in drawing and writing"
