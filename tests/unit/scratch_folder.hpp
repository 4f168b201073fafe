#pragma once
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <system_error>

namespace rove::test {

// A fresh folder under the temporary folder (TMPDIR, /tmp in CI), removed with everything in
// it when the guard goes out of scope, so also after a failed assertion has left the test.
// mkdtemp makes each name unique, because ctest runs the tests in parallel processes.
class ScratchFolder {
 public:
  explicit ScratchFolder(const std::string& name) {
    std::string pattern = (std::filesystem::temp_directory_path() / ("rove_" + name + "_XXXXXX")).string();
    if (!::mkdtemp(pattern.data()))
      throw std::runtime_error("cannot make a folder " + pattern + ": " + std::strerror(errno));
    path_ = pattern;
  }

  ~ScratchFolder() {
    std::error_code ignored;
    std::filesystem::remove_all(path_, ignored);
  }

  ScratchFolder(const ScratchFolder&) = delete;
  ScratchFolder& operator=(const ScratchFolder&) = delete;

  // Not on a temporary guard, whose folder would be gone before the path is used
  const std::filesystem::path& path() const& { return path_; }
  operator const std::filesystem::path&() const& { return path_; }
  std::filesystem::path operator/(const std::filesystem::path& part) const& { return path_ / part; }
  const std::filesystem::path& path() const&& = delete;
  operator const std::filesystem::path&() const&& = delete;
  std::filesystem::path operator/(const std::filesystem::path& part) const&& = delete;

 private:
  std::filesystem::path path_;
};

}  // namespace rove::test
