#!/usr/bin/env bash
# Builds the patched arcs stage apart and writes the typical Liberty from its a21oi A1->Y models
set -euo pipefail

export PDK=ihp-sg13g2
export TMPDIR=/tmp

# a copied build folder names the original source folder in its cache
rm -rf build/fault-cmake
cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release
cmake --build build/fault-cmake -j2 --target rove-bench

# exit status 1 is the expected difference from the committed models
status=0
build/fault-cmake/rove-bench arcs tests/faults/a21oi_tt.toml || status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
  echo "a21oi_long_pulldown: arcs stage exited with $status" >&2
  exit 1
fi

# an arc that misses its fit is left out of the file, and the loader would then serve the committed one
fresh=build/arcs/tt/sg13g2_a21oi_1.json
if [ ! -f "$fresh" ] || ! grep -q '"A1->Y ' "$fresh"; then
  echo "a21oi_long_pulldown: the arcs stage wrote no A1->Y arc to $fresh" >&2
  exit 1
fi

build/fault-cmake/rove-bench liberty tests/faults/a21oi_tt.toml
