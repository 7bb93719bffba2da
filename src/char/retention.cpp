// ---------------------------------------------------------------------------
// retention.cpp -- hold time of a dynamic flop's floating nodes
// ---------------------------------------------------------------------------
#include "retention.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>
#include <sstream>

#include "sequential.hpp"
#include "spice.hpp"

namespace ixw::character {

namespace {

bool supply(const std::string& net) { return net == "vdd" || net == "vss"; }

double parsed(const std::string& word, const std::string& where)
{
    double value = 0;
    if (!readNumber(word, value)) throw InputError(where + ": '" + word + "' is not a number");
    return value;
}

// Start of the next group after 'from' that matches, or npos
std::size_t nextGroup(const std::string& text, const std::regex& group, std::size_t from)
{
    std::smatch match;
    if (from >= text.size() || !std::regex_search(text.cbegin() + static_cast<std::ptrdiff_t>(from), text.cend(), match, group)) return std::string::npos;
    return from + static_cast<std::size_t>(match.position(0));
}

double firstValue(const std::string& text, std::size_t from, std::size_t until, const std::string& what, const std::string& where)
{
    const std::size_t values = text.find("values", from);
    if (values == std::string::npos || values >= until) throw InputError(where + ": no values of the " + what);
    const std::size_t open = text.find('"', values), close = text.find('"', open + 1);
    if (open == std::string::npos || close == std::string::npos || close >= until) throw InputError(where + ": garbled values of the " + what);
    std::string list = text.substr(open + 1, close - open - 1);
    const std::string first = list.substr(0, list.find(','));
    const double value = parsed(std::regex_replace(first, std::regex(R"(\s+)"), ""), where);
    if (!(value > 0)) throw InputError(where + ": the " + what + " is not positive");
    return value;
}

// Levels between 'from' and 'to' on the sweep's grid, both ends included
std::vector<double> path(const Sweep& sweep, double from, double to)
{
    std::vector<double> levels = {from};
    const bool up = to > from;
    if (up)
        for (double v : sweep.volts)
            if (v > from && v < to) levels.push_back(v);
    if (!up)
        for (auto it = sweep.volts.rbegin(); it != sweep.volts.rend(); ++it)
            if (*it < from && *it > to) levels.push_back(*it);
    levels.push_back(to);
    return levels;
}

}  // namespace

std::vector<double> Columns::column(const std::string& name) const
{
    const auto found = std::find(names.begin(), names.end(), lower(name));
    if (found == names.end()) throw InputError("no column " + name);
    const std::size_t index = static_cast<std::size_t>(found - names.begin());
    std::vector<double> values;
    for (const auto& row : rows) values.push_back(row[index]);
    return values;
}

Columns readColumns(const std::string& text, const std::string& where)
{
    Columns columns;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        if (columns.names.empty()) {
            for (const auto& field : fields) columns.names.push_back(lower(field));
            continue;
        }
        const std::string at = where + ":" + std::to_string(number);
        if (fields.size() != columns.names.size()) throw InputError(at + ": expected " + std::to_string(columns.names.size()) + " columns");
        std::vector<double> row;
        for (const auto& field : fields) row.push_back(parsed(field, at));
        columns.rows.push_back(row);
    }
    if (columns.rows.size() < 3) throw InputError(where + ": fewer than three rows");
    return columns;
}

Pulses libertyPulses(const std::string& text, const std::string& cell, const std::string& clock, const std::string& where)
{
    const std::regex anyCell(R"(\bcell\s*\()"), anyPin(R"(\bpin\s*\()");
    const std::regex thisCell("\\bcell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)"), thisPin("\\bpin\\s*\\(\\s*\"?" + clock + "\"?\\s*\\)");
    const std::size_t cellStart = nextGroup(text, thisCell, 0);
    if (cellStart == std::string::npos) throw InputError(where + ": no cell " + cell);
    const std::size_t cellEnd = std::min(nextGroup(text, anyCell, cellStart + 1), text.size());
    const std::size_t pinStart = nextGroup(text, thisPin, cellStart);
    if (pinStart == std::string::npos || pinStart >= cellEnd) throw InputError(where + ": cell " + cell + " has no pin " + clock);
    const std::size_t pinEnd = std::min({nextGroup(text, anyPin, pinStart + 1), cellEnd, text.size()});
    const std::size_t timing = text.find("min_pulse_width", pinStart);
    if (timing == std::string::npos || timing >= pinEnd) throw InputError(where + ": pin " + clock + " of " + cell + " has no min_pulse_width");
    const std::size_t rise = text.find("rise_constraint", timing), fall = text.find("fall_constraint", timing);
    if (rise == std::string::npos || rise >= pinEnd || fall == std::string::npos || fall >= pinEnd)
        throw InputError(where + ": the min_pulse_width of " + cell + " lacks a rise or fall constraint");
    Pulses pulses;
    pulses.high = firstValue(text, rise, std::min(fall > rise ? fall : pinEnd, pinEnd), "clock-high pulse", where);
    pulses.low = firstValue(text, fall, std::min(rise > fall ? rise : pinEnd, pinEnd), "clock-low pulse", where);
    return pulses;
}

