# Sourced by the builds: a compiler cache shared by the main build and the fault builds, which
# run in copies of the project. Paths under the project root are hashed relative to it, so a
# copy elsewhere finds the same entries, and a patched file, whose text differs, is compiled
# afresh. The folder is fixed: with the cache under TMPDIR the fault builds under signoff found
# 2 of 44 files, while a copy built in another folder with TMPDIR at /tmp found every one.
# Without ccache on the machine the builds compile everything.
export CCACHE_DIR=/tmp/rove-ccache
export CCACHE_BASEDIR="$root"
export CCACHE_NOHASHDIR=true
compiler_launcher=()
if command -v ccache > /dev/null; then
  compiler_launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi
