#!/usr/bin/env bash
set -euo pipefail

# Magic, KLayout, ngspice, signoff and the PDK come with the machine. The
# Debian packages below are installed when they are missing.
need=()
for package in tcl8.6 make patch; do
    dpkg -s "$package" >/dev/null 2>&1 || need+=("$package")
done
if [ ${#need[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

missing=0
for tool in magic klayout ngspice signoff tclsh make patch; do
    command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH" >&2; missing=1; }
done
pdk_root=${PDK_ROOT:-/opt/pdk}
[ -d "$pdk_root/ihp-sg13g2" ] || { echo "install: no ihp-sg13g2 under $pdk_root" >&2; missing=1; }
exit "$missing"
