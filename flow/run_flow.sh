#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  flash_logic through OpenROAD, then timed at each corner
# ==============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_CORES=${FLOW_CORES:-1}
HD_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIBERTIES="ss_n40C_1v60 ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95 ff_100C_1v95"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow.sh: $FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
RESULTS=$WORK/results/sky130hd/flash_logic/base
REPORTS=$WORK/reports/sky130hd/flash_logic/base
export PDK_ROOT

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

# ORFS writes into its own tree unless WORK_HOME points elsewhere, and its
# make runs in the work folder so that stray files land there too. Its make
# tracks neither the configuration nor the constraints, so every run starts
# from an empty work folder.
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"
if ! make -C "$WORK" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/openroad/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$FLOW_CORES" finish > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "run_flow.sh: the OpenROAD flow failed, see $WORK/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

# Each Liberty is timed alone on the routed netlist and its parasitics. The
# flow's own report loads both corners in one session, which moves the fast
# corner's hold slack. The typical one gives the co-simulation's output delay
# and no figure.
for corner in $LIBERTIES; do
    report=$REPORTS/sta_$corner.rpt
    if ! LIBERTY="$HD_LIBERTY/sky130_fd_sc_hd__$corner.lib" RESULTS="$RESULTS" \
            CONSTRAINTS="$ROOT/flow/openroad/constraint.sdc" \
            sta -no_splash -exit "$ROOT/flow/openroad/corner_sta.tcl" > "$report" 2>&1; then
        tail -n 20 "$report" >&2
        echo "run_flow.sh: OpenSTA failed at $corner, see $report" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cd "$ROOT"
exec python3 -m flash5.flow "$WORK"
