#pragma once
#include "views/liberty.hpp"

#include <string>

namespace rove {

// One module for the cell: ports in the cell's pin order, the function as continuous
// assignments (a flip-flop as an always block, a three-state buffer of one input controlled by
// one input or its inverse as bufif0 or bufif1), and a specify block whose path delays
// are the default arcs' table values at the middle point of the cell's own grid, in ns under
// `timescale 1ns/1ps. Only constructs Icarus Verilog reads with -gspecify are used.
std::string write_verilog(const Cell& cell);

}  // namespace rove
