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
# The first round (attempts 1 to 3 and the R2 re-weightings of attempt 3) ran
# a replica of the stack on the bench DUT of that round, attempts/stack_first.spice,
# with attempts/corner_first.sp. The second round (attempts 4 to 6) senses the
# stack itself on cells/stack_dc.spice with corner.sp. Attempt 7 is
# cells/bias.spice, and rref30 and rref36 are attempt 7 with other RREF counts,
# typed out by cells/chains.tcl, to find the highest design current.
first_sets="attempt1 attempt2 attempt3 r2_80 r2_120"
second_sets="attempt4 attempt5 attempt6 attempt7 rref30 rref36"
for name in $first_sets attempt4 attempt5 attempt6; do
    mkdir -p "$run_dir/$name"
    cp "study/bias_block/attempts/$name.spice" "$run_dir/$name/bias.spice"
done
mkdir -p "$run_dir/attempt7"
cp cells/bias.spice "$run_dir/attempt7/bias.spice"
for count in 30 36; do
    mkdir -p "$run_dir/rref$count"
    tclsh cells/chains.tcl "$run_dir/rref$count/bias.spice" rref_chain=$count
done

netlist_of() {
    case $1 in
        mismatch_tt | mismatch_ff_hot) echo "$run_dir/attempt3/bias.spice" ;;
        mc4_*) echo "$run_dir/attempt4/bias.spice" ;;
        mc5_*) echo "$run_dir/attempt5/bias.spice" ;;
        mc6_*) echo "$run_dir/attempt6/bias.spice" ;;
        mc7_*) echo "$run_dir/attempt7/bias.spice" ;;
        *) echo "$run_dir/$1/bias.spice" ;;
    esac
}
round_of() {
    case $1 in
        attempt1 | attempt2 | attempt3 | r2_* | mismatch_tt | mismatch_ff_hot) echo first ;;
        *) echo second ;;
    esac
}

# RUN LIST
# set, run, process, res, temp, vdd, seed
grid() {
    local set=$1
    echo "$set tt_typ_27_1v20 tt typ 27 1.2 0"
    echo "$set tt_typ_m40_1v20 tt typ -40 1.2 0"
    echo "$set tt_typ_85_1v20 tt typ 85 1.2 0"
    for process in ss ff; do
        for res in wcs bcs; do
            for temp in -40 85; do
                for vdd in 1.14 1.26; do
                    echo "$set ${process}_${res}_${temp/-/m}_${vdd/./v} $process $res $temp $vdd 0"
                done
            done
        done
    done
}
samples() {
    local set=$1 name=$2 process=$3 res=$4 temp=$5 vdd=$6
    for seed in $(seq 1 20); do
        echo "$set ${name}_seed$seed $process $res $temp $vdd $seed"
    done
}
jobs=$run_dir/jobs.txt
{
    for set in $first_sets $second_sets; do
        grid "$set"
    done
    samples mismatch_tt tt tt typ 27 1.2
    samples mismatch_ff_hot ff_hot ff bcs 85 1.26
    samples mc4_tt tt tt typ 27 1.2
    samples mc5_tt tt tt typ 27 1.2
    samples mc6_tt tt tt typ 27 1.2
    samples mc7_tt tt tt typ 27 1.2
    samples mc7_ff_hot ff_hot ff bcs 85 1.26
    samples mc7_ff_cold ff_cold ff bcs -40 1.26
} > "$jobs"

# START-UP
# startup.sp at every point of the grid with both ramps, on attempt 7 and on a
# copy without its start-up branch (the deliberate test bug of tests/faults).
mkdir -p "$run_dir/no_startup_deck/cells"
cp cells/bias.spice "$run_dir/no_startup_deck/cells/bias.spice"
patch -s -d "$run_dir/no_startup_deck" -p1 -i "$root/tests/faults/no_startup.patch"
startup_jobs=$run_dir/startup_jobs.txt
: > "$startup_jobs"
for set in startup no_startup; do
    for ramp in 1e-7 1e-2; do
        grid attempt7 | while read -r _set run process res temp vdd seed; do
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
    local mismatch=()
    [ "$seed" = 0 ] || mismatch=(-mismatch -seed "$seed")
    local deck=study/bias_block/corner.sp stack=cells/stack_dc.spice
    local figures=istack_ma,ibias_ma,vds1_mv,vdss1_mv,servo_mv,vg1_mv,sat_mv
    if [ "$(round_of "$set")" = first ]; then
        deck=study/bias_block/attempts/corner_first.sp
        stack=study/bias_block/attempts/stack_first.spice
        figures=istack_ma,ibias_ma,vds1_mv,vds_mb1_mv,vdss1_mv,vg_mb1_mv,sat_mv
    fi
    bench_run "$run_dir/$set/$run" \
        "run=$run process=$process res=$res temp=$temp vdd=$vdd seed=$seed" "$figures" \
        -deck "$deck" -dut "$stack" -dut "$(netlist_of "$set")" \
        -process "$process" -res "$res" -cap "$res" -temp "$temp" -vdd "$vdd" "${mismatch[@]}"
}
start_one() {
    local set=$1 run=$2 process=$3 res=$4 temp=$5 vdd=$6 ramp=$7
    local netlist=$run_dir/attempt7/bias.spice
    [ "$set" = startup ] || netlist=$run_dir/no_startup_deck/cells/bias.spice
    bench_run "$run_dir/$set/$run" \
        "run=$run process=$process res=$res temp=$temp vdd=$vdd ramp=$ramp" \
        startup_ratio,startup_ns \
        -deck benches/startup.sp -dut cells/stack_dc.spice -dut "$netlist" \
        -process "$process" -res "$res" -cap "$res" -temp "$temp" -vdd "$vdd" -param ramp="$ramp"
}
export -f bench_run run_one start_one netlist_of round_of
export run_dir
xargs -P "$workers" -L 1 bash -c 'run_one "$@"' _ < "$jobs"

