// ---------------------------------------------------------------------------
// lef.hpp -- LEF abstracts of cells and of the row site
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "geom/geom.hpp"

namespace ixw {

struct Site {
    std::string name;
    Coord width;
    Coord height;
};

// CLASS of a macro, such as "CORE" or "CORE WELLTAP"
std::string lefMacro(const Cell& cell, const std::string& macroClass);
std::string lefSite(const Site& site);
std::string lefNumber(Coord nanometres);

void writeText(const std::string& text, const std::string& path);

}  // namespace ixw
