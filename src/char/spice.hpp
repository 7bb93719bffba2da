// ---------------------------------------------------------------------------
// spice.hpp -- extracted netlists, ngspice decks and their results
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "table.hpp"

namespace ixw::character {

// Deck text: a lower-case name, a number to nine digits, ns as seconds
std::string lower(std::string text);
std::string number(double value);
std::string ns(double value);
// A whole file; a missing one is an error
std::string readFile(const std::string& path);

// What signoff hands a command bench through the environment; a variable
// that is missing or not a number is an error naming the program
struct CommandBench {
    std::string folder, header, netlist, corner, pdkRoot;
    double vdd = 0, temp = 0;
};
CommandBench commandBench(const std::string& program);

// Thresholds and input edge, written into the Liberty header too
constexpr double SlewLower = 0.2;
constexpr double SlewUpper = 0.8;
constexpr double Threshold = 0.5;

// A table point's longest time step grows with its load past this, up to
// four times, since the output's edges slow down with the load
constexpr double StepLoad = 0.03;  // pF
double loadStep(double load);

// Checks that the file is the sign-off extraction of the cell, with its ports
void checkNetlist(const std::string& path, const CellEntry& cell);

struct Point {
    double slew = 0;  // ns
    double load = 0;  // pF
};

// One transient: a rising then a falling input edge, centred at these times (ns)
struct Edges {
    double ramp;
    double rise;
    double fall;
    double end;
};
Edges edgesFor(const Point& point);

std::string modelLines(const Corner& corner, const std::string& pdkRoot);
std::string spiceInit(const std::string& pdkRoot);

// A row of an arc's table, one point per load, in one session
std::vector<std::map<std::string, double>> arcRow(const CellEntry& cell, const Arc& arc, const Corner& corner, double slew,
                                                  const std::string& netlist, const std::string& folder, const std::string& pdkRoot,
                                                  const std::string& simulator = "ngspice");
std::string leakageDeck(const CellEntry& cell, const Corner& corner, const std::map<std::string, int>& state, const std::string& netlist,
                        const std::string& pdkRoot);

// "name = number" results of a run, names in lower case; a wanted one that
// is missing, failed or garbled is an error
std::map<std::string, double> readResults(const std::string& text, const std::vector<std::string>& wanted, const std::string& where);

}  // namespace ixw::character
