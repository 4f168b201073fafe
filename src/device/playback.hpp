#pragma once
#include "device/compact_model.hpp"

#include <string>

namespace rove {

// The fitted model as ngspice behavioural sources: one voltage node for each step of
// drain_current() and a current source bmodel from node dm to ground, driven by v(g) and
// v(d) with the source at ground, nMOS convention. Every constant is written in full
// precision.
std::string playback_sources(const DeviceParams& p, double w, double l, double temp);

}  // namespace rove
