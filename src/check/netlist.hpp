// ---------------------------------------------------------------------------
// netlist.hpp -- drains of listed nets in an extracted netlist
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "pairs.hpp"

namespace ixw::check {

// Every net of the pairs must be the drain or source of a MOS device of its
// well's polarity in the cell's subcircuit. The netlist is read as ixw-char
// reads it, so names compare in lower case as the extractor writes them.
void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistPath);

}  // namespace ixw::check
