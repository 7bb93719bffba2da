// ---------------------------------------------------------------------------
// cells.hpp -- generators of the ixw cells
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "template.hpp"

namespace ixw {

struct Generator {
    std::string name;
    std::string macroClass;
    bool library;  // false for drawings that serve the template only
    std::function<Cell(const Template&)> draw;
};

const std::vector<Generator>& generators();
const Generator& generator(const std::string& name);

// Largest in-row tap pitch that keeps every diffusion of a row within
// the LU.a and LU.b reach of the tap's ties
Coord largestTapPitch(const Template& tpl, const Rect& ntap, const Rect& ptap);

Cell drawTap(const Template& tpl);
Cell drawTieHi(const Template& tpl);
Cell drawTieLo(const Template& tpl);
Cell drawTie(const Template& tpl, bool high);
Cell drawClkdrvX4(const Template& tpl);
Cell drawFill(const Template& tpl, int sites);
Cell drawDffDice(const Template& tpl);
Cell drawDffFb(const Template& tpl);
Cell drawDantennaProbe(const Template& tpl);
Cell drawDiceFbCore(const Template& tpl);

std::string sideFile(const Cell& cell, const std::string& macroClass);

}  // namespace ixw
