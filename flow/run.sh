#!/usr/bin/env bash
# pintail_logic through the kit's OpenROAD flow, with the samplers' own timing in its SDC
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow_work}
mkdir -p "$work"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

fail() {
    echo "flow: $*" >&2
    exit 1
}

# sampler clock-to-output
[[ -f build/netlist/sampler.spice ]] || make netlists
sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/netlist/sampler.spice >"$work/sampler.spice"
grep -q '^\.subckt sampler vdd d clk q vss' "$work/sampler.spice" || fail "no subcircuit sampler in build/netlist/sampler.spice"
pids=()
for corner in "ss 1.5 -20" "ff 1.98 85"; do
    read -r process supply temp <<<"$corner"
    run=$work/sampler_$process
    mkdir -p "$run"
    cp "$work/sampler.spice" "$run/"
    printf '.lib %s %s\n.temp %s\n.param supply=%s\n' "$models" "$process" "$temp" "$supply" >"$run/corner.spice"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' >"$run/.spiceinit"
    (cd "$run" && exec ngspice -b "$root/flow/sampler_timing.sp" >run.log 2>&1) &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid" || fail "ngspice failed on the sampler (see $work/sampler_*/run.log)"
done

# Four delays at each corner (two ramps, q rising and falling), all of them measured
delays() {
    awk '/^(sharp|slow)_(rise|fall)_s = / { n++; v = $3 * 1e9; if (n == 1 || v < lo) lo = v; if (n == 1 || v > hi) hi = v }
         END { if (n != 4) exit 1; printf "%.3f %.3f\n", lo, hi }' "$1"
}
read -r fastest _ < <(delays "$work/sampler_ff/run.log") || fail "sampler delays missing at ff"
read -r _ slowest < <(delays "$work/sampler_ss/run.log") || fail "sampler delays missing at ss"
echo "sampler clock-to-output: $fastest ns (ff, 1.98 V, 85 C) to $slowest ns (ss, 1.5 V, -20 C)"

sed -e "s/@SAMPLER_FASTEST_NS@/$fastest/" -e "s/@SAMPLER_SLOWEST_NS@/$slowest/" flow/pintail_logic.sdc >"$work/pintail_logic.sdc"
! grep -q '@[A-Z_]*@' "$work/pintail_logic.sdc" || fail "unfilled field in the SDC"

# The tie cell is padded by one site at each legalisation, because conb_1 beside some cells
# breaks the kit's npc.2 rule.
echo 'set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1' >"$work/tie_padding.tcl"

# flow
results=$work/results/sky130hd/pintail_logic/base
logs=$work/logs/sky130hd/pintail_logic/base
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
    >"$work/flow.log" 2>&1 || fail "ORFS stopped (see $work/flow.log)"
[[ -f $results/6_final.odb ]] || fail "no 6_final.odb"

# figures
# An unconstrained design reports a slack of 1e30, which counts as missing.
metric() {
    python3 - "$1" "$2" 2>/dev/null <<'END' || fail "no $2 in $1"
import json, math, sys
value = float(json.load(open(sys.argv[1]))[sys.argv[2]])
if not math.isfinite(value) or abs(value) > 1e20:
    sys.exit(1)
print(f"{value:g}")
END
}
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
