#!/usr/bin/env bash
set -euo pipefail

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

source_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$source_dir/../../build/study/bias_spread
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

# RUN LIST
# name mos res temperature vdd
runs="
tt      mos_tt res_typ  27 1.20
ss_hot  mos_ss res_wcs  85 1.14
ff_hot  mos_ff res_bcs  85 1.26
ff_cold mos_ff res_bcs -40 1.26
hot_ss_bcs_1v14 mos_ss res_bcs 85 1.14
hot_ss_wcs_1v26 mos_ss res_wcs 85 1.26
hot_ss_bcs_1v26 mos_ss res_bcs 85 1.26
hot_ff_wcs_1v14 mos_ff res_wcs 85 1.14
hot_ff_bcs_1v14 mos_ff res_bcs 85 1.14
hot_ff_wcs_1v26 mos_ff res_wcs 85 1.26
"

# RUN EVERY CORNER
results=$run_dir/results.txt
: > "$results"
while read -r name mos res temperature vdd; do
    [ -n "$name" ] || continue
    corner_dir=$run_dir/$name
    mkdir -p "$corner_dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$corner_dir/"
    cp "$source_dir/beta_multiplier.sp" "$corner_dir/"
    printf '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.temp %s\n.param vdd=%s\n' \
        "$mos" "$res" "$temperature" "$vdd" > "$corner_dir/corner.inc"
    (cd "$corner_dir" && ngspice -b beta_multiplier.sp > ngspice.log 2>&1)
    grep '^result' "$corner_dir/ngspice.log" | sed "s/^result/$name/" >> "$results"
done <<< "$runs"

# TABLE AND RATIOS
awk '
$2 == "strong" || $2 == "weak" {
    current[$1, $2] = $3
    printf "%-16s %-6s ref %7.3f uA  mirror %7.3f uA  gm/Id %5.1f /V  chain %7.0f ohm\n", $1, $2, $3 * 1e6, $4 * 1e6, $5, $6
    if ($3 < 1e-6) printf "%-16s %-6s settled in the zero-current state\n", $1, $2
}
$2 == "rppd" {
    segment[$1] = $3
    long[$1] = $4
}
function ratio(label, high, low) {
    printf "%-36s strong %.3f  weak %.3f\n", label, \
        current[high, "strong"] / current[low, "strong"], current[high, "weak"] / current[low, "weak"]
}
END {
    print ""
    ratio("ff_hot / ss_hot", "ff_hot", "ss_hot")
    ratio("res only (ss, 1.14 V): bcs / wcs", "hot_ss_bcs_1v14", "ss_hot")
    ratio("res only (ff, 1.26 V): bcs / wcs", "ff_hot", "hot_ff_wcs_1v26")
    ratio("mos only (wcs, 1.14 V): ff / ss", "hot_ff_wcs_1v14", "ss_hot")
    ratio("mos only (bcs, 1.26 V): ff / ss", "ff_hot", "hot_ss_bcs_1v26")
    ratio("vdd only (ss, wcs): 1.26 / 1.14", "hot_ss_wcs_1v26", "ss_hot")
    ratio("mos and vdd (wcs): ff 1.26 / ss 1.14", "hot_ff_wcs_1v26", "ss_hot")
    split("strong weak", variants, " ")
    for (v = 1; v <= 2; v++) {
        high = 0; low = 1
        split("tt ss_hot ff_hot ff_cold", corners, " ")
        for (c = 1; c <= 4; c++) {
            value = current[corners[c], variants[v]]
            if (value > high) high = value
            if (value < low) low = value
        }
        printf "%-36s %s %.3f\n", "spread over four corners", variants[v], high / low
    }
    print ""
    printf "rppd w=1u l=2u segment  wcs %.1f ohm  bcs %.1f ohm  ratio %.3f (85 C)\n", segment["ss_hot"], segment["ff_hot"], segment["ss_hot"] / segment["ff_hot"]
    printf "rppd w=1u l=20u body    wcs %.1f ohm  bcs %.1f ohm  ratio %.3f (85 C)\n", long["ss_hot"], long["ff_hot"], long["ss_hot"] / long["ff_hot"]
    printf "rppd w=1u l=2u segment  typ %.1f ohm (27 C)\n", segment["tt"]
}
' "$results" | tee "$run_dir/summary.txt"
