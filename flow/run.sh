#!/usr/bin/env bash
# ============================================================================
# run.sh: wigmat_ctrl through the stock flow, and its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
current=""

case ${1:-} in
  "") ;;
  --write-current) current=$root/benches/include/logic_current.sp ;;
  *) echo "usage: bash flow/run.sh [--write-current]" >&2; exit 2 ;;
esac

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A corner_lib=(
  [slow]=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
  [typical]=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib
)
declare -A corner_rcx=(
  [slow]=$rules/rules.openrcx.sky130A.max.calibre
  [fast]=$rules/rules.openrcx.sky130A.min.calibre
  [typical]=$rules/rules.openrcx.sky130A.nom.calibre
)
for corner in slow fast typical; do
  [[ -f ${corner_lib[$corner]} ]] || fail "no Liberty ${corner_lib[$corner]}"
  [[ -f ${corner_rcx[$corner]} ]] || fail "no extraction rules ${corner_rcx[$corner]}"
done

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Two cores only, because other runs share the machine.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results figures
TIMEFORMAT='%R %U %S'
if ! { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/wigmat_ctrl/config.mk" \
         NUM_CORES=2 finish > flow.log 2>&1; } 2> flow_time.txt; then
  tail -n 30 flow.log >&2
  fail "the stock flow stopped; see $work/flow.log"
fi
read -r wall user system < flow_time.txt

# ----------------------------------------------------------------------------
# Timing, antennas and power of the final layout
# ----------------------------------------------------------------------------
mkdir -p figures
for corner in slow fast typical; do
  if ! WIGMAT_CORNER=$corner WIGMAT_OUT=$work/figures \
       WIGMAT_ODB=$work/results/sky130hd/wigmat_ctrl/base/6_final.odb \
       WIGMAT_LIB=${corner_lib[$corner]} WIGMAT_RCX=${corner_rcx[$corner]} \
       WIGMAT_SDC=$root/flow/wigmat_ctrl/constraint.sdc \
       openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "figures/$corner.log" 2>&1; then
    tail -n 30 "figures/$corner.log" >&2
    fail "the $corner analysis stopped; see $work/figures/$corner.log"
  fi
done

cd "$root"
python3 -m wigmat.flow "$work" --wall "$wall" --cpu "$(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')" \
  ${current:+--write-current "$current"}
