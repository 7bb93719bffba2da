// ---------------------------------------------------------------------------
// netlist.hpp -- drains of listed nets in an extracted netlist
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "pairs.hpp"

namespace ixw::check {

// Every net of the pairs must be the drain or source of a MOS device of its
// well's polarity in the cell's subcircuit. Names compare without case,
// because the extractor writes nets in lower case.
void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistText, const std::string& where);
void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistPath);

}  // namespace ixw::check
