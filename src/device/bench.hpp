#pragma once
#include <iosfwd>

namespace rove {

// signoff's command bench: sweeps the lv pair under the models ($SIGNOFF_HEADER) and cell
// netlist ($SIGNOFF_NETLIST) that signoff supplies for one corner, in $SIGNOFF_DIR, and
// prints its figures as "name = value". Returns the exit status; a failed point is non-zero.
int run_device_bench(std::ostream& out);

}  // namespace rove
