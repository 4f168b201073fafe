#!/usr/bin/env bash
# Builds the patched arcs stage apart, characterises xor2 again at tt and writes the typical Liberty
set -euo pipefail
exec bash tests/faults/characterise_again.sh xor2_edge_swap tests/faults/xor2_tt.toml \
  build/arcs/tt/sg13g2_xor2_1.json "A->X B=0" "A->X B=1" "B->X A=0" "B->X A=1"
