#include "core/kit.hpp"
#include "core/error.hpp"

#include <cstdlib>

namespace rove {

namespace fs = std::filesystem;

namespace {

fs::path must_exist(const fs::path& path) {
  if (!fs::exists(path)) throw FatalError("kit file missing: " + path.string());
  return path;
}

}  // namespace

fs::path Kit::liberty(const std::string& name) const {
  return must_exist(liberty_dir / (name + ".lib"));
}

Kit open_kit(const fs::path& pdk_root, const std::string& pdk) {
  if (pdk != kKitName)
    throw FatalError("PDK is '" + pdk + "', but rove-bench characterises " + kKitName);
  Kit kit;
  kit.root = must_exist(pdk_root / pdk);
  kit.spiceinit = must_exist(kit.root / "libs.tech/ngspice/.spiceinit");
  kit.models = must_exist(kit.root / "libs.tech/ngspice/models");
  kit.osdi = must_exist(kit.root / "libs.tech/ngspice/osdi");
  must_exist(kit.models / "cornerMOSlv.lib");
  kit.cell_spice = must_exist(kit.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
  kit.cell_cdl = must_exist(kit.root / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl");
  kit.cell_lef = must_exist(kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
  kit.liberty_dir = must_exist(kit.root / "libs.ref/sg13g2_stdcell/lib");
  return kit;
}

Kit open_kit() {
  const char* root = std::getenv("PDK_ROOT");
  const char* pdk = std::getenv("PDK");
  if (!root || !*root) throw FatalError("PDK_ROOT is not set");
  if (!pdk || !*pdk) throw FatalError("PDK is not set (it must be ihp-sg13g2)");
  return open_kit(root, pdk);
}

}  // namespace rove
