#!/usr/bin/env bash
# Block testbenches at the five corners of the locked limits
set -euo pipefail
cd "$(dirname "$0")"
headers=$(realpath ../../build/corners)
python3 corner_headers.py --out "$headers"

for bench in "$@"; do
    for corner in tt ss_hot ss_cold ff_cold ss_hot_low; do
        echo "== $bench at $corner"
        sed "s#^\.lib .*#.include $headers/$corner.spice#" "$bench" | ngspice -b 2>&1 | grep -E '^[a-z_0-9]+ += ' || { echo "error: $bench gave no figures at $corner" >&2; exit 1; }
    done
done
