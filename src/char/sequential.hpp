// ---------------------------------------------------------------------------
// sequential.hpp -- decks and searches of a rising-edge flip-flop
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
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

// Limits of the searches. Every search ends at the last step of the
// bisection that it replaced, its range over 256 (9.8 ps for setup and
// hold, 3.2 to 9.4 ps for the pulses), and fails past the trial count. A
// third of the steps bisect at worst, and eight halvings of a range then
// take 24 trials.
constexpr int ResolutionSteps = 256;  // of a search's range
constexpr int TrialLimit = 32;
constexpr double GuessStep = 0.05;    // ns, first step from another corner's or level's answer without a figure
constexpr double NeighbourStep = 0.02; // ns, the same from a neighbour's answer in the table
constexpr double FigureRange = 8;     // a figure serves the interpolation within this factor of its bound
constexpr const char* ReferenceKey = "reference ";  // an answer's key for a search's generous clock-to-Q
constexpr double PushOut = 1.10;      // clock-to-Q may grow by 10 % at a constraint's limit

// A pulse must also leave every node of the written latch within 10 % of
// the supply from its rail, or from its level after a generous pulse for a
// node behind one pass device, 20 ns after the closing edge.
constexpr double NodeBand = 0.10;
constexpr double SettleTime = 20.0;  // ns
constexpr double TrialStep = 0.1;    // ns, longest time step of a search's trial
constexpr double SupplyRamp = 0.5;   // ns, the supply's rise at the start of a clock-to-Q or write deck
constexpr double SettledLevel = 0.9; // of the swing, where the output counts as settled

// One search for a limit, with the trials it ran
struct Search {
    Search(std::string kind, int data, std::size_t slewData, std::size_t slewClock, double pass, double fail, double reference = 0)
        : kind(std::move(kind)), data(data), slewData(slewData), slewClock(slewClock), pass(pass), fail(fail), reference(reference)
    {
    }
    std::string kind;  // setup, hold, high or low
    int data = 0;      // the level that must be stored
    std::size_t slewData = 0, slewClock = 0;
    double pass = 0, fail = 0;  // ns; the generous end and the floor, then the limit's bracket
    double reference = 0;       // clock-to-Q at the generous end, ns
    bool nodes = false;         // judged on the written latch's nodes, not on the push-out
    bool bounded = false;       // a pulse that passed at a longer one of its kind, and was not searched further
    std::map<std::string, double> expected;  // node: its level over the supply
    double guess = NAN;         // ns, a neighbour's answer to start from
    double slope = NAN;         // the neighbour's figure per ns near its answer
    double step = GuessStep;    // ns, the first step away from the guess
    double shift = NAN;         // ns, the last corner's answer, the guess once scaled
    double before = NAN;        // ns, the last corner's generous clock-to-Q, which scales it
    double answerSlope = NAN;   // this search's, for its neighbours
    double settled = 0;         // ns from the clock edge until the generous run's output settled
    struct Trial {
        double setting;
        bool passed;
        double figure;
        bool shared = false;  // one run judged for another search of its group too, and counted there
    };
    std::vector<Trial> trials;  // in the order run, the generous reference first
};

// A trial's waveforms and the times its measures use, in ns
struct Timeline {
    Wave clock, data;
    double edge = 0;     // the clock edge from which clock-to-Q is taken
    double settled = 0;  // when the judged nodes are read
    double end = 0;
};
Timeline trialTimeline(const Search& search, double setting, double tc, double td);

// The points of a PWL source, as pwl() and ngspice's alter command take them
std::string pwlPoints(const Wave& wave, double ramp, double vdd);

// The names of a clock-to-Q point's measures; the point that gives the
// clock's energy and pin capacitance runs an extra clock cycle
std::vector<std::string> clockMeasures(bool energy = false);
// A row of clock-to-Q points, one per load, in one session; the first
// point of the row runs the clock's cycle where `energy` is set
std::vector<std::map<std::string, double>> clockRow(const CellEntry& cell, const Corner& corner, double slew, const std::vector<double>& loads,
                                                    bool energy, const std::string& netlist, const std::string& folder, const std::string& pdkRoot,
                                                    const std::string& simulator = "ngspice");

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

// A trial's distance from its bound, at or below zero where it passes: the
// logarithm of clock-to-Q's growth over the reference, or of the worst
// judged node's distance from its level, over its bound. The logarithm makes
// the figure of a setup or hold nearly straight over a bracket, where
// clock-to-Q itself climbs steeply towards the failing side. NaN where the
// output never moved, where a failed trial's figure would say it passed, and
// beyond a factor of FigureRange either side of the bound, where a latch has
// flipped or nothing has moved and the figure says no more than the verdict.
double trialFigure(const std::map<std::string, double>& results, const Search& search);

// The nodes that a pulse search judges, with the rail of each written node
// and NaN for a passed node, whose level comes from the generous run
std::map<std::string, double> judgedNodes(const CellEntry& cell, const Search& search);

// Searches every limit. The searches of one kind, level and slews that
// differ only in their judgement share one session and one generous run.
// Each starts from the answers of its neighbours in the table, or from
// `previous` (answers of the last corner, by search name). planSearches
// appends the searches to a pool's tasks; runSearches runs them alone.
void planSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                  const std::string& netlist, const std::string& folder, const std::string& pdkRoot, const std::string& simulator,
                  const std::map<std::string, double>& previous, std::vector<Task>& tasks);
void runSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                 const std::string& netlist, const std::string& folder, const std::string& pdkRoot, int workers,
                 const std::string& simulator = "ngspice", const std::map<std::string, double>& previous = {});

// A search's run folder and key, as setup1_0_2 or high0n_0_1
std::string searchName(const Search& search);

// One line per search: its kind, slews, answer, bracket and trials
std::string searchReport(const std::vector<Search>& searches, const std::vector<double>& slews);

// A node's level in one state from its keep line, or -1 where it has none
int keptLevel(const CellEntry& cell, const std::string& node, int data, int clock, int stored);

// The keep line of a node named in any case, or null
const Keep* keepOf(const CellEntry& cell, const std::string& node);

// A node's level while one latch holds the bit and D is unlike it: the
// slave (phase 1) holds with CLK low, the master with CLK high. A node
// without a keep line is an error.
int heldLevel(const CellEntry& cell, const std::string& node, int bit, int phase);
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

// A flop's runs at one corner as tasks of the corner's pool: the rows of
// clock-to-Q, the searches, which start from the answers in `previous`, and
// the hold states for leakage. The object must stay in place from its plans
// until the pool has run.
class FlopRun {
public:
    FlopRun(const CellEntry& cell, const Corner& corner, const std::vector<double>& delaySlews, const std::string& netlist, const std::string& folder,
            const std::string& pdkRoot, const std::map<std::string, double>& previous, const std::string& simulator = "ngspice");
    // The rows, the searches and the hold states, each appended to a pool's tasks
    void planRows(std::vector<Task>& tasks);
    void planSearches(std::vector<Task>& tasks);
    void planStates(std::vector<Task>& tasks);
    FlopFigures finish(std::map<std::string, double>& capRise, std::map<std::string, double>& capFall,
                       std::vector<std::pair<std::string, double>>& leakage, std::vector<std::string>& unsolved, std::string& report,
                       std::map<std::string, double>& answers);
    // Searches and their trials by kind, a run shared by a group counted once
    std::string trialSummary() const;

private:
    std::string stateFolder(int data, int clock, int stored) const;

    const CellEntry& cell;
    Corner corner;
    std::vector<double> delaySlews;
    std::string netlist, folder, pdkRoot;
    std::map<std::string, double> previous;
    std::string simulator;
    std::vector<std::vector<std::map<std::string, double>>> rows;
    std::vector<Run> states, held;
    std::vector<Search> searches;
};

}  // namespace ixw::character
