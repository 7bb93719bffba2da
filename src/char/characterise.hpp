// ---------------------------------------------------------------------------
// characterise.hpp -- runs of one corner into cell figures
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty.hpp"
#include "pool.hpp"

namespace ixw::character {

struct Setup {
    std::string netlists;  // folder of CELL.spice from signoff extract
    std::string lefs;      // folder of CELL.lef
    std::string runs;      // folder for the run folders
    std::string pdkRoot;
    int workers = 1;
};

// Every input state of a cell, as "A & !B" style conditions
std::vector<std::map<std::string, int>> inputStates(const CellEntry& cell);
std::string condition(const std::map<std::string, int>& state);

// Figures of one run of an arc deck, as stored in Liberty units
struct EdgeFigures {
    double delayRise, delayFall, slewRise, slewFall;  // ns
    double energyRise, energyFall;                    // pJ, internal
    double capRise, capFall;                          // pF
};
EdgeFigures edgeFigures(const std::map<std::string, double>& results, double vdd, double load);

// Answers of the flops' searches by cell and search, from the last corner
// on the way in and of this one on the way out
std::vector<CellFigures> characterise(const Table& table, const Corner& corner, const Setup& setup,
                                      std::map<std::string, std::map<std::string, double>>& answers);

}  // namespace ixw::character
