#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh                 ORFS run of the logic and its figures
# ---------------------------------------------------------------------------
# The flow runs in the folder given, or else in the bench's folder under
# signoff, on NUM_CORES threads or every core.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
[ -n "$work" ] || { echo "run.sh: no work folder and no SIGNOFF_DIR" >&2; exit 2; }

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run.sh: no ORFS Makefile under FLOW_HOME" >&2; exit 1; }

# A stale result must never be read as this run's
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a long TMPDIR where TERM is unset
export TMPDIR=/tmp

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

TIMEFORMAT="%R %U %S"
status=0
{ time make -C "$work" -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES="${NUM_CORES:-$(nproc)}" finish \
      > "$work/flow.log" 2>&1 || status=$?; } 2> "$work/time.txt"

if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow stopped with exit $status, log in $work/flow.log" >&2
    exit 1
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

read -r wall user system < "$work/time.txt"
python3 "$root/flow/report.py" "$work"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(python3 -c "print(round($user + $system, 1))")"