std::vector<Device> readDevices(const std::string& body)
{
    std::vector<Device> devices;
    std::istringstream lines(body);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(lower(line));
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.size() < 6 || (fields[0][0] != 'x' && fields[0][0] != 'm')) continue;
        const std::string& model = fields[5];
        if (model.size() < 3 || model.compare(model.size() - 3, 3, "mos") != 0) continue;
        devices.push_back({fields[1], fields[2], fields[3], model});
    }
    if (devices.empty()) throw InputError("the subcircuit holds no MOS device");
    return devices;
}

std::set<std::string> drivenBy(const std::vector<Device>& devices, const std::string& net)
{
    const std::string name = lower(net);
    std::set<std::string> driven;
    for (const Device& device : devices) {
        if (device.gate != name) continue;
        for (const std::string& end : {device.drain, device.source})
            if (!supply(end)) driven.insert(end);
    }
    return driven;
}

std::set<std::string> pullGates(const std::vector<Device>& devices, const std::string& net)
{
    const std::string name = lower(net);
    std::set<std::string> gates;
    for (const Device& device : devices)
        if ((device.drain == name && supply(device.source)) || (device.source == name && supply(device.drain))) gates.insert(device.gate);
    return gates;
}

Sweep readSweep(const Columns& columns, const std::string& forced, double low, double high, const std::string& where)
{
    Sweep sweep;
    try {
        sweep.volts = columns.column("v-sweep");
        sweep.current = columns.column("i(vforce)");
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
    const bool down = sweep.volts.back() < sweep.volts.front();
    if (down) {
        std::reverse(sweep.volts.begin(), sweep.volts.end());
        std::reverse(sweep.current.begin(), sweep.current.end());
    }
    for (std::size_t i = 1; i < sweep.volts.size(); ++i)
        if (!(sweep.volts[i] > sweep.volts[i - 1])) throw InputError(where + ": the sweep of " + forced + " does not run one way");
    sweep.cut = down ? sweep.volts.front() > low + SweepStep / 2 : sweep.volts.back() < high - SweepStep / 2;
    return sweep;
}

double fallbackLevel(const std::string& log)
{
    // The decks find the direction of the drift by an op before the sweep,
    // and a fallback there belongs to no level of the sweep. Its own levels
    // are read after the op's single row.
    const std::size_t opEnd = log.find("No. of Data Rows : 1\n");
    const std::string sweep = opEnd == std::string::npos ? log : log.substr(opEnd);
    const std::size_t fallback = sweep.find("Transient op started");
    if (fallback == std::string::npos) return std::numeric_limits<double>::infinity();
    static const std::regex progress(R"(Reference value\s*:\s*([-+0-9.eE]+))");
    double level = -std::numeric_limits<double>::infinity();
    const std::string before = sweep.substr(0, fallback);
    for (auto it = std::sregex_iterator(before.begin(), before.end(), progress); it != std::sregex_iterator(); ++it) level = parsed((*it)[1], "sweep log");
    return level;
}

Columns cutAt(const Columns& columns, double limit)
{
    if (limit == std::numeric_limits<double>::infinity()) return columns;
    if (!std::isfinite(limit)) throw InputError("ngspice needed its transient fallback before any level of the sweep");
    Columns kept;
    kept.names = columns.names;
    for (const auto& row : columns.rows) {
        if (std::fabs(row.at(0) - limit) < SweepStep / 2) break;
        kept.rows.push_back(row);
    }
    if (kept.rows.size() == columns.rows.size()) throw InputError("the level " + number(limit) + " V is not one of the sweep's");
    if (kept.rows.size() < 3) throw InputError("fewer than three levels of the sweep have a DC solution of their own");
    return kept;
}

void readRestore(Sweep& sweep, const Columns& columns, const std::map<std::string, int>& rails, const std::string& where)
{
    if (rails.empty()) throw InputError(where + ": no driven storage node");
    try {
        // Either sweep may be cut; both keep the levels they share. The
        // restore sweep runs the same way from the same start.
        std::vector<double> volts = columns.column("v-sweep");
        const bool down = volts.size() > 1 && volts.back() < volts.front();
        const std::size_t shared = std::min(volts.size(), sweep.volts.size());
        if (shared < 3) throw InputError("fewer than three levels shared with the leakage sweep");
        const std::size_t offset = down ? sweep.volts.size() - shared : 0;
        if (down) std::reverse(volts.begin(), volts.end());
        const std::size_t skip = down ? volts.size() - shared : 0;
        for (std::size_t i = 0; i < shared; ++i)
            if (std::fabs(volts[skip + i] - sweep.volts[offset + i]) > 1e-9) throw InputError("its levels differ from the leakage sweep's");
        if (volts.size() < sweep.volts.size()) sweep.cut = true;
        sweep.volts = std::vector<double>(sweep.volts.begin() + static_cast<std::ptrdiff_t>(offset), sweep.volts.begin() + static_cast<std::ptrdiff_t>(offset + shared));
        sweep.current = std::vector<double>(sweep.current.begin() + static_cast<std::ptrdiff_t>(offset), sweep.current.begin() + static_cast<std::ptrdiff_t>(offset + shared));
        // A pin's current flows from the node into the source; a node held
        // high is restored by current into it, a node held low by current out
        for (const auto& [node, rail] : rails) {
            std::vector<double> current = columns.column("i(vpin_" + lower(node) + ")");
            if (down) std::reverse(current.begin(), current.end());
            current = std::vector<double>(current.begin() + static_cast<std::ptrdiff_t>(skip), current.begin() + static_cast<std::ptrdiff_t>(skip + shared));
            for (double& value : current) value = rail ? value : -value;
            sweep.restore[lower(node)] = current;
        }
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
}

Ramp readRamp(const Columns& columns, const std::string& forced, double injected, const std::string& where)
{
    std::vector<double> time, volts;
    try {
        time = columns.column("time");
        volts = columns.column("v(" + forced + ")");
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
    // The current is on from 1 ns; each step between two points gives the
    // capacitance at its middle level. The ramp is read up to where the
    // node first turns back, as a latch that flips makes it.
    Ramp ramp;
    double first = 0, last = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i - 1] < 1.01e-9) continue;
        const double step = volts[i] - volts[i - 1];
        if (std::fabs(step) < 1e-4) continue;
        const double farads = injected * (time[i] - time[i - 1]) / step;
        if (!(farads > 0) || !std::isfinite(farads)) break;
        if (ramp.volts.empty()) first = volts[i - 1];
        last = volts[i];
        ramp.volts.push_back((volts[i] + volts[i - 1]) / 2);
        ramp.farads.push_back(farads);
    }
    if (ramp.volts.size() < 3) throw InputError(where + ": the ramp of " + forced + " gives fewer than three positive capacitances");
    ramp.from = std::min(first, last);
    ramp.to = std::max(first, last);
    if (injected < 0) {
        std::reverse(ramp.volts.begin(), ramp.volts.end());
        std::reverse(ramp.farads.begin(), ramp.farads.end());
    }
    return ramp;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() < 2 || x.size() != y.size()) throw InputError("interpolation needs two points or more");
    if (at < x.front() || at > x.back()) throw InputError("level " + number(at) + " V lies outside the sweep");
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    const std::size_t i = upper == x.end() ? x.size() - 1 : static_cast<std::size_t>(upper - x.begin());
    const std::size_t j = i == 0 ? 1 : i;
    const double share = (at - x[j - 1]) / (x[j] - x[j - 1]);
    return y[j - 1] + share * (y[j] - y[j - 1]);
}

