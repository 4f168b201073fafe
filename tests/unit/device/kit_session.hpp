#pragma once
#include "core/kit.hpp"

#include <cstdlib>
#include <filesystem>
#include <string>
#include <unistd.h>

namespace rove::test {

// An empty folder of this test process under the system's temporary folder
inline std::filesystem::path scratch(const std::string& name) {
  std::filesystem::path path =
      std::filesystem::temp_directory_path() / ("rove_device_" + name + "_" + std::to_string(::getpid()));
  std::filesystem::remove_all(path);
  std::filesystem::create_directories(path);
  return path;
}

inline Kit kit() {
  ::setenv("PDK", "ihp-sg13g2", 1);
  return open_kit();
}

}  // namespace rove::test
