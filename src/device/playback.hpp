#pragma once
#include "device/compact_model.hpp"

#include <string>

namespace rove {

// Current of the fitted model as an ngspice B-source expression in v(g) and v(d), source at
// ground, nMOS convention. Evaluates the same formula as drain_current() with every constant
// written in full precision.
std::string playback_expression(const DeviceParams& p, double w, double l, double temp);

}  // namespace rove
