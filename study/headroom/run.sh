#!/bin/sh
set -e

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2

source_dir=$(cd "$(dirname "$0")" && pwd)
run_dir="$source_dir/../../build/study/headroom"
mkdir -p "$run_dir"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run_dir/"
cd "$run_dir"

for corner in ss_hot tt; do
    ngspice -b "$source_dir/headroom_$corner.cir" > "headroom_$corner.log" 2>&1
    grep -E '^(RUN|ROW|STACK)' "headroom_$corner.log" > "headroom_$corner.txt"
done
