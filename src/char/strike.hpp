// ---------------------------------------------------------------------------
// strike.hpp -- least injected charge that upsets a flip-flop
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <functional>
#include <istream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "retention.hpp"
#include "sequential.hpp"
#include "session.hpp"
#include "table.hpp"

namespace ixw::character {

constexpr double ChargeTolerance = 0.01;  // of the stated charge, for the injected one
constexpr int StrikeTrialLimit   = 24;    // trials of one row's search
constexpr double StrikePhase     = 5.0;   // ns, each clock phase of the write
constexpr double DataChange      = 2.0;   // ns after the falling edge, D turns unlike the bit
constexpr double StrikeDelay     = 5.0;   // ns after the falling edge
constexpr double StrikeSlew      = 0.05;  // ns, clock and data edges
constexpr double StrikeStep      = 0.04;  // ns, longest time step just after the strike
constexpr double StrikeLongest   = 0.5;   // ns, longest time step elsewhere in a trial
constexpr double StrikeSpan      = 1.2;   // ns of such steps, six fall times
constexpr double StopMargin      = 0.1;   // ns, the run past the window's end
constexpr double FollowSteps     = 200;   // longest steps over a followed hold
constexpr double ForceConductance = 1e-3; // S, holds a node at its end point before the strike
constexpr double ForceRelease    = 1.0;   // ns before the strike, the end-point sources let go
constexpr double CheckLow        = 0.9;   // of the answer, a fixed-charge trial that must keep the bit
constexpr double CheckHigh       = 1.1;   // of the answer, one that must lose it

// One row: the bit written, then its nodes struck together, each with the
// same charge. A held row starts from the retention end points of the
// holding latch; a clock row strikes with CLK at 'clock' and is judged
// through the next edge too.
enum class Start { Written, Held, Clock };
struct Strike {
    std::string name;
    std::string cell;
    std::vector<std::string> nodes;
    int bit = 0;
    Start start = Start::Written;
    int clock = 0;
};

// Retention end points at one corner: how far from its rail a feedback
// node may come before the device that it gates stops holding (V)
struct EndPoint {
    double pmosGate = 0;  // from VDD, for a node that gates a PMOS
    double nmosGate = 0;  // from VSS, for a node that gates an NMOS
};

// A row's last figures at one corner, where its search starts
struct Seed {
    double charge = 0;     // fC
    double hardening = 0;  // fC, zero where none is given
};

// The study's own figures and its rows
struct StrikeStudy {
    double tauRise = 0, tauFall = 0;  // ps
    double ceiling = 0, floor = 0;    // fC
    double resolution = 0;            // the search ends at fail over pass <= 1 + resolution
    double window = 0;                // ns from the strike to the judgement
    double band = 0;                  // of the supply, a node's distance from its level
    double hold = 0;                  // us, the stated hold time that a moved state is followed to
    std::map<std::string, EndPoint> endPoints;  // by corner
    std::vector<Strike> strikes;
    std::set<std::string> checks;  // cell/row, checked with fixed charges around the answer
    std::vector<Strike> of(const std::string& cell) const;
};
StrikeStudy parseStrikes(std::istream& in, const std::string& source, const Table& table);
StrikeStudy readStrikes(const std::string& path, const Table& table);

// Seeds by cell/row/corner; lines 'seed CELL ROW CORNER FC [HARDENING_FC]'
using Seeds = std::map<std::string, Seed>;
std::string seedKey(const std::string& cell, const std::string& row, const std::string& corner);
Seeds parseSeeds(std::istream& in, const std::string& source);
Seeds readSeeds(const std::string& path);

// ---------------------------------------------------------------------------
// Search and judgement
// ---------------------------------------------------------------------------
struct ChargeTrial {
    double charge;  // fC
    bool lost;
};
struct ChargeAnswer {
    double charge = 0;  // fC, the least seen to lose the bit, or the ceiling
    bool upset = false;
    bool floorLost = false;
    std::vector<ChargeTrial> trials;
};

// A trial at the ceiling; where the bit is lost there, doubling from the
// floor and then halving the logarithm of the bracket. 'loses' runs one
// trial at a charge in fC. Throws past StrikeTrialLimit trials.
ChargeAnswer searchCharge(const StrikeStudy& study, const std::function<bool(double)>& loses);
// The same answer from a seed: a trial at it and one a resolution step to
// the side that brackets it, widening by doubling where the seed is stale
ChargeAnswer searchCharge(const StrikeStudy& study, const std::function<bool(double)>& loses, double seed);
// The most trials that the search can take with the study's figures
int trialBound(const StrikeStudy& study);

// Index of the least charge; the first of equals
std::size_t leastCharge(const std::vector<double>& charges);

// Whether the injected charge is the stated one within ChargeTolerance
bool chargeAgrees(double injected, double stated);

// Whether a node is more than band of the supply from its level (0 or 1)
bool away(double volts, int level, double vdd, double band);

// Whether any node is more than band of the supply from its level (0 or 1).
// A node without a level in 'volts' is an error.
bool bitLost(const std::map<std::string, double>& volts, const std::map<std::string, int>& levels, double vdd, double band);

// Whether a node has a drain of the device that collects against its level:
// an NMOS drain for a high node, a PMOS drain for a low one
bool collects(const std::vector<Device>& devices, const std::string& node, int level);

// The double exponential's peak factor: I0 in A for a charge in fC
double strikeAmplitude(const StrikeStudy& study, double charge);

// ---------------------------------------------------------------------------
// Trials
// ---------------------------------------------------------------------------
// Whether a node is fed through one pass device, a feedback gate node
bool isPassed(const CellEntry& cell, const std::string& node);

// The level at which a feedback node has reached its retention end point,
// by the devices that it gates, and NaN at its other level, from which it
// does not drift to one
double endLevel(const std::vector<Device>& devices, const std::string& node, int level, const EndPoint& end, double vdd);
// Whether a feedback node at 'volts' is past that level
bool pastEnd(double volts, int level, double endLevel);

// The write and the strike, in ns
struct StrikeTimeline {
    Wave clock, data;
    double ramp = 0;
    double strike = 0;
    double end = 0;   // of the window
    double edge = 0;  // the next clock edge, in a followed run
    double stop = 0;  // of the run
};
// With 'held' (us) the latch holds that long after its write and the next
// clock edge follows; the end is then that edge's settling time later.
StrikeTimeline strikeTimeline(int bit, int phase, double window, double held = 0);
// The hold of a followed run (us): the stated hold, or for a clock row the
// window, so that the next edge follows it at once
double followedHold(const StrikeStudy& study, const Strike& strike);

// Points of the pace source, whose corners hold the time step short after the strike
std::string pacePoints(double strike);

// One row's trial: its struck nodes and the nodes judged, each with its
// level, by the names of the netlist
struct StrikePlan {
    std::string name;
    int bit = 0;
    int phase = 1;  // the latch that holds: 1 slave, 0 master
    Start start = Start::Written;
    std::map<std::string, int> struck;
    std::map<std::string, int> judged;    // the output and the holding latch's written nodes
    struct End {
        double at = NAN;  // V, NaN at the level that does not drift
        int level = 0;
    };
    std::map<std::string, End> ends;      // the holding latch's feedback nodes, with their end points
    std::map<std::string, double> forced; // a held row's nodes, held at their end points until just before the strike
};
StrikePlan strikePlan(const CellEntry& cell, const Strike& strike);
// The end point of each feedback node of the holding latch at one corner,
// and for a held row the nodes that start there
void addEndPoints(StrikePlan& plan, const CellEntry& cell, const std::vector<Device>& devices, const EndPoint& end, double vdd);

// The flattened cell with a strike source behind a sense source on each of
// 'nodes', and an end-point source on each of 'forced'; every trial alters
// D and those sources
std::string strikeCircuit(const CellEntry& cell, const StrikeStudy& study, const std::string& header, const std::string& body, double vdd,
                          const std::set<std::string>& nodes, const std::set<std::string>& forced = {});

// A trial's figures: the charge into each struck node (C), the levels at
// the strike and at the window's end (V), each struck node's extremes, and
// the last crossing of either band edge after the strike (ns from it) where
// there is one
struct StrikeRun {
    bool converged = true;
    std::map<std::string, double> injected;
    std::map<std::string, double> before, after;
    std::map<std::string, double> lowest, highest;
    std::map<std::string, double> back;
    std::map<std::string, double> held;  // followed run: levels just before the next edge
    double output = NAN;                 // followed run: the output after the next edge
};
// 'held' (us) follows the run through that hold and the next edge
StrikeRun runStrike(Session& session, const CellEntry& cell, const StrikeStudy& study, double vdd, const std::set<std::string>& sources,
                    const std::set<std::string>& forced, const StrikePlan& plan, double charge, const std::string& label, double held = 0);

// Outcome of a trial at the window's end: every judged node within its
// band, some node past mid-supply from its level, or moved in between
enum class Verdict { Kept, Flipped, Moved };
Verdict judge(const std::map<std::string, double>& volts, const std::map<std::string, int>& levels, double vdd, double band);

// Time from the strike until the node is back within its band for good
// (ns), zero where it never left, NaN where it is out of the band at the
// window's end
double returnTime(const StrikeRun& run, const std::string& node, int level, double vdd, double band);

}  // namespace ixw::character
