// ---------------------------------------------------------------------------
// sequential.hpp -- decks and searches of a rising-edge flip-flop
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty.hpp"
#include "pool.hpp"
#include "table.hpp"

namespace ixw::character {

// A pin's waveform: its first level, then edges by their 50 % time (ns)
struct Wave {
    int start = 0;
    std::vector<double> edges;
};
std::string pwl(const Wave& wave, double ramp, double vdd);

// Limits of the searches, by count
constexpr int SearchSteps = 8;
constexpr double PushOut = 1.10;  // clock-to-Q may grow by 10 % at a constraint's limit

// One bisection, kept so that the searches of a corner run side by side
struct Search {
    std::string kind;  // setup, hold, high or low
    int data = 0;      // the level that must be stored
    std::size_t slewData = 0, slewClock = 0;
    double pass = 0, fail = 0;  // ns; the limit lies between them
    double reference = 0;       // clock-to-Q at a generous setting, ns
    bool done = false;          // a pulse that works down to its own edges
};

// The clock-to-Q deck at one point, with its measures
std::string clockDeck(const CellEntry& cell, const Corner& corner, double slew, double load, const std::string& netlist, const std::string& pdkRoot);
std::vector<std::string> clockMeasures();

// A trial of a search at one setting (ns). Its measure "stored" is the
// output's final level over the supply, and "delay" its clock-to-Q, which
// is missing where the output never moved.
std::string trialDeck(const CellEntry& cell, const Corner& corner, const Search& search, double setting, const std::vector<double>& slews,
                      double load, const std::string& netlist, const std::string& pdkRoot);

// A pulse limit must serve for storing either level
double longerPulse(double one, double other);

// Whether a trial passed: the right level, and clock-to-Q within the push-out
bool trialPassed(const std::map<std::string, double>& results, const Search& search);

// Steps every search to its limit; each round is one run per open search
void runSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                 const std::string& netlist, const std::string& folder, const std::string& pdkRoot, int workers,
                 const std::string& simulator = "ngspice");

std::string nodesets(const CellEntry& cell, double vdd, int data, int clock, int stored);

std::string flopLeakageDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& netlist,
                            const std::string& pdkRoot);

FlopFigures characteriseFlop(const CellEntry& cell, const Corner& corner, const std::vector<double>& delaySlews, const std::string& netlist,
                             const std::string& folder,
                             const std::string& pdkRoot, int workers, std::map<std::string, double>& capRise, std::map<std::string, double>& capFall,
                             std::vector<std::pair<std::string, double>>& leakage, std::vector<std::string>& lost);

}  // namespace ixw::character
