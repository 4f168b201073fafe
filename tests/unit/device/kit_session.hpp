#pragma once
#include "core/kit.hpp"
#include "../scratch_folder.hpp"

#include <cstdlib>

namespace rove::test {

inline Kit kit() {
  ::setenv("PDK", "ihp-sg13g2", 1);
  return open_kit();
}

}  // namespace rove::test
