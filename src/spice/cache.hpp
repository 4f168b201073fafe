#pragma once
#include "spice/job.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace rove::spice {

// SHA-256 over everything that decides a point's numbers. Relative includes are looked
// up as ngspice does: first on the .spiceinit sourcepath and in search_dir, then in the
// including file's folder. A file that cannot be found is a FatalError.
std::string cache_key(const std::string& rendered_deck, const std::filesystem::path& search_dir,
                      const std::filesystem::path& spiceinit,
                      const std::vector<std::string>& options, const std::string& ngspice_version,
                      const Job& job, int measurement_version);

// Files named by the .spiceinit's osdi lines and folders on its sourcepath, with
// $NAME expanded from the environment (an unset variable is a FatalError)
std::vector<std::filesystem::path> osdi_files(const std::filesystem::path& spiceinit);
std::vector<std::filesystem::path> sourcepath_folders(const std::filesystem::path& spiceinit);

// One JSON file per key under dir/KEY[0:2]/, written atomically
class Cache {
 public:
  explicit Cache(std::filesystem::path dir);

  // A file that does not parse or holds another key is a miss
  std::optional<nlohmann::json> get(const std::string& key) const;
  void put(const std::string& key, const nlohmann::json& value);

 private:
  std::filesystem::path file(const std::string& key) const;

  std::filesystem::path dir_;
};

}  // namespace rove::spice
