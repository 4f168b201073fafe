#pragma once
#include "views/library_builder.hpp"

#include <nlohmann/json.hpp>

namespace rove {

// The timing of one cell from its arcs stage file (build/arcs/CORNER/CELL.json). Only
// arcs marked passed are taken; a failed arc is left for the caller to list. The surfaces
// evaluate the stage file's own ArcModel. A missing or garbled field throws FatalError
// naming the cell and the field.
CellTiming cell_timing_from_json(const nlohmann::json& cell_file);

}  // namespace rove
