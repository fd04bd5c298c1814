#!/usr/bin/env bash
set -euo pipefail

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

study_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study_dir/../.." && pwd)
# BIAS_RUN_DIR holds the runs, and BIAS_OUT_DIR receives the results, the
# summary and the table (the checkout itself unless a test sets another).
run_dir=${BIAS_RUN_DIR:-$root/build/study/bias_block}
out_dir=${BIAS_OUT_DIR:-$root}
workers=${WORKERS:-$(nproc)}
rm -rf "$run_dir"
mkdir -p "$run_dir" "$out_dir/data" "$out_dir/study/bias_block/results"
cd "$root"

# DECKS
# attempt1 and attempt2 are the earlier decks, kept in attempts/; attempt3 is
# cells/bias.spice. The r2_* sets are attempt 3 with R2 re-weighted, typed out
# by cells/chains.tcl, to show the trade between the MOS and temperature parts.
for name in attempt1 attempt2; do
    mkdir -p "$run_dir/$name"
    cp "study/bias_block/attempts/$name.spice" "$run_dir/$name/bias.spice"
done
mkdir -p "$run_dir/attempt3"
cp cells/bias.spice "$run_dir/attempt3/bias.spice"
weights="
r2_80 r2_chain=80
r2_120 r2_chain=120
"
while read -r name counts; do
    [ -n "$name" ] || continue
    mkdir -p "$run_dir/$name"
    tclsh cells/chains.tcl "$run_dir/$name/bias.spice" $counts
done <<< "$weights"
grid_sets="attempt1 attempt2 attempt3 r2_80 r2_120"

# RUN LIST
# set, run, process, res, temp, vdd, seed
jobs=$run_dir/jobs.txt
: > "$jobs"
for set in $grid_sets; do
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

# START-UP
# startup.sp at every point of the grid with both ramps, on attempt 3 and on a
# copy without its start-up branch (the deliberate test bug of tests/faults).
mkdir -p "$run_dir/no_startup_deck/cells"
cp cells/bias.spice "$run_dir/no_startup_deck/cells/bias.spice"
patch -s -d "$run_dir/no_startup_deck" -p1 -i "$root/tests/faults/no_startup.patch"
startup_jobs=$run_dir/startup_jobs.txt
: > "$startup_jobs"
for set in startup no_startup; do
    for ramp in 1e-7 1e-2; do
        grep '^attempt3 ' "$jobs" | while read -r _set run process res temp vdd seed; do
            echo "$set ${run}_ramp$ramp $process $res $temp $vdd $ramp" >> "$startup_jobs"
        done
    done
done

# SIMULATIONS
# one ngspice thread and one folder a run; each run leaves its figures as one
# line of key=value pairs
bench_run() {
    local out=$1 line=$2 figures=$3
    shift 3
    mkdir -p "$out"
    if tclsh scripts/bench.tcl "$@" -dir "$out" -expect "$figures" > "$out/figures.txt" 2> "$out/error.txt"; then
        printf '%s' "$line" > "$out/line.txt"
        awk -v names="$figures" 'BEGIN {split(names, list, ","); for (i in list) wanted[list[i]] = 1}
            ($1 in wanted) && $2 == "=" {printf " %s=%s", $1, $3}' "$out/figures.txt" >> "$out/line.txt"
        echo >> "$out/line.txt"
    else
        echo "run $(basename "$(dirname "$out")") $(basename "$out") failed: $(cat "$out/error.txt")" >&2
        return 1
    fi
}
run_one() {
    local set=$1 run=$2 process=$3 res=$4 temp=$5 vdd=$6 seed=$7
    local netlist=$run_dir/attempt3/bias.spice
    case $set in mismatch_*) ;; *) netlist=$run_dir/$set/bias.spice ;; esac
    local mismatch=()
    [ "$seed" = 0 ] || mismatch=(-mismatch -seed "$seed")
    bench_run "$run_dir/$set/$run" \
        "run=$run process=$process res=$res temp=$temp vdd=$vdd seed=$seed" \
        istack_ma,ibias_ma,vds1_mv,vds_mb1_mv,vdss1_mv,vg_mb1_mv,sat_mv \
        -deck study/bias_block/corner.sp -dut cells/stack_dc.spice -dut "$netlist" \
        -process "$process" -res "$res" -cap "$res" -temp "$temp" -vdd "$vdd" "${mismatch[@]}"
}
start_one() {
    local set=$1 run=$2 process=$3 res=$4 temp=$5 vdd=$6 ramp=$7
    local netlist=$run_dir/attempt3/bias.spice
    [ "$set" = startup ] || netlist=$run_dir/no_startup_deck/cells/bias.spice
    bench_run "$run_dir/$set/$run" \
        "run=$run process=$process res=$res temp=$temp vdd=$vdd ramp=$ramp" \
        startup_ratio,startup_ns \
        -deck benches/startup.sp -dut cells/stack_dc.spice -dut "$netlist" \
        -process "$process" -res "$res" -cap "$res" -temp "$temp" -vdd "$vdd" -param ramp="$ramp"
}
export -f bench_run run_one start_one
export run_dir
xargs -P "$workers" -L 1 bash -c 'run_one "$@"' _ < "$jobs"
xargs -P "$workers" -L 1 bash -c 'start_one "$@"' _ < "$startup_jobs"

# RESULTS
# A summary is refused (exit 2) only for a broken results file; exit 1 is an
# attempt that fails a check, which the summary records.
results=$out_dir/study/bias_block/results
for set in $grid_sets mismatch_tt mismatch_ff_hot startup no_startup; do
    cat "$run_dir/$set"/*/line.txt > "$results/$set.txt"
done
summary=$out_dir/study/bias_block/summary.txt
{
    echo "# Generated by study/bias_block/run.sh from the results in study/bias_block/results; do not edit."
    for set in $grid_sets; do
        echo
        echo "## $set"
        status=0
        tclsh study/bias_block/summarize.tcl spread "$results/$set.txt" || status=$?
        [ "$status" -le 1 ] || exit "$status"
    done
    for set in mismatch_tt mismatch_ff_hot; do
        echo
        echo "## $set"
        tclsh study/bias_block/summarize.tcl mismatch "$results/$set.txt"
    done
} > "$summary.new"
mv "$summary.new" "$summary"
table_from=study/bias_block/results/attempt3.txt
[ "$out_dir" = "$root" ] || table_from=$results/attempt3.txt
tclsh study/bias_block/summarize.tcl table "$table_from" "$out_dir/data/bias_table.tcl"
cat "$summary"
