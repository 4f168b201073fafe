# Sourced by the builds: a compiler cache shared by the main build and the fault builds, which
# run in copies of the project. Paths under the project root are hashed relative to it, so a
# copy elsewhere can find the same entries, and a patched file, whose text differs, is compiled
# afresh. A copy built in another folder found 43 of 44 files. The fault builds that signoff
# runs found only 0 to 5 of 44, with the cache under TMPDIR and in this fixed folder alike, and
# why is not known yet. Without ccache on the machine the builds compile everything.
export CCACHE_DIR=/tmp/rove-ccache
export CCACHE_BASEDIR="$root"
export CCACHE_NOHASHDIR=true
compiler_launcher=()
if command -v ccache > /dev/null; then
  compiler_launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi
