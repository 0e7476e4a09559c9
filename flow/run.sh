#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh                 ORFS run of the logic and its figures
# ---------------------------------------------------------------------------
# The flow runs in the folder given, or else in build/flow, on NUM_CORES
# threads or at most four. The count is taken from the machine and not from
# nproc, which follows the OMP_NUM_THREADS of one core that signoff sets:
# the flow is CI's longest serial run, and its router is threaded.
#
# The folder keeps its stages between runs, as make does. It is emptied
# when the flow's inputs differ from those of its last finished run, and
# ORFS's own make then redoes each stage older than the one before it.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

for tool in make yosys openroad klayout python3 sha256sum; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run.sh: no ORFS Makefile under FLOW_HOME" >&2; exit 1; }

# Every file that config.mk names, and the platform's path
inputs=$( { ls "$root"/rtl/*.sv | grep -v '/ikadro_cosim\.sv$'
            echo "$root/flow/config.mk" "$root/flow/ikadro_logic.sdc" \
                 "$root/flow/fastroute.tcl" "$root/flow/corners.tcl"; } | tr ' ' '\n')
stamp=$( { echo "$FLOW_HOME"; for f in $inputs; do sha256sum < "$f"; done; } | sha256sum | cut -c1-16)

if [ ! -f "$work/inputs.sha" ] || [ "$(cat "$work/inputs.sha")" != "$stamp" ]; then
    rm -rf "$work"
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -f "$work/inputs.sha"

online=$(getconf _NPROCESSORS_ONLN)
threads=$(( online < 4 ? online : 4 ))

# Yosys's abc hangs with a long TMPDIR where TERM is unset
export TMPDIR=/tmp

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

TIMEFORMAT="%R %U %S"
status=0
{ time make -C "$work" -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES="${NUM_CORES:-$threads}" finish \
      > "$work/flow.log" 2>&1 || status=$?; } 2> "$work/time.txt"

if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow stopped with exit $status, log in $work/flow.log" >&2
    exit 1
fi
echo "$stamp" > "$work/inputs.sha"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

read -r wall user system < "$work/time.txt"
python3 "$root/flow/report.py" "$work"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(python3 -c "print(round($user + $system, 1))")"
