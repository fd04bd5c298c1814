#!/usr/bin/env bash
set -euo pipefail

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

study_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study_dir/../.." && pwd)
run_dir=$root/build/study/bias_block
workers=${WORKERS:-$(nproc)}
rm -rf "$run_dir"
mkdir -p "$run_dir"
cd "$root"

# ATTEMPTS
# name and the series counts of R1, R2 and RREF; attempt3 is cells/bias.spice
attempts="
attempt1 r1_chain=30 r2_chain=150 rref_chain=33
attempt2 r1_chain=30 r2_chain=70 rref_chain=23
"
while read -r name counts; do
    [ -n "$name" ] || continue
    mkdir -p "$run_dir/$name"
    tclsh cells/chains.tcl "$run_dir/$name/bias.spice" $counts
done <<< "$attempts"
mkdir -p "$run_dir/attempt3"
cp cells/bias.spice "$run_dir/attempt3/bias.spice"

# RUN LIST
# set, run, process, res, temp, vdd, seed
jobs=$run_dir/jobs.txt
: > "$jobs"
for set in attempt1 attempt2 attempt3; do
    echo "$set tt_typ_27_1v20 tt typ 27 1.2 0" >> "$jobs"
    echo "$set tt_typ_m40_1v20 tt typ -40 1.2 0" >> "$jobs"
    echo "$set tt_typ_85_1v20 tt typ 85 1.2 0" >> "$jobs"
    for process in ss ff; do
        for res in wcs bcs; do
            for temp in -40 85; do
                for vdd in 1.14 1.26; do
                    echo "$set ${process}_${res}_${temp/-/m}_${vdd/./v} $process $res $temp $vdd 0" >> "$jobs"
                done
            done
        done
    done
done
for seed in $(seq 1 20); do
    echo "mismatch_tt tt_seed$seed tt typ 27 1.2 $seed" >> "$jobs"
    echo "mismatch_ff_hot ff_hot_seed$seed ff bcs 85 1.26 $seed" >> "$jobs"
done

# SIMULATIONS
# one ngspice thread and one folder a run
run_one() {
    local set=$1 run=$2 process=$3 res=$4 temp=$5 vdd=$6 seed=$7
    local netlist=$run_dir/attempt3/bias.spice
    case $set in attempt*) netlist=$run_dir/$set/bias.spice ;; esac
    local mismatch=()
    [ "$seed" = 0 ] || mismatch=(-mismatch -seed "$seed")
    local out=$run_dir/$set/$run
    mkdir -p "$out"
    if tclsh scripts/bench.tcl -deck study/bias_block/corner.sp \
        -dut cells/stack_dc.spice -dut "$netlist" -dir "$out" \
        -process "$process" -res "$res" -cap "$res" -temp "$temp" -vdd "$vdd" "${mismatch[@]}" \
        -expect istack_ma,ibias_ma,vds1_mv,vds_mb1_mv,vdss1_mv,vg_mb1_mv > "$out/figures.txt" 2> "$out/error.txt"; then
        printf 'run=%s process=%s res=%s temp=%s vdd=%s seed=%s' "$run" "$process" "$res" "$temp" "$vdd" "$seed" > "$out/line.txt"
        awk '$1 ~ /^(istack_ma|ibias_ma|vds1_mv|vds_mb1_mv|vdss1_mv|vg_mb1_mv)$/ && $2 == "=" {printf " %s=%s", $1, $3}' "$out/figures.txt" >> "$out/line.txt"
        echo >> "$out/line.txt"
    else
        echo "run $set $run failed: $(cat "$out/error.txt")" >&2
        return 1
    fi
}
export -f run_one
export run_dir
xargs -P "$workers" -L 1 bash -c 'run_one "$@"' _ < "$jobs"

# RESULTS
for set in attempt1 attempt2 attempt3 mismatch_tt mismatch_ff_hot; do
    cat "$run_dir/$set"/*/line.txt > "$run_dir/results_$set.txt"
done
summary=$run_dir/summary.txt
: > "$summary"
for set in attempt1 attempt2 attempt3; do
    echo "## $set" >> "$summary"
    tclsh study/bias_block/summarize.tcl spread "$run_dir/results_$set.txt" >> "$summary" || true
    echo >> "$summary"
done
for set in mismatch_tt mismatch_ff_hot; do
    echo "## $set" >> "$summary"
    tclsh study/bias_block/summarize.tcl mismatch "$run_dir/results_$set.txt" >> "$summary"
    echo >> "$summary"
done
tclsh study/bias_block/summarize.tcl table "$run_dir/results_attempt3.txt" data/bias_table.tcl
cat "$summary"
