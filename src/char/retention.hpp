// ---------------------------------------------------------------------------
// retention.hpp -- hold time of a dynamic flop's floating nodes
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "table.hpp"

namespace ixw::character {

constexpr double RetentionCeiling = 1e6;  // us, printed for a node that never reaches its end point
constexpr double SweepStep = 0.01;        // V
constexpr double SweepMargin = 0.1;       // V past the rails and the start level
constexpr double RampCurrent = 1e-6;      // A, drives a node over its range to give its capacitance
constexpr double RampTime = 40.0;         // ns, long enough for 10 fF over 4 V
constexpr double SecondWindow = 3.0;      // the transient runs to this many times the integral
constexpr double SecondShare = 0.9;       // share of the way to its end state where no end point is reached
constexpr double HoldCurrent = 100e-9;    // A, least restoring current of a held storage node

// Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale
struct Columns {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    std::vector<double> column(const std::string& name) const;
};
Columns readColumns(const std::string& text, const std::string& where);

// A flop's minimum clock pulses in a Liberty file, at the first clock slew (ns)
struct Pulses {
    double high = 0;
    double low = 0;
};
Pulses libertyPulses(const std::string& text, const std::string& cell, const std::string& clock, const std::string& where);

// Devices of a flattened subcircuit body
struct Device {
    std::string drain, gate, source;
    std::string model;  // lower case, as sg13_hv_pmos
};
std::vector<Device> readDevices(const std::string& body);
// The diffusion ends, other than the supplies, of every device that a net gates
std::set<std::string> drivenBy(const std::vector<Device>& devices, const std::string& net);
// The gates of every device that ties a net to a supply
std::set<std::string> pullGates(const std::vector<Device>& devices, const std::string& net);

// A node forced over a DC sweep: the net current that the cell drives into
// it, and for each storage node that it drives the current that pulls that
// node back to its rail from the edge of its band
struct Sweep {
    std::vector<double> volts;
    std::vector<double> current;  // A
    std::map<std::string, std::vector<double>> restore;
    bool cut = false;  // ngspice found no DC point past its last level
};
// A sweep runs from the start level the way the node drifts, and it ends
// early where the latch flips at cold corners; one that stops short of
// 'low' or 'high' is cut there. Its levels are kept rising.
Sweep readSweep(const Columns& columns, const std::string& forced, double low, double high, const std::string& where);
// The level from which an ngspice sweep log shows a point solved only by
// the transient fallback, whose results are no DC solution; infinity where
// none is
double fallbackLevel(const std::string& log);
// Keeps the rows of a sweep before the level 'limit'
Columns cutAt(const Columns& columns, double limit);
void readRestore(Sweep& sweep, const Columns& columns, const std::map<std::string, int>& rails, const std::string& where);

// The node's capacitance against its level, from a constant current that
// drives it from its start with the latch in hold and its other floating
// nodes free
struct Ramp {
    std::vector<double> volts;   // middle level of each step
    std::vector<double> farads;
    double from = 0, to = 0;     // lowest and highest level the steps cover
};
Ramp readRamp(const Columns& columns, const std::string& forced, double injected, const std::string& where);

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// Where the node comes to rest from its start: the first zero of the
// current in the direction it drifts, or the end of the sweep
double restLevel(const Sweep& sweep, double start);
// The first level between start and rest at which a driven node's
// restoring current falls below the hold current; the start itself where
// it is already below, and NaN where it never falls
double endPoint(const Sweep& sweep, double start, double rest, double holdCurrent = HoldCurrent);
// Time to drift from one level to another, the integral of C dV / I (us)
double driftTime(const Sweep& sweep, const Ramp& ramp, double from, double to);

struct Hold {
    double start = 0, rest = 0, end = 0;  // V; end is NaN where none is reached
    double micros = RetentionCeiling;
    bool reached = false;
};
// A cut sweep must show the end point or the rest before its cut
Hold holdOf(const Sweep& sweep, const Ramp& ramp, double start);

// Index of the shortest hold; the first of equals
std::size_t shortestHold(const std::vector<Hold>& holds);

// The written state that a latch holds: phase is the clock level while it
// is written, and it holds at the other with D unlike its bit
struct HoldCase {
    int phase = 1;
    int bit = 0;
};
std::string caseName(const HoldCase& hold);

// A write with the stated pulse and a real closing edge, then a hold for
// holdNs; the latch's nodes are read 20 ns after the closing edge, and a
// target crossing is measured where one is given
struct Target {
    std::string node;
    double volts = 0;
    bool rising = true;
};
std::string holdWriteDeck(const CellEntry& cell, const HoldCase& hold, double vdd, double pulse, double holdNs, const std::string& header,
                          const std::string& netlist, const Target* target = nullptr);
double closingEdge(const HoldCase& hold, double pulse);  // ns

// A DC sweep of one node of the holding latch, the other floating nodes
// held by sources. With pins, the driven storage nodes are held at the
// edges of their bands, and the deck gives their currents.
std::string sweepDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                      const std::string& forced, double start, const std::map<std::string, double>& pinned,
                      const std::map<std::string, double>& open, const std::map<std::string, double>& pins = {}, double to = 0);
// A DC point with the node held at a level, whose measure "restoring" is
// the current that the cell drives into it
std::string restoringDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                          const std::string& forced, double level, const std::map<std::string, double>& pinned,
                          const std::map<std::string, double>& open);
// The ramp of one node by a constant current, every floating node free
// from the level that the write left
std::string rampDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                     const std::string& forced, double injected, const std::map<std::string, double>& floating,
                     const std::map<std::string, double>& open);
double sweepLow(double start);
double sweepHigh(double start, double vdd);

}  // namespace ixw::character
