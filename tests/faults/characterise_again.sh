#!/usr/bin/env bash
# Builds the patched sources apart, characterises the profile's arcs again and writes its Liberty.
# Usage: characterise_again.sh FAULT PROFILE CELL_FILE ARC...
# Each ARC is the start of an arc name ("A1->Y ") that must stand in CELL_FILE afterwards.
set -euo pipefail

fault="$1"
profile="$2"
fresh="$3"
shift 3

export PDK=ihp-sg13g2
export TMPDIR=/tmp

# A copied build folder names the original source folder in its cache, so the build folder is
# fresh. The compiler cache serves every file that the patch leaves alone, and its counts show
# how many were compiled.
root="$(pwd)"
source scripts/ccache.sh
rm -rf build/fault-cmake
cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release "${compiler_launcher[@]}"
export CCACHE_STATSLOG="$root/build/fault-cmake/ccache.log"
cmake --build build/fault-cmake -j2 --target rove-bench
if [ "${#compiler_launcher[@]}" -gt 0 ]; then ccache --show-log-stats; fi

# exit status 1 is the expected difference from the committed models
status=0
build/fault-cmake/rove-bench arcs "$profile" || status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
  echo "$fault: arcs stage exited with $status" >&2
  exit 1
fi

# an arc that misses its fit is left out of the file, and the loader would then serve the committed one
for arc in "$@"; do
  if [ ! -f "$fresh" ] || ! grep -qF "\"$arc" "$fresh"; then
    echo "$fault: the arcs stage wrote no $arc arc to $fresh" >&2
    exit 1
  fi
done

build/fault-cmake/rove-bench liberty "$profile"
