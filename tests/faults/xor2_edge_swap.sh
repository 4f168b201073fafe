#!/usr/bin/env bash
# Builds the patched arcs stage apart, characterises xor2 again at tt and writes the typical Liberty
set -euo pipefail

export PDK=ihp-sg13g2
export TMPDIR=/tmp

# a copied build folder names the original source folder in its cache
rm -rf build/fault-cmake
cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release
cmake --build build/fault-cmake -j2 --target rove-bench

# exit status 1 is the expected difference from the committed models
status=0
build/fault-cmake/rove-bench arcs tests/faults/xor2_tt.toml || status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
  echo "xor2_edge_swap: arcs stage exited with $status" >&2
  exit 1
fi

# an arc that misses its fit is left out of the file, and the loader would then serve the committed one
fresh=build/arcs/tt/sg13g2_xor2_1.json
for arc in '"A->X B=0' '"A->X B=1' '"B->X A=0' '"B->X A=1'; do
  if [ ! -f "$fresh" ] || ! grep -q "$arc" "$fresh"; then
    echo "xor2_edge_swap: the arcs stage wrote no ${arc#\"} arc to $fresh" >&2
    exit 1
  fi
done

build/fault-cmake/rove-bench liberty tests/faults/xor2_tt.toml
