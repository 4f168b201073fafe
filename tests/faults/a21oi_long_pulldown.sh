#!/usr/bin/env bash
# Builds the patched arcs stage apart and writes the typical Liberty from its a21oi A1->Y models
set -euo pipefail
exec bash tests/faults/characterise_again.sh a21oi_long_pulldown tests/faults/a21oi_tt.toml \
  build/arcs/tt/sg13g2_a21oi_1.json "A1->Y "
