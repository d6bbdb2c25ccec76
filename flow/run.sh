#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for tool in make yosys openroad sta python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no flow at FLOW_HOME ($FLOW_HOME)" >&2; exit 2; }

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# a fresh work folder, so that no earlier result can be read
rm -rf "$work"
mkdir -p "$work"

if ! orfs finish > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "flow: the flow failed, see $work/make.log" >&2
  exit 1
fi

for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no $corner Liberty ($liberty)" >&2; exit 1; }
  STA_CORNER=$corner STA_LIBERTY=$liberty STA_SDC=$root/flow/insband_ctrl.sdc \
    STA_RESULTS=$work/results/sky130hd/insband_ctrl/base \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done

python3 "$root/flow/report.py" "$work" --ctrl "$root/ip/ctrl.sp" --kit-spice "$kit_spice"