double restLevel(const Sweep& sweep, double start)
{
    const double drift = interpolate(sweep.volts, sweep.current, start);
    if (drift == 0) return start;
    const bool up = drift > 0;
    const std::vector<double> levels = path(sweep, start, up ? sweep.volts.back() : sweep.volts.front());
    double lastLevel = start, lastCurrent = drift;
    for (std::size_t k = 1; k < levels.size(); ++k) {
        const double current = interpolate(sweep.volts, sweep.current, levels[k]);
        if ((current > 0) != up || current == 0) return lastLevel + (levels[k] - lastLevel) * lastCurrent / (lastCurrent - current);
        lastLevel = levels[k];
        lastCurrent = current;
    }
    return levels.back();
}

double endPoint(const Sweep& sweep, double start, double rest, double holdCurrent)
{
    if (sweep.restore.empty()) throw InputError("no restoring current to find an end point on");
    for (const auto& [node, values] : sweep.restore)
        if (interpolate(sweep.volts, values, start) < holdCurrent) return start;
    if (rest == start) return std::nan("");
    const std::vector<double> levels = path(sweep, start, rest);
    for (std::size_t k = 1; k < levels.size(); ++k) {
        double nearest = std::nan("");
        for (const auto& [node, values] : sweep.restore) {
            const double before = interpolate(sweep.volts, values, levels[k - 1]), after = interpolate(sweep.volts, values, levels[k]);
            if (after >= holdCurrent) continue;
            const double level = levels[k - 1] + (levels[k] - levels[k - 1]) * (holdCurrent - before) / (after - before);
            if (std::isnan(nearest) || std::fabs(level - start) < std::fabs(nearest - start)) nearest = level;
        }
        if (!std::isnan(nearest)) return nearest;
    }
    return std::nan("");
}

