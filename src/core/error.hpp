#pragma once
#include <stdexcept>
#include <string>

namespace rove {

// A stage that cannot run at all (missing kit file, unreadable profile)
struct FatalError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One simulation point that failed its run or its checks
struct PointError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace rove