# The 1.26 V crossing with the highest stack current of attempt 7 gets its own
# 20 samples.
cat "$run_dir/attempt7"/*/line.txt > "$run_dir/attempt7.txt"
crossing=$(tclsh study/bias_block/summarize.tcl crossing "$run_dir/attempt7.txt")
samples mc7_crossing $crossing > "$run_dir/crossing_jobs.txt"
xargs -P "$workers" -L 1 bash -c 'run_one "$@"' _ < "$run_dir/crossing_jobs.txt"
xargs -P "$workers" -L 1 bash -c 'start_one "$@"' _ < "$startup_jobs"

# MISMATCH SPLIT
# the sensitivity of the stack current to every device at tt, with the kit's
# mismatch sigma of each, for the second-round attempts
split_sets="attempt4 attempt5 attempt6 attempt7"
split_one() {
    local set=$1
    mkdir -p "$run_dir/split_$set"
    tclsh scripts/mismatch_split.tcl -deck study/bias_block/split.sp \
        -dut cells/stack_dc.spice -dut "$run_dir/$set/bias.spice" \
        -groups study/bias_block/groups.txt -current "@n.xdut.xm1.nsg13_lv_nmos[ids]" \
        -process tt -res typ -temp 27 -vdd 1.2 \
        -dir "$run_dir/split_$set/run" -out "$run_dir/split_$set/split.txt" > /dev/null
}
export -f split_one
printf '%s\n' $split_sets | xargs -P "$workers" -L 1 bash -c 'split_one "$@"' _

# RESULTS
# A summary is refused (exit 2) only for a broken results file; exit 1 is an
# attempt that fails a check, which the summary records.
results=$out_dir/study/bias_block/results
mc_sets="mismatch_tt mismatch_ff_hot mc4_tt mc5_tt mc6_tt mc7_tt mc7_ff_hot mc7_ff_cold mc7_crossing"
for set in $first_sets $second_sets $mc_sets startup no_startup; do
    cat "$run_dir/$set"/*/line.txt > "$results/$set.txt"
done
for set in $split_sets; do
    cp "$run_dir/split_$set/split.txt" "$results/split_$set.txt"
done
summary=$out_dir/study/bias_block/summary.txt
grid_of() {
    case $1 in
        mismatch_*) echo attempt3 ;;
        mc4_*) echo attempt4 ;;
        mc5_*) echo attempt5 ;;
        mc6_*) echo attempt6 ;;
        mc7_*) echo attempt7 ;;
    esac
}
{
    echo "# Generated by study/bias_block/run.sh from the results in study/bias_block/results; do not edit."
    for set in $first_sets $second_sets; do
        echo
        echo "## $set"
        status=0
        tclsh study/bias_block/summarize.tcl spread "$results/$set.txt" || status=$?
        [ "$status" -le 1 ] || exit "$status"
    done
    for set in $mc_sets; do
        echo
        echo "## $set"
        tclsh study/bias_block/summarize.tcl mismatch "$results/$set.txt" "$results/$(grid_of "$set").txt"
    done
    echo
    echo "## limit"
    tclsh study/bias_block/summarize.tcl limit "$results/attempt7.txt" "$results/rref30.txt" "$results/rref36.txt" -- \
        "$results/mc7_tt.txt" "$results/mc7_ff_hot.txt" "$results/mc7_ff_cold.txt" "$results/mc7_crossing.txt"
} > "$summary.new"
mv "$summary.new" "$summary"
table_from=study/bias_block/results
[ "$out_dir" = "$root" ] || table_from=$results
tclsh study/bias_block/summarize.tcl table "$table_from/attempt7.txt" "$table_from/rref30.txt" "$table_from/rref36.txt" -- \
    "$table_from/mc7_tt.txt" "$table_from/mc7_ff_hot.txt" "$table_from/mc7_ff_cold.txt" "$table_from/mc7_crossing.txt" \
    "$out_dir/data/bias_table.tcl"
cat "$summary"