double driftTime(const Sweep& sweep, const Ramp& ramp, double from, double to)
{
    if (from == to) return 0;
    const std::vector<double> levels = path(sweep, from, to);
    const bool up = to > from;
    double seconds = 0, last = 0;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double current = interpolate(sweep.volts, sweep.current, levels[k]);
        if ((current > 0) != up || current == 0) return std::numeric_limits<double>::infinity();
        const double farads = interpolate(ramp.volts, ramp.farads, std::clamp(levels[k], ramp.volts.front(), ramp.volts.back()));
        const double rate = farads / std::fabs(current);
        if (k > 0) seconds += (rate + last) / 2 * std::fabs(levels[k] - levels[k - 1]);
        last = rate;
    }
    return seconds * 1e6;
}

Hold holdOf(const Sweep& sweep, const Ramp& ramp, double start)
{
    Hold hold;
    hold.start = start;
    hold.rest = restLevel(sweep, start);
    hold.end = endPoint(sweep, start, hold.rest);
    // Cut before its end point or rest, a node still holds for at least
    // the time it takes to reach the cut
    const bool atCut = hold.rest == sweep.volts.back() || hold.rest == sweep.volts.front();
    if (std::isnan(hold.end) && sweep.cut && atCut && driftTime(sweep, ramp, start, hold.rest) < RetentionCeiling)
        throw InputError("the sweep stops at " + number(hold.rest) + " V, before the node reaches its end point or comes to rest");
    if (std::isnan(hold.end)) return hold;
    hold.micros = std::min(driftTime(sweep, ramp, start, hold.end), RetentionCeiling);
    hold.reached = hold.micros < RetentionCeiling;
    return hold;
}

std::size_t shortestHold(const std::vector<Hold>& holds)
{
    if (holds.empty()) throw InputError("no hold time to pick from");
    std::size_t least = 0;
    for (std::size_t i = 1; i < holds.size(); ++i)
        if (holds[i].micros < holds[least].micros) least = i;
    return least;
}

std::string caseName(const HoldCase& hold) { return std::string(hold.phase ? "slave" : "master") + "_holds_" + std::to_string(hold.bit); }

