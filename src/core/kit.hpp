#pragma once
#include <filesystem>
#include <string>

namespace rove {

// The ihp-sg13g2 kit under $PDK_ROOT; every path is checked when the kit is opened
struct Kit {
  std::filesystem::path root;         // $PDK_ROOT/ihp-sg13g2
  std::filesystem::path spiceinit;    // libs.tech/ngspice/.spiceinit
  std::filesystem::path models;       // libs.tech/ngspice/models
  std::filesystem::path osdi;         // libs.tech/ngspice/osdi
  std::filesystem::path cell_spice;   // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  std::filesystem::path cell_cdl;     // libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
  std::filesystem::path cell_lef;     // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  std::filesystem::path liberty_dir;  // libs.ref/sg13g2_stdcell/lib

  std::filesystem::path liberty(const std::string& name) const;  // checked
};

inline constexpr const char* kKitName = "ihp-sg13g2";

// Reads PDK_ROOT and PDK from the environment; a missing variable or file stops the run
Kit open_kit();
Kit open_kit(const std::filesystem::path& pdk_root, const std::string& pdk);

}  // namespace rove
