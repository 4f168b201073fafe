# Sourced by every script: project root, kit and temporary folder
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

export PDK=ihp-sg13g2
if [ -z "${PDK_ROOT:-}" ]; then
  echo "PDK_ROOT is not set; it must name the folder that holds $PDK" >&2
  exit 1
fi
if [ ! -d "$PDK_ROOT/$PDK" ]; then
  echo "PDK_ROOT=$PDK_ROOT holds no $PDK folder" >&2
  exit 1
fi

# abc inside yosys hangs when TERM is dumb or unset and TMPDIR is long
export TMPDIR=/tmp

build_dir="$root/build/cmake"
jobs="${ROVE_JOBS:-$(nproc)}"
