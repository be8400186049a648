#!/usr/bin/env bash
# QVCO sequencer flow
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$out/orfs
results=$work/results/ihp-sg13g2/qvco_seq/base
logs=$work/logs/ihp-sg13g2/qvco_seq/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

# run the stock flow from RTL to routed GDS
# Yosys's abc can hang with a long TMPDIR, so it is set to /tmp.
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS on ihp-sg13g2 with $cores cores in $work"
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$out/orfs.log" 2>&1; then
  tail -n 30 "$out/orfs.log"
  echo "flow: ORFS failed, log in $out/orfs.log"
  exit 1
fi
echo "flow: routed, results in $results"

# count what detailed routing and the antenna check left
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"]
print(sum(int(metrics[key]) for key in keys))
EOF
)

# time the routed block at both Liberty corners on its extracted wiring (derate in the SDC)
cat > "$out/timing.tcl" <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "slack \$corner [sta::worst_slack -max -scene \$corner] [sta::worst_slack -min -scene \$corner]"
}
EOF
if ! openroad -no_init -exit "$out/timing.tcl" > "$out/timing.log" 2>&1; then
  tail -n 20 "$out/timing.log"
  echo "flow: timing failed, log in $out/timing.log"
  exit 1
fi

# report each corner, then the worst of both as figures
# An unconstrained design reports a slack of about 1e30, which is refused here.
awk -v violations="$violations" '
  $1 == "slack" && NF == 4 {
    for (i = 3; i <= 4; i++) {
      if ($i !~ /^-?[0-9.]+(e-?[0-9]+)?$/ || $i > 1e6 || $i < -1e6) {
        print "flow: unreadable slack \"" $i "\" at the " $2 " corner"
        unreadable = 1
        exit 1
      }
    }
    printf "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns\n", $2, $3, $4
    if (corners == 0 || $3 < setup) setup = $3
    if (corners == 0 || $4 < hold) hold = $4
    corners++
  }
  END {
    if (unreadable) exit 1
    if (corners != 2) {
      print "flow: found " corners " of 2 corners in the timing log"
      exit 1
    }
    printf "setup_slack_ns = %.3f\n", setup
    printf "hold_slack_ns = %.3f\n", hold
    printf "route_violations = %d\n", violations
  }
' "$out/timing.log"
