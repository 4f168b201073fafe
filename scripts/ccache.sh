# Sourced by the builds: a compiler cache shared by the main build and the fault builds, which
# run in copies of the project. Paths under the project root are hashed relative to it, so a
# copy elsewhere finds the same entries, and a patched file, whose text differs, is compiled
# afresh. Without ccache on the machine the builds compile everything.
export CCACHE_DIR="${TMPDIR:-/tmp}/rove-ccache"
export CCACHE_BASEDIR="$root"
export CCACHE_NOHASHDIR=true
compiler_launcher=()
if command -v ccache > /dev/null; then
  compiler_launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi
