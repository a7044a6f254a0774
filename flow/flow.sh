#!/usr/bin/env bash
# dumsd2 sinc3 decimator through the stock flow

set -euo pipefail

work=$(realpath -m "${1:?usage: flow/flow.sh WORK_FOLDER}")
here=$(cd "$(dirname "$0")" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/dumsd2_sinc3/base
mkdir -p "$work"

# Run synthesis to the finished layout
echo "flow: stock ihp-sg13g2 flow in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish \
    > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log"; exit 1; }

# Time the routed design one corner at a time
# OpenSTA reads the kit's library of that corner alone, so no slew or latency
# of the other corner leaks into a path.
for corner in slow fast; do
    case $corner in
        slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at $corner"
    sta -no_init -no_splash -exit > "$work/sta_$corner.rpt" 2>&1 <<EOF || { cat "$work/sta_$corner.rpt"; exit 1; }
read_liberty $library
read_verilog $results/6_final.v
link_design dumsd2_sinc3
read_spef $results/6_final.spef
read_sdc $here/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "corner $corner"
puts "checks begin"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "checks end"
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
done
echo "flow: done"
