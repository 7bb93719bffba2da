// ---------------------------------------------------------------------------
// sequential.hpp -- decks and searches of a rising-edge flip-flop
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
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

// A pulse must also leave every node of the written latch within 10 % of
// the supply from its rail, or from its level after a generous pulse for a
// node behind one pass device, 20 ns after the closing edge.
constexpr double NodeBand = 0.10;
constexpr double SettleTime = 20.0;  // ns
constexpr double TrialStep = 0.1;    // ns, longest time step of a search's trial
constexpr double SupplyRamp = 0.5;   // ns, the supply's rise at the start of a clock-to-Q or write deck

// One bisection, kept so that the searches of a corner run side by side
struct Search {
    Search(std::string kind, int data, std::size_t slewData, std::size_t slewClock, double pass, double fail, double reference = 0, bool done = false)
        : kind(std::move(kind)), data(data), slewData(slewData), slewClock(slewClock), pass(pass), fail(fail), reference(reference), done(done)
    {
    }
    std::string kind;  // setup, hold, high or low
    int data = 0;      // the level that must be stored
    std::size_t slewData = 0, slewClock = 0;
    double pass = 0, fail = 0;  // ns; the limit lies between them
    double reference = 0;       // clock-to-Q at a generous setting, ns
    bool done = false;          // a pulse that works down to its own edges
    bool nodes = false;         // judged on the written latch's nodes, not on the push-out
    std::map<std::string, double> expected;  // node: its level over the supply
};

// The clock-to-Q deck at one point, with its measures
std::string clockDeck(const CellEntry& cell, const Corner& corner, double slew, double load, const std::string& netlist, const std::string& pdkRoot);
std::vector<std::string> clockMeasures();

// A trial of a search at one setting (ns). Its measure "stored" is the
// output's final level over the supply, and "delay" its clock-to-Q, which
// is missing where the output never moved.
std::string trialDeck(const CellEntry& cell, const Corner& corner, const Search& search, double setting, const std::vector<double>& slews,
                      double load, const std::string& netlist, const std::string& pdkRoot);

// A pulse limit must serve for storing either level, by either criterion
double longerPulse(double one, double other);
void statePulses(const std::vector<Search>& searches, std::size_t points, FlopFigures& figures);

// Whether a trial passed: the right level, and clock-to-Q within the
// push-out or every judged node within its band
bool trialPassed(const std::map<std::string, double>& results, const Search& search);

// The nodes that a pulse search judges, with the rail of each written node
// and NaN for a passed node, whose level comes from the generous run
std::map<std::string, double> judgedNodes(const CellEntry& cell, const Search& search);

// Measure names of a trial
std::vector<std::string> trialMeasures(const Search& search);

// Steps every search to its limit; each round is one run per open search
void runSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                 const std::string& netlist, const std::string& folder, const std::string& pdkRoot, int workers,
                 const std::string& simulator = "ngspice");

// A node's level in one state from its keep line, or -1 where it has none
int keptLevel(const CellEntry& cell, const std::string& node, int data, int clock, int stored);
std::string nodesets(const CellEntry& cell, double vdd, int data, int clock, int stored, const std::string& prefix,
                     const std::set<std::string>& skip = {});

// One line per finished pulse search, for the report of a corner
std::string pulseReport(const std::vector<Search>& searches, const std::vector<double>& slews);

// A dynamic flop's hold states: a write, then a DC point with the passed
// nodes held at the levels that the write left
std::string writeStateDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& netlist,
                           const std::string& pdkRoot);
// The lines of a netlist's subcircuit, the first or the one named
std::string subcircuitBody(const std::string& path, const std::string& name = "");
std::string pinnedLeakageDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& body,
                              const std::map<std::string, double>& levels, const std::string& pdkRoot);

std::string flopLeakageDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& netlist,
                            const std::string& pdkRoot);

FlopFigures characteriseFlop(const CellEntry& cell, const Corner& corner, const std::vector<double>& delaySlews, const std::string& netlist,
                             const std::string& folder,
                             const std::string& pdkRoot, int workers, std::map<std::string, double>& capRise, std::map<std::string, double>& capFall,
                             std::vector<std::pair<std::string, double>>& leakage, std::vector<std::string>& unsolved, std::string& report);

}  // namespace ixw::character
