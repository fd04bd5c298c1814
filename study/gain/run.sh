#!/usr/bin/env bash
set -euo pipefail

# Reruns the gain study: bash study/gain/run.sh [STAGE...], with the stages
# attempts, refine, loaded, kit, currents, steps and summary, all of them by
# default. WORKERS sets how many searches run at once, each on one ngspice thread.
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
study_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study_dir/../.." && pwd)
workers=${WORKERS:-$(nproc)}
stages=${*:-attempts refine loaded kit currents steps summary}
cd "$root"
mkdir -p build study/gain/results

results="a1_note a1_wide a2_note a2_wide a3_note a3_wide"

search() {
    local name=$1 start=$2 seed=$3 count=$4
    shift 4
    echo "tclsh study/gain/search.tcl -design $start -out study/gain/results/$name.tcl -name $name -seed $seed -evaluations $count -batch 6 -workers 1 $*"
}

for stage in $stages; do
    case $stage in
        attempts)
            # Three attempts, each from two fixed starts
            {
                search a1_note study/gain/starts/note_6ma.tcl 11 600
                search a1_wide study/gain/starts/wide_m1.tcl 12 600
                search a2_note study/gain/starts/note_6ma_pwell.tcl 21 600
                search a2_wide study/gain/starts/wide_m1_pwell.tcl 22 600
                search a3_note study/gain/starts/note_6ma_peaking.tcl 31 600
                search a3_wide study/gain/starts/wide_m1_peaking.tcl 32 600
            } > build/study_gain_attempts.txt
            xargs -P "$workers" -I{} sh -c {} < build/study_gain_attempts.txt
            ;;
        refine)
            # A pattern search from each result of the attempts
            for name in $results; do
                search "${name}_pattern" "study/gain/results/$name.tcl" 1 400 -method pattern -step 0.1
            done > build/study_gain_refine.txt
            xargs -P "$workers" -I{} sh -c {} < build/study_gain_refine.txt
            ;;
        loaded)
            # A finer pattern search with each resistor's segment capacitance
            for name in $results; do
                search "${name}_loaded" "study/gain/results/${name}_pattern.tcl" 1 200 -method pattern -step 0.05 -style loaded
            done > build/study_gain_loaded.txt
            xargs -P "$workers" -I{} sh -c {} < build/study_gain_loaded.txt
            ;;
        kit)
            # Each final result again with kit rppd and cap_cmim
            for name in $results; do
                echo "tclsh study/gain/rerun.tcl -result study/gain/results/${name}_loaded.tcl -out study/gain/results/${name}_kit.tcl -style kit -name ${name}_kit -workers 1"
            done > build/study_gain_kit.txt
            xargs -P "$workers" -I{} sh -c {} < build/study_gain_kit.txt
            ;;
        currents)
            # The best attempt's design searched again at each design current
            best=$(tclsh study/gain/summarize.tcl -print best)
            {
                for current in 5.5 6.0 6.5 7.0 7.5; do
                    search "current_${current/./v}" "study/gain/results/$best.tcl" 1 300 -current "$current" -method pattern -step 0.1 -style loaded
                done
            } > build/study_gain_currents.txt
            xargs -P "$workers" -I{} sh -c {} < build/study_gain_currents.txt
            ;;
        steps)
            best=$(tclsh study/gain/summarize.tcl -print best)
            tclsh study/gain/steps.tcl -result study/gain/results/$best.tcl -out study/gain/results/steps.txt -workers "$workers"
            ;;
        summary)
            tclsh study/gain/summarize.tcl
            ;;
        *)
            echo "run.sh: unknown stage $stage" >&2
            exit 2
            ;;
    esac
done