namespace {

constexpr double WriteSlew = 0.05;  // ns, the clock edge of the stated pulse

struct Waves {
    Wave clock, data;
    double close = 0;
};

// The latch first holds the other bit, takes its bit in one pulse of the
// stated width, and then holds it with D unlike it
Waves writeWaves(const HoldCase& hold, double pulse)
{
    const double tc = WriteSlew / (SlewUpper - SlewLower), phase = 3 + 2 * tc, e1 = 1 + tc;
    Waves waves{{0, {}}, {1 - hold.bit, {}}, 0};
    if (hold.phase) {
        const double f1 = e1 + phase, e2 = f1 + phase + 3;
        waves.close = e2 + pulse;
        waves.clock.edges = {e1, f1, e2, waves.close};
        waves.data.edges = {f1 + 2, waves.close + 2};
    } else {
        const double f2 = e1 + phase + 3;
        waves.close = f2 + pulse;
        waves.clock.edges = {e1, f2, waves.close};
        waves.data.edges = {e1 + 3, waves.close + 2};
    }
    return waves;
}

}  // namespace

double closingEdge(const HoldCase& hold, double pulse) { return writeWaves(hold, pulse).close; }

std::string holdWriteDeck(const CellEntry& cell, const HoldCase& hold, double vdd, double pulse, double holdNs, const std::string& header,
                          const std::string& netlist, const Target* target)
{
    const Waves waves = writeWaves(hold, pulse);
    const double tc = WriteSlew / (SlewUpper - SlewLower), read = waves.close + SettleTime, end = waves.close + std::max(holdNs, SettleTime + 0.5);
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs[0].first);

    std::ostringstream deck;
    deck << "* ixw-hold " << cell.name << " write of " << caseName(hold) << " with a " << number(pulse) << " ns pulse\n";
    deck << ".include \"" << header << "\"\n.include \"" << netlist << "\"\n";
    deck << ".option reltol=1e-4 abstol=1e-15 chgtol=1e-18\n";
    deck << "vvdd vdd 0 pwl(0 0 " << ns(SupplyRamp) << " " << number(vdd) << ")\nvvss vss 0 0\n";
    deck << "v" << clockPin << " " << clockPin << " 0 " << pwl(waves.clock, tc, vdd) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << pwl(waves.data, tc, vdd) << "\n";
    deck << "xdut";
    for (const auto& port : cell.ports) deck << " " << lower(port);
    deck << " " << cell.name << "\n";
    deck << "cload " << out << " 0 " << number(cell.loads.front() * 1e-12) << "\n";
    // A long hold takes long steps once the write is over
    const double longest = std::max(0.02, (end - read) / 400);
    deck << ".tran 1p " << ns(end) << " 0 " << ns(longest) << "\n";
    deck << ".meas tran stored find v(" << out << ") at=" << ns(read) << "\n";
    for (const LatchNode& node : cell.latchNodes)
        deck << ".meas tran level_" << lower(node.node) << " find v(xdut." << lower(node.node) << ") at=" << ns(read) << "\n";
    if (target)
        deck << ".meas tran reach when v(xdut." << lower(target->node) << ")=" << number(target->volts) << " " << (target->rising ? "rise" : "fall")
             << "=1 td=" << ns(read) << "\n";
    deck << ".end\n";
    return deck.str();
}

double sweepLow(double start) { return std::min(start, 0.0) - SweepMargin; }
double sweepHigh(double start, double vdd) { return std::max(start, vdd) + SweepMargin; }

namespace {

// Title, models, supplies and the flattened cell with its clock and D held
std::string holdHead(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                     const std::string& title)
{
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data);
    std::ostringstream deck;
    deck << "* ixw-hold " << cell.name << " " << title << ", " << caseName(hold) << "\n";
    deck << ".include \"" << header << "\"\n";
    deck << ".option reltol=1e-4 abstol=1e-15\n";
    deck << "vvdd vdd 0 " << number(vdd) << "\nvvss vss 0 0\n";
    deck << "v" << clockPin << " " << clockPin << " 0 " << number((1 - hold.phase) * vdd) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << number((1 - hold.bit) * vdd) << "\n";
    return deck.str() + body;
}

// Node sets of the held state on every kept node that the deck does not fix
std::string restNodesets(const CellEntry& cell, const HoldCase& hold, double vdd, std::set<std::string> fixed)
{
    for (const Keep& keep : cell.keeps)
        if (std::any_of(fixed.begin(), fixed.end(), [&](const std::string& name) { return lower(name) == lower(keep.node); })) fixed.insert(keep.node);
    return nodesets(cell, vdd, 1 - hold.bit, 1 - hold.phase, hold.bit, "", fixed);
}

