// ---------------------------------------------------------------------------
// liberty.hpp -- characterised figures and their Liberty and Verilog views
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "table.hpp"

namespace ixw::character {

using Grid = std::vector<std::vector<double>>;  // [slew][load]

struct ArcFigures {
    Arc arc;
    std::vector<double> loads;
    Grid delayRise, delayFall, slewRise, slewFall;  // ns
    Grid energyRise, energyFall;                    // pJ, internal
};

struct FlopFigures {
    Grid clockRise, clockFall, slewRise, slewFall;    // [clock slew][load], ns
    Grid energyRise, energyFall;                      // pJ, internal, output switching
    double clockEnergyRise = 0, clockEnergyFall = 0;  // pJ, output steady
    Grid setupRise, setupFall, holdRise, holdFall;    // [data slew][clock slew], ns
    std::vector<double> pulseHigh, pulseLow;          // [clock slew], ns
};

struct CellFigures {
    const CellEntry* cell = nullptr;
    double area = 0;                                // um2
    std::map<std::string, double> capRise, capFall; // pF
    std::vector<ArcFigures> arcs;
    std::vector<std::pair<std::string, double>> leakage;  // when, pW
    std::vector<std::string> unsolved;                    // hold states with no DC point
    bool flop = false;
    FlopFigures flopFigures;
};

// A pin's capacitance is the greater of its rise and fall figures.
double pinCapacitance(double rise, double fall);

// Mean over the states, as Liberty's cell_leakage_power
double meanLeakage(const std::vector<std::pair<std::string, double>>& states);

std::string libertyText(const std::string& name, const Corner& corner, const std::vector<double>& slews, const std::vector<CellFigures>& cells);

// The cell's Verilog with its specify block renewed from the typical figures
std::string withSpecify(const std::string& verilog, const CellFigures& typical, const std::string& library);

// SIZE of a macro in a LEF file, in um2
double lefArea(const std::string& path, const std::string& cell);

}  // namespace ixw::character
