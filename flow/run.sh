#!/bin/bash
set -euo pipefail

out=$(realpath "${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}")
root=$(realpath "$(dirname "$0")/..")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out"

# FLOW COPY
# The flow runs from a copy in the run folder. Only the platforms (570 MB)
# are linked, and the flow reads them without writing.
rm -rf "$out/orfs" "$out/work"
mkdir -p "$out/orfs"
cp -r "$FLOW_HOME/Makefile" "$FLOW_HOME/scripts" "$FLOW_HOME/util" "$out/orfs/"
ln -s "$FLOW_HOME/platforms" "$out/orfs/platforms"

# The flow's picture step wants a runtime folder, and would make one under /tmp.
export XDG_RUNTIME_DIR=$out/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

export SAWRX_ROOT=$root
export SAWRX_SDC=$root/flow/sawrx_wake.sdc
export NUM_CORES=${NUM_CORES:-2}
for tool in yosys openroad sta iverilog vvp python3; do
  command -v $tool > /dev/null || { echo "error: no $tool on PATH" >&2; exit 1; }
done
export YOSYS_EXE=$(command -v yosys) OPENROAD_EXE=$(command -v openroad) OPENSTA_EXE=$(command -v sta)
flow=(make -C "$out/orfs" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/work"
      FLOW_HOME="$out/orfs")
if ! "${flow[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "error: the flow failed, see $out/flow.log" >&2
  exit 1
fi

results=$out/work/results/ihp-sg13g2/sawrx_wake/base
logs=$out/work/logs/ihp-sg13g2/sawrx_wake/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [[ -s $file ]] || { echo "error: the flow left no $file" >&2; exit 1; }
done

# TIMING
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) file=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) file=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! RESULTS=$results LIBERTY_FILE=$file openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    echo "error: OpenSTA failed at $corner, see $out/sta_$corner.log" >&2
    exit 1
  fi
done

# GATE-LEVEL RESET TEST
# The cell models' specify blocks are left out, because Icarus refuses their
# edge-sensitive ifnone paths, so the netlist runs with zero delay.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if ! iverilog -g2012 -gno-specify -o "$out/reset_gate.vvp" -s sawrx_wake_reset "$cells/sg13g2_udp.v" \
    "$cells/sg13g2_stdcell.v" "$results/6_final.v" "$root/bench/logic/sawrx_wake_reset.sv" > "$out/iverilog_gate.log" 2>&1 \
  || ! (cd "$out" && vvp -n reset_gate.vvp > reset_gate.log 2>&1); then
  echo "error: the gate-level reset test did not run, see $out/iverilog_gate.log and $out/reset_gate.log" >&2
  exit 1
fi

cd "$root"
python3 -m sawrx_meas.flow --route "$logs/5_2_route.json" --reset "$out/reset_gate.log" --report "$logs/6_report.json" \
  "$out/sta_slow.log" "$out/sta_fast.log"