// The cell held with the node forced to a level by vforce, the other
// floating nodes held by sources, and the driven nodes at their pins
std::string forcedCircuit(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                          const std::string& title, const std::string& forced, double level, const std::map<std::string, double>& pinned,
                          const std::map<std::string, double>& open, const std::map<std::string, double>& pins)
{
    std::ostringstream deck;
    deck << holdHead(cell, hold, vdd, header, body, title);
    std::set<std::string> fixed = {forced};
    auto sources = [&](const char* prefix, const std::map<std::string, double>& levels) {
        for (const auto& [name, value] : levels) {
            deck << prefix << lower(name) << " " << lower(name) << " 0 " << number(value) << "\n";
            fixed.insert(name);
        }
    };
    sources("vhold_", pinned);
    sources("vpin_", pins);
    // The open latch's passed nodes sit behind pass devices that are barely
    // on at the cold corners, where they would leave no DC solution
    sources("vopen_", open);
    deck << "vforce " << lower(forced) << " 0 " << number(level) << "\n";
    deck << restNodesets(cell, hold, vdd, fixed);
    return deck.str();
}

}  // namespace

std::string sweepDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                      const std::string& forced, double start, const std::map<std::string, double>& pinned,
                      const std::map<std::string, double>& open, const std::map<std::string, double>& pins, double to)
{
    const double low = sweepLow(start), high = sweepHigh(start, vdd);
    const std::string down = number(start) + " " + number(low) + " " + number(-SweepStep), up = number(start) + " " + number(high) + " " + number(SweepStep);
    const std::string title = forced + " forced" + (pins.empty() ? "" : ", driven nodes at their band edges");

    std::ostringstream deck;
    deck << forcedCircuit(cell, hold, vdd, header, body, title, forced, start, pinned, open, pins);
    deck << ".control\nset wr_singlescale\nset wr_vecnames\n";
    // The leakage sweep runs from the start the way the node drifts, the
    // restore sweep over the same levels
    if (pins.empty()) {
        deck << "op\nlet drift = i(vforce)\nif drift < 0\n  dc vforce " << down << "\nelse\n  dc vforce " << up << "\nend\n";
        deck << "wrdata sweep.txt i(vforce)\n";
    } else {
        deck << "op\ndc vforce " << (to < start ? down : up) << "\n";
        deck << "wrdata restore.txt";
        for (const auto& [name, level] : pins) deck << " i(vpin_" << lower(name) << ")";
        deck << "\n";
    }
    deck << "echo \"swept = 1\"\n.endc\n.end\n";
    return deck.str();
}

std::string restoringDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                          const std::string& forced, double level, const std::map<std::string, double>& pinned,
                          const std::map<std::string, double>& open)
{
    return forcedCircuit(cell, hold, vdd, header, body, forced + " forced", forced, level, pinned, open, {}) +
           ".control\nop\nlet restoring = i(vforce)\necho \"restoring = $&restoring\"\n.endc\n.end\n";
}

std::string rampDeck(const CellEntry& cell, const HoldCase& hold, double vdd, const std::string& header, const std::string& body,
                     const std::string& forced, double injected, const std::map<std::string, double>& floating,
                     const std::map<std::string, double>& open)
{
    std::ostringstream deck;
    deck << holdHead(cell, hold, vdd, header, body, forced + " driven by " + number(injected) + " A");
    std::set<std::string> fixed;
    for (const auto* levels : {&floating, &open})
        for (const auto& [name, level] : *levels) {
            deck << ".ic v(" << lower(name) << ")=" << number(level) << "\n";
            fixed.insert(name);
        }
    deck << restNodesets(cell, hold, vdd, fixed);
    deck << "iforce 0 " << lower(forced) << " pwl(0 0 1n 0 1.001n " << number(injected) << ")\n";
    deck << ".control\nset wr_singlescale\nset wr_vecnames\n";
    deck << "tran 50p " << ns(1 + RampTime) << "\n";
    deck << "wrdata ramp.txt v(" << lower(forced) << ")\n";
    deck << "echo \"ramped = 1\"\n.endc\n.end\n";
    return deck.str();
}

}  // namespace ixw::character
