// ---------------------------------------------------------------------------
// sequential.cpp -- decks and searches of a rising-edge flip-flop
// ---------------------------------------------------------------------------
#include "sequential.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <memory>
#include <set>
#include <sstream>

#include "characterise.hpp"
#include "search.hpp"
#include "session.hpp"
#include "spice.hpp"

namespace ixw::character {

namespace {

constexpr double QuickSlew = 0.05;  // ns, edges that only set a state up

double rampOf(double slew) { return slew / (SlewUpper - SlewLower); }

// Deck head: models, netlist, supplies, the cell and its load. A ramped
// deck starts with the supply and every node at 0 V and writes its state
// with the first clock edges, so the floating nodes of a dynamic flop need
// neither node sets nor a shunt to give an operating point.
std::string head(const CellEntry& cell, const Corner& corner, const std::string& title, const std::string& netlist, const std::string& pdkRoot,
                 double load, bool ramped)
{
    std::ostringstream deck;
    deck << "* ixw-char " << cell.name << " " << title << ", " << corner.name << "\n";
    deck << modelLines(corner, pdkRoot) << ".include \"" << netlist << "\"\n";
    deck << ".temp " << number(corner.temp) << "\n.option reltol=1e-4\n";
    if (ramped)
        deck << "vvdd vdd 0 pwl(0 0 " << number(SupplyRamp * 1e-9) << " " << number(corner.vdd) << ")\nvvss vss 0 0\n";
    else
        deck << "vvdd vdd 0 " << number(corner.vdd) << "\nvvss vss 0 0\n";
    deck << "xdut";
    for (const auto& port : cell.ports) deck << " " << lower(port);
    deck << " " << cell.name << "\n";
    deck << "cload " << lower(cell.outputs[0].first) << " 0 " << number(load * 1e-12) << "\n";
    return deck.str();
}

// The run goes a little past the last measure: ngspice can lose its time
// step right at the stop time of a stiff circuit.
std::string tranLine(double end, double slew, double scale = 1)
{
    const double step = std::min(slew / 4, 0.02) * scale;
    return "tran " + number(step * 1e-9 / 10) + " " + number((end + 0.137) * 1e-9) + " 0 " + number(step * 1e-9);
}

std::string tran(double end, double slew, double scale = 1) { return "." + tranLine(end, slew, scale) + "\n"; }

// A search's trials take longer steps than a table point, since each only
// passes or fails against a generous run with the same steps
std::string trialTran(double end)
{
    return "tran " + number(TrialStep * 1e-9 / 10) + " " + number(end * 1e-9) + " 0 " + number(TrialStep * 1e-9);
}

// DC point of a held state: the power drawn from the supply and inputs, and the stored level
std::string leakageControl(const CellEntry& cell, double vdd, int data, int clock)
{
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs[0].first);
    std::ostringstream text;
    text << ".control\nop\n";
    text << "let leakage_w = -" << number(vdd) << "*i(vvdd) - " << number(clock * vdd) << "*i(v" << clockPin << ") - " << number(data * vdd) << "*i(v"
         << dataPin << ")\n";
    text << "let stored = v(" << out << ")/" << number(vdd) << "\n";
    text << "echo \"leakage_w = $&leakage_w\"\necho \"stored = $&stored\"\n.endc\n.end\n";
    return text.str();
}

// A clock-to-Q run at one point: its waveforms, its end and its measures.
// After the supply's ramp the first clock cycle stores a 0; the first point
// of a table then runs a cycle with D held for the clock's own energy. D
// rises 1 ns into a low phase, so that the next rising edge stores a 1, and
// falls likewise for the edge after. A phase lasts the clock's ramp, 2 ns
// and 20 ns per pF of load, so that the output has settled before the
// next edge and the supply's charge of its edge is whole.
struct ClockRun {
    Wave clock, data;
    double tc = 0, td = 0, end = 0;
    std::vector<std::string> measures;  // as control commands
};

ClockRun clockRun(const CellEntry& cell, const Corner& corner, double slew, double load, bool energy)
{
    ClockRun run;
    const double tc = rampOf(slew), td = rampOf(QuickSlew), phase = 2 + tc + 20 * load;
    const double e1 = 1 + tc, f1 = e1 + phase, e2 = f1 + phase, f2 = e2 + phase;
    const double dRise = (energy ? f2 : f1) + 1, e3 = dRise + phase, f3 = e3 + phase, dFall = f3 + 1, e4 = dFall + phase, end = e4 + phase;
    const double v = corner.vdd;
    const std::string clock = lower(cell.flop.clock), data = lower(cell.flop.data), out = lower(cell.outputs[0].first);
    run.clock = energy ? Wave{0, {e1, f1, e2, f2, e3, f3, e4}} : Wave{0, {e1, f1, e3, f3, e4}};
    run.data = {0, {dRise, dFall}};
    run.tc = tc;
    run.td = td;
    run.end = end;

    // The output's rise is counted from the measured clock edge on, past any
    // movement while the supply comes up
    const std::string mid = number(Threshold * v), low = number(SlewLower * v), high = number(SlewUpper * v), after = ns(e3 - tc);
    const std::string third = energy ? "3" : "2", fourth = energy ? "4" : "3";
    auto& m = run.measures;
    m.push_back("meas tran delay_rise trig v(" + clock + ") val=" + mid + " rise=" + third + " targ v(" + out + ") val=" + mid + " rise=1 td=" + after);
    m.push_back("meas tran delay_fall trig v(" + clock + ") val=" + mid + " rise=" + fourth + " targ v(" + out + ") val=" + mid + " fall=last");
    m.push_back("meas tran slew_rise trig v(" + out + ") val=" + low + " rise=1 td=" + after + " targ v(" + out + ") val=" + high + " rise=1 td=" +
                after);
    m.push_back("meas tran slew_fall trig v(" + out + ") val=" + high + " fall=last targ v(" + out + ") val=" + low + " fall=last");
    auto integral = [&](const std::string& name, const std::string& source, double from, double to) {
        m.push_back("meas tran " + name + " integ i(" + source + ") from=" + ns(from) + " to=" + ns(to));
    };
    integral("charge_out_rise", "vvdd", e3 - tc / 2, f3 - tc / 2);
    integral("charge_out_fall", "vvdd", e4 - tc / 2, end);
    if (energy) {
        integral("charge_clock_rise", "vvdd", e2 - tc / 2, f2 - tc / 2);
        integral("charge_clock_fall", "vvdd", f2 - tc / 2, dRise - td / 2);
        integral("charge_in_clock_rise", "v" + clock, e2 - tc / 2, f2 - tc / 2);
        integral("charge_in_clock_fall", "v" + clock, f2 - tc / 2, dRise - td / 2);
    }
    integral("charge_in_data_rise", "v" + data, dRise - td / 2, e3 - tc / 2);
    integral("charge_in_data_fall", "v" + data, dFall - td / 2, e4 - tc / 2);
    return run;
}

}  // namespace

std::string pwlPoints(const Wave& wave, double ramp, double vdd)
{
    std::ostringstream text;
    int level = wave.start;
    text << "0 " << number(level * vdd);
    double last = 0;
    for (double edge : wave.edges) {
        const double begin = edge - ramp / 2, end = edge + ramp / 2;
        if (begin <= last) throw InputError("waveform edges closer than their ramp");
        text << " " << ns(begin) << " " << number(level * vdd);
        level = 1 - level;
        text << " " << ns(end) << " " << number(level * vdd);
        last = end;
    }
    return text.str();
}

std::string pwl(const Wave& wave, double ramp, double vdd) { return "pwl(" + pwlPoints(wave, ramp, vdd) + ")"; }

std::vector<std::string> clockMeasures(bool energy)
{
    std::vector<std::string> names = {"delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_out_rise", "charge_out_fall"};
    if (energy) names.insert(names.end(), {"charge_clock_rise", "charge_clock_fall", "charge_in_clock_rise", "charge_in_clock_fall"});
    names.insert(names.end(), {"charge_in_data_rise", "charge_in_data_fall"});
    return names;
}

std::vector<std::map<std::string, double>> clockRow(const CellEntry& cell, const Corner& corner, double slew, const std::vector<double>& loads,
                                                    bool energy, const std::string& netlist, const std::string& folder, const std::string& pdkRoot,
                                                    const std::string& simulator)
{
    const std::string clock = lower(cell.flop.clock), data = lower(cell.flop.data);
    const double v = corner.vdd;
    const ClockRun first = clockRun(cell, corner, slew, loads.front(), energy);
    std::ostringstream circuit;
    circuit << head(cell, corner, "clock to output", netlist, pdkRoot, loads.front(), true);
    circuit << "v" << clock << " " << clock << " 0 " << pwl(first.clock, first.tc, v) << "\n";
    circuit << "v" << data << " " << data << " 0 " << pwl(first.data, first.td, v) << "\n.end\n";

    // The phases stretch with the load, so each point sets its own
    // waveforms, and the rows of a cell share a circuit
    Session& session = workerSession(cell.name + " " + corner.name + " clock " + netlist, folder, circuit.str(), spiceInit(pdkRoot), simulator);
    std::vector<std::map<std::string, double>> points;
    for (std::size_t l = 0; l < loads.size(); ++l) {
        const double load = loads[l];
        const ClockRun run = clockRun(cell, corner, slew, load, energy && l == 0);
        std::vector<std::string> commands = {"destroy all", "echo slew " + number(slew) + " ns, load " + number(load) + " pF", "alter cload " + number(load * 1e-12),
                                             "alter @v" + clock + "[pwl] = [ " + pwlPoints(run.clock, run.tc, v) + " ]",
                                             "alter @v" + data + "[pwl] = [ " + pwlPoints(run.data, run.td, v) + " ]",
                                             tranLine(run.end, std::min(slew, QuickSlew), loadStep(load))};
        commands.insert(commands.end(), run.measures.begin(), run.measures.end());
        points.push_back(session.step(commands, clockMeasures(energy && l == 0)));
    }
    return points;
}

std::map<std::string, double> judgedNodes(const CellEntry& cell, const Search& search)
{
    const bool pulse = search.kind == "high" || search.kind == "low";
    if (!pulse) throw InputError(cell.name + ": only a pulse search is judged on the latch's nodes");
    // The nodes are read while the clock rests at its level after the closing edge
    const int phase = search.kind == "high", rest = 1 - phase, d = search.data;
    std::map<std::string, double> nodes;
    for (const LatchNode& latchNode : cell.latchNodes) {
        if (latchNode.phase != phase) continue;
        if (latchNode.passed) {
            nodes[latchNode.node] = std::nan("");
            continue;
        }
        for (const Keep& keep : cell.keeps) {
            if (keep.node != latchNode.node) continue;
            const bool negated = keep.level[0] == '!';
            const std::string base = negated ? keep.level.substr(1) : keep.level;
            const int value = base == "CLK" ? rest : d;
            nodes[latchNode.node] = negated ? 1 - value : value;
        }
    }
    return nodes;
}

Timeline trialTimeline(const Search& search, double setting, double tc, double td)
{
    const double phase = 3 + 2 * std::max(tc, td);
    const int d = search.data;
    Timeline line{{0, {}}, {1 - d, {}}};  // the stored level flips at the trial
    const double e1 = 1 + tc, f1 = e1 + phase;
    if (search.kind == "setup") {
        line.edge = f1 + phase + 3;
        line.clock.edges = {e1, f1, line.edge};
        line.data.edges = {line.edge - setting};
        line.end = line.edge + phase;
    } else if (search.kind == "hold") {
        line.edge = f1 + phase + 3;
        line.clock.edges = {e1, f1, line.edge};
        line.data.edges = {f1 + 2, line.edge + setting};
        line.end = line.edge + phase;
    } else if (search.kind == "high") {
        // Judged on nodes, the slave is read 20 ns after the falling edge and
        // the output after the next rising edge.
        line.edge = f1 + phase + 3;
        line.settled = line.edge + setting + SettleTime;
        line.clock.edges = {e1, f1, line.edge, line.edge + setting};
        if (search.nodes) line.clock.edges.push_back(line.settled + 1);
        line.data.edges = {f1 + 2};
        line.end = search.nodes ? line.settled + 1 + phase : line.edge + setting + phase;
    } else if (search.kind == "low") {
        // Judged on nodes, the master is read 20 ns after the rising edge and
        // the output after the next falling edge.
        const double f2 = e1 + phase + 3;
        line.edge = f2 + setting;
        line.settled = line.edge + SettleTime;
        line.clock.edges = {e1, f2, line.edge};
        if (search.nodes) line.clock.edges.push_back(line.settled + 1);
        line.data.edges = {e1 + 3};
        line.end = search.nodes ? line.settled + 1 + phase : line.edge + phase;
    } else {
        throw InputError("unknown search " + search.kind);
    }
    return line;
}

namespace {

// The circuit of a search's trials with the waveforms of one setting
std::string trialCircuit(const CellEntry& cell, const Corner& corner, const Search& search, const Timeline& line, double tc, double td, double load,
                         const std::string& netlist, const std::string& pdkRoot, const std::string& title)
{
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data);
    const double v = corner.vdd;
    const int d = search.data;
    std::ostringstream deck;
    // A trial starts from a DC point, which holds the open master as settled
    // as a long clock phase leaves it. A dynamic flop's setup is longer from
    // there than after a short phase, and so is the table.
    deck << head(cell, corner, title, netlist, pdkRoot, load, false);
    deck << "v" << clockPin << " " << clockPin << " 0 " << pwl(line.clock, tc, v) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << pwl(line.data, td, v) << "\n";
    deck << nodesets(cell, v, 1 - d, 0, 1 - d, "xdut.");
    return deck.str();
}

// Clock-to-Q from the clock edge, and the output's final level
std::vector<std::string> trialCommands(const CellEntry& cell, const Corner& corner, const Search& search, const Timeline& line, double tc)
{
    const double v = corner.vdd;
    const std::string clockPin = lower(cell.flop.clock), out = lower(cell.outputs[0].first), mid = number(Threshold * v);
    const std::string edge = search.data ? "rise" : "fall";
    return {trialTran(line.end + 0.137),
            "meas tran delay trig v(" + clockPin + ") val=" + mid + " rise=2 targ v(" + out + ") val=" + mid + " " + edge + "=1 td=" + ns(line.edge - tc),
            "meas tran final find v(" + out + ") at=" + ns(line.end - 0.05)};
}

}  // namespace

std::string trialDeck(const CellEntry& cell, const Corner& corner, const Search& search, double setting, const std::vector<double>& slews,
                      double load, const std::string& netlist, const std::string& pdkRoot)
{
    const bool pulse = search.kind == "high" || search.kind == "low";
    const double tc = rampOf(slews[search.slewClock]), td = rampOf(pulse ? QuickSlew : slews[search.slewData]), v = corner.vdd;
    const Timeline line = trialTimeline(search, setting, tc, td);
    std::ostringstream deck;
    deck << trialCircuit(cell, corner, search, line, tc, td, load, netlist, pdkRoot,
                         search.kind + " trial at " + number(setting) + " ns storing " + std::to_string(search.data));
    for (const std::string& command : trialCommands(cell, corner, search, line, tc)) deck << "." << command << "\n";
    deck << ".meas tran stored param='final/" << number(v) << "'\n";
    for (const auto& [node, level] : search.expected) {
        const std::string name = lower(node);
        deck << ".meas tran level_" << name << " find v(xdut." << name << ") at=" << ns(line.settled) << "\n";
        deck << ".meas tran node_" << name << " param='level_" << name << "/" << number(v) << "'\n";
    }
    deck << ".end\n";
    return deck.str();
}

double longerPulse(double one, double other) { return std::max(one, other); }

void statePulses(const std::vector<Search>& searches, std::size_t points, FlopFigures& figures)
{
    figures.pulseHigh.assign(points, 0.0);
    figures.pulseLow.assign(points, 0.0);
    for (const Search& search : searches) {
        if (search.kind == "high") figures.pulseHigh.at(search.slewClock) = longerPulse(figures.pulseHigh.at(search.slewClock), search.pass);
        if (search.kind == "low") figures.pulseLow.at(search.slewClock) = longerPulse(figures.pulseLow.at(search.slewClock), search.pass);
    }
}

std::string pulseReport(const std::vector<Search>& searches, const std::vector<double>& slews)
{
    std::ostringstream text;
    text << "# pulse  stored  clock_slew_ns  judged_on  limit_ns (at most: passed at the longest pulse of its kind)\n";
    for (const Search& search : searches) {
        if (search.kind != "high" && search.kind != "low") continue;
        text << search.kind << "  " << search.data << "  " << number(slews.at(search.slewClock)) << "  " << (search.nodes ? "nodes" : "output") << "  "
             << (search.bounded ? "at most " : "") << number(search.pass) << "\n";
    }
    return text.str();
}

bool trialPassed(const std::map<std::string, double>& results, const Search& search)
{
    const double stored = results.at("stored");
    const bool right = search.data ? stored > 0.9 : stored < 0.1;
    if (!right) return false;
    if (search.nodes) {
        for (const auto& [node, level] : search.expected) {
            const auto found = results.find("node_" + lower(node));
            if (found == results.end() || !std::isfinite(found->second) || !std::isfinite(level))
                throw InputError("no level of node " + node + " to judge the " + search.kind + " pulse on");
            if (std::fabs(found->second - level) > NodeBand) return false;
        }
        return true;
    }
    const auto delay = results.find("delay");
    if (delay == results.end() || !(delay->second > 0)) return false;
    return delay->second * 1e9 <= PushOut * search.reference;
}

double trialFigure(const std::map<std::string, double>& results, const Search& search)
{
    const bool passed = trialPassed(results, search);
    double figure = NAN;
    if (search.nodes) {
        double worst = 0;
        for (const auto& [node, level] : search.expected) {
            const auto found = results.find("node_" + lower(node));
            if (found == results.end() || !std::isfinite(found->second) || !std::isfinite(level))
                throw InputError("no level of node " + node + " to judge the " + search.kind + " pulse on");
            worst = std::max(worst, std::fabs(found->second - level));
        }
        figure = std::log(worst / NodeBand);
    } else {
        const auto delay = results.find("delay");
        if (delay != results.end() && delay->second > 0 && search.reference > 0) {
            const double growth = delay->second * 1e9 / search.reference - 1;
            figure = growth > 0 ? std::log(growth / (PushOut - 1)) : -INFINITY;
        }
    }
    if (passed ? !(figure <= 0) : !(figure > 0)) return NAN;
    if (!(std::fabs(figure) < std::log(FigureRange))) return NAN;
    return figure;
}

std::string searchName(const Search& search)
{
    return search.kind + std::to_string(search.data) + (search.nodes ? "n" : "") + "_" + std::to_string(search.slewData) + "_" +
           std::to_string(search.slewClock);
}

std::string searchReport(const std::vector<Search>& searches, const std::vector<double>& slews)
{
    std::ostringstream text;
    text << "# search  data_slew_ns  clock_slew_ns  limit_ns  other_end_ns  trials  settings_ns (p passed, f failed) and figures\n";
    for (const Search& search : searches) {
        text << searchName(search) << "  " << number(slews.at(search.slewData)) << "  " << number(slews.at(search.slewClock)) << "  "
             << number(search.pass) << "  " << (search.bounded ? "bounded" : number(search.fail)) << "  " << search.trials.size() << " ";
        for (const Search::Trial& trial : search.trials)
            text << " " << number(trial.setting) << (trial.passed ? "p" : "f") << (std::isfinite(trial.figure) ? number(trial.figure) : "");
        text << "\n";
    }
    return text.str();
}

namespace {

bool isPulse(const Search& search) { return search.kind == "high" || search.kind == "low"; }

std::string groupName(const Search& search)
{
    return search.kind + std::to_string(search.data) + "_" + std::to_string(search.slewData) + "_" + std::to_string(search.slewClock);
}

// The searches of one group in one session, each trial a whole run from
// its DC point as a trial deck gives it, but ended once it has decided
// The searches of one group in one session, each trial a whole run from
// its DC point as a trial deck gives it, but ended once it has decided. A
// pulse search with a ceiling, the longest pulse of its kind and clock slew
// found so far, first tries the ceiling and stops there if it passes, since
// Liberty states only the longest.
void runGroup(const std::vector<Search*>& group, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
              const std::string& netlist, const std::string& folder, const std::string& pdkRoot, const std::string& simulator, double ceiling)
{
    Search& first = *group.front();
    const double tc = rampOf(slews.at(first.slewClock)), td = rampOf(isPulse(first) ? QuickSlew : slews.at(first.slewData)), v = corner.vdd;
    const double generous = first.pass, floor = first.fail;
    const int d = first.data;
    const std::string dataPin = lower(cell.flop.data), clockPin = lower(cell.flop.clock), out = lower(cell.outputs[0].first);
    const std::string where = folder + "/" + groupName(first);

    // Every trial alters both sources, so the groups that store one level
    // share a circuit. Where Newton finds no DC point, ngspice goes straight
    // to its transient fallback, which settles the start for 10 us; gmin and
    // source stepping fail there too and take twice as long as the trial.
    const Timeline wide = trialTimeline(first, generous, tc, td);
    Session& session = workerSession(cell.name + " " + corner.name + " trials " + std::to_string(d) + " " + number(load) + " " + netlist,
                                     folder + "/trials" + std::to_string(d),
                                     trialCircuit(cell, corner, first, wide, tc, td, load, netlist, pdkRoot, "trials storing " + std::to_string(d)) + ".end\n",
                                     spiceInit(pdkRoot) + "optran 1 0 0 100n 10u 0\n", simulator);
    session.step({"echo group " + groupName(first)}, {});

    // One run at a setting, judged for each search it serves; the waveforms
    // of the longest window serve the shorter ones, whose later edges come
    // after their own ends
    auto trial = [&](double setting, const std::vector<const Search*>& judged, const std::vector<double>& ends) {
        Timeline widest = trialTimeline(*judged.front(), setting, tc, td);
        widest.end = ends.front();
        for (std::size_t i = 1; i < judged.size(); ++i)
            if (ends[i] > widest.end) {
                widest = trialTimeline(*judged[i], setting, tc, td);
                widest.end = ends[i];
            }
        std::vector<std::string> commands = {"destroy all", "echo " + first.kind + " trial at " + number(setting) + " ns",
                                             "alter @v" + clockPin + "[pwl] = [ " + pwlPoints(widest.clock, tc, v) + " ]",
                                             "alter @v" + dataPin + "[pwl] = [ " + pwlPoints(widest.data, td, v) + " ]"};
        const std::vector<std::string> run = trialCommands(cell, corner, first, widest, tc);
        commands.insert(commands.end(), run.begin(), run.end() - 1);
        commands.push_back("meas tran settle when v(" + out + ")=" + number((d ? SettledLevel : 1 - SettledLevel) * v) + " " + (d ? "rise" : "fall") +
                           "=1 td=" + ns(widest.edge - tc));
        std::vector<std::string> wanted;
        for (std::size_t i = 0; i < judged.size(); ++i) {
            wanted.push_back("final" + std::to_string(i));
            commands.push_back("meas tran " + wanted.back() + " find v(" + out + ") at=" + ns(ends[i] - 0.05));
        }
        std::set<std::string> read;
        for (const Search* one : judged)
            for (const auto& [node, level] : one->expected) read.insert(lower(node));
        for (const std::string& node : read) {
            wanted.push_back("level_" + node);
            commands.push_back("meas tran " + wanted.back() + " find v(xdut." + node + ") at=" + ns(widest.settled));
        }
        const auto found = session.step(commands, wanted);

        std::vector<std::map<std::string, double>> results(judged.size());
        for (std::size_t i = 0; i < judged.size(); ++i) {
            auto& result = results[i];
            result["stored"] = found.at("final" + std::to_string(i)) / v;
            for (const char* name : {"delay", "settle"})
                if (found.count(name)) result[name] = found.at(name);
            if (found.count("settle")) result["settle"] -= widest.edge * 1e-9;
            for (const std::string& node : read) result["node_" + node] = found.at("level_" + node) / v;
        }
        return results;
    };

    // The generous run of the group, with each search's own window
    std::vector<const Search*> judged(group.begin(), group.end());
    std::vector<double> ends;
    for (const Search* search : judged) ends.push_back(trialTimeline(*search, generous, tc, td).end);
    const auto generousRuns = trial(generous, judged, ends);
    for (std::size_t i = 0; i < group.size(); ++i) {
        Search& search = *group[i];
        const auto& run = generousRuns[i];
        const double stored = run.at("stored");
        if ((search.data ? stored < 0.9 : stored > 0.1) || !run.count("delay") || !(run.at("delay") > 0))
            throw InputError(where + ": the cell does not store its data even at " + number(generous) + " ns");
        search.reference = run.at("delay") * 1e9;
        if (run.count("settle")) search.settled = run.at("settle") * 1e9;
        // Passed nodes take the generous run's level; written nodes must be at their rails there
        for (auto& [node, level] : search.expected) {
            const double seen = run.at("node_" + lower(node));
            if (std::isnan(level))
                level = seen;
            else if (std::fabs(seen - level) > NodeBand)
                throw InputError(where + ": node " + node + " is not at its rail even at " + number(generous) + " ns");
        }
        search.trials.push_back({generous, true, trialFigure(run, search), i > 0});
    }

    // The last corner's answer scales with clock-to-Q
    for (Search* search : group)
        if (std::isfinite(search->shift)) search->guess = search->shift * (std::isfinite(search->before) ? search->reference / search->before : 1.0);

    // The longer pulse of the group first, where a guess tells
    std::vector<Search*> order(group.begin(), group.end());
    std::stable_sort(order.begin(), order.end(), [](const Search* one, const Search* other) {
        return std::isfinite(one->guess) && (!std::isfinite(other->guess) || one->guess > other->guess);
    });
    const double resolution = std::fabs(generous - floor) / ResolutionSteps;
    auto begin = [&](Interpolation& limit, const Search& search, double cap) {
        if (isPulse(search) && std::isfinite(cap) && cap < generous)
            limit.start(cap, search.step, search.slope);
        else if (std::isfinite(search.guess))
            limit.start(search.guess, search.step, search.slope);
    };
    // A trial judged on the output ends three settling times of the
    // generous run after the last clock edge it moves
    auto windowEnd = [&](const Search& search, double setting) {
        const Timeline line = trialTimeline(search, setting, tc, td);
        if (search.nodes || !(search.settled > 0)) return line.end;
        return std::min(line.end, line.clock.edges.back() + tc / 2 + 3 * search.settled);
    };

    // Where the first search of a group starts at the floor, one run there
    // is judged for every search of the group
    std::map<const Search*, std::map<std::string, double>> atFloor;
    bool floorCounted = false;
    {
        Interpolation probe(generous, order.front()->trials.front().figure, floor, resolution, TrialLimit);
        begin(probe, *order.front(), ceiling);
        if (group.size() > 1 && probe.next() == floor) {
            std::vector<double> floorEnds;
            for (const Search* search : judged) floorEnds.push_back(windowEnd(*search, floor));
            const auto runs = trial(floor, judged, floorEnds);
            for (std::size_t i = 0; i < judged.size(); ++i) atFloor[judged[i]] = runs[i];
        }
    }

    for (Search* one : order) {
        Search& search = *one;
        Interpolation limit(generous, search.trials.front().figure, floor, resolution, TrialLimit);
        const bool capped = isPulse(search) && std::isfinite(ceiling) && ceiling < generous;
        begin(limit, search, ceiling);
        while (!limit.finished()) {
            if (limit.exhausted())
                throw InputError(where + ": the " + searchName(search) + " search found no limit within " + std::to_string(TrialLimit) + " trials");
            const double setting = limit.next();
            const bool shared = setting == floor && atFloor.count(&search);
            const auto result = shared ? atFloor.at(&search) : trial(setting, {&search}, {windowEnd(search, setting)}).front();
            const bool passed = trialPassed(result, search);
            const double figure = trialFigure(result, search);
            search.trials.push_back({setting, passed, figure, shared && floorCounted});
            floorCounted = floorCounted || shared;
            if (capped && search.trials.size() == 2 && passed && setting != floor) {
                search.bounded = true;
                break;
            }
            limit.record(setting, passed, figure);
        }
        // A pulse may work down to its own two edges, a constraint not to its floor
        if (limit.floorPassed() && !isPulse(search))
            throw InputError(where + ": the cell still works at " + number(floor) + " ns, beyond the search's range");
        search.pass = search.bounded ? search.trials.back().setting : limit.pass();
        search.fail = search.bounded ? NAN : limit.fail();
        search.answerSlope = limit.slope();

        // Whole decks of the two ends, which batch ngspice runs with the
        // session's .spiceinit to give the same verdicts
        for (const auto& [end, setting] : {std::pair<const char*, double>{"pass", search.pass}, {"fail", search.fail}})
            if (std::isfinite(setting))
                std::ofstream(folder + "/" + searchName(search) + "_" + end + ".sp") << trialDeck(cell, corner, search, setting, slews, load, netlist, pdkRoot);
        if (isPulse(search)) ceiling = std::isfinite(ceiling) ? std::max(ceiling, search.pass) : search.pass;
    }
}

}  // namespace

void planSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                  const std::string& netlist, const std::string& folder, const std::string& pdkRoot, const std::string& simulator,
                  const std::map<std::string, double>& previous, std::vector<Task>& tasks)
{
    // Groups in the order of their first search; the state outlives this call in the tasks
    struct Plan {
        std::vector<std::vector<Search*>> groups;
        std::map<std::string, std::size_t> groupOf;
        std::map<std::string, Search*> byName;
        std::map<std::string, double> previous;
    };
    auto plan = std::make_shared<Plan>();
    plan->previous = previous;
    for (Search& search : searches) {
        const std::string key = groupName(search);
        if (!plan->groupOf.count(key)) {
            plan->groupOf[key] = plan->groups.size();
            plan->groups.emplace_back();
        }
        plan->groups[plan->groupOf[key]].push_back(&search);
        if (!plan->byName.emplace(searchName(search), &search).second) throw InputError("the search " + searchName(search) + " is listed twice");
    }
    auto find = [plan](const Search& search, long data, long dataSlew, long clockSlew) -> Search* {
        if (data < 0 || dataSlew < 0 || clockSlew < 0) return nullptr;
        Search probe = search;
        probe.data = static_cast<int>(data);
        probe.slewData = static_cast<std::size_t>(dataSlew);
        probe.slewClock = static_cast<std::size_t>(clockSlew);
        const auto found = plan->byName.find(searchName(probe));
        return found == plan->byName.end() ? nullptr : found->second;
    };
    // The last corner's answer at other slews, or at (-1, -1) its generous
    // clock-to-Q at the search's own slews
    auto earlier = [plan](const Search& search, long dataSlew, long clockSlew) {
        Search probe = search;
        std::string key = ReferenceKey + searchName(search);
        if (dataSlew >= 0) {
            probe.slewData = static_cast<std::size_t>(dataSlew);
            probe.slewClock = static_cast<std::size_t>(clockSlew);
            key = searchName(probe);
        }
        const auto found = plan->previous.find(key);
        return found == plan->previous.end() ? NAN : found->second;
    };

    // A group waits for its neighbours in the table, for the first search
    // of the other stored level where the last corner gave no answer, and a
    // pulse group storing a 1 for the one storing a 0, whose longest pulse
    // is its ceiling
    const std::size_t offset = tasks.size();
    for (std::size_t g = 0; g < plan->groups.size(); ++g) {
        std::set<std::size_t> after;
        for (Search* search : plan->groups[g]) {
            const long d = search->data, a = static_cast<long>(search->slewData), b = static_cast<long>(search->slewClock);
            std::vector<Search*> before = {find(*search, d, a - 1, b), find(*search, d, a, b - 1), find(*search, d, a - 1, b - 1), find(*search, d, a - 2, b)};
            if (d == 1 && (isPulse(*search) || (a == 0 && b == 0 && std::isnan(earlier(*search, 0, 0))))) before.push_back(find(*search, 0, a, b));
            for (Search* other : before)
                if (other && other != search) after.insert(offset + plan->groupOf.at(groupName(*other)));
        }
        after.erase(offset + g);

        // A search starts from the plane through its three neighbours
        // towards the first corner of the table; else from one neighbour,
        // moved as the last corner moved between the two; else from the
        // last corner's own answer scaled by clock-to-Q; else from the
        // other stored level's
        auto work = [plan, g, find, earlier, &cell, &corner, &slews, load, netlist, folder, pdkRoot, simulator] {
            double ceiling = NAN;
            for (Search* search : plan->groups[g]) {
                const long d = search->data, a = static_cast<long>(search->slewData), b = static_cast<long>(search->slewClock);
                // A pulse that stopped at a longer one's limit tells nothing of its own
                auto known = [](const Search* other) { return other && !other->bounded ? other : nullptr; };
                const Search *row = known(find(*search, d, a - 1, b)), *column = known(find(*search, d, a, b - 1));
                const Search *diagonal = known(find(*search, d, a - 1, b - 1)), *further = known(find(*search, d, a - 2, b));
                const double own = earlier(*search, a, b);
                if (row && column && diagonal) {
                    search->guess = row->pass + column->pass - diagonal->pass;
                    search->slope = row->answerSlope;
                    search->step = NeighbourStep;
                } else if (row || column) {
                    const Search* next = row ? row : column;
                    const double then = row ? earlier(*search, a - 1, b) : earlier(*search, a, b - 1);
                    search->guess = next->pass;
                    if (std::isfinite(own) && std::isfinite(then))
                        search->guess += own - then;
                    else if (row && further)
                        search->guess += (row->pass - further->pass) * (slews[a] - slews[a - 1]) / (slews[a - 1] - slews[a - 2]);
                    search->slope = next->answerSlope;
                    search->step = NeighbourStep;
                } else if (std::isfinite(own)) {
                    search->shift = own;
                    search->before = earlier(*search, -1, -1);
                } else if (const Search* other = known(find(*search, 0, a, b)); d == 1 && other) {
                    search->guess = other->pass;
                    search->slope = other->answerSlope;
                }
                // The longest pulse of its kind and clock slew so far
                if (isPulse(*search))
                    for (int level : {0, 1})
                        for (bool nodes : {false, true}) {
                            Search probe = *search;
                            probe.data = level;
                            probe.nodes = nodes;
                            const auto found = plan->byName.find(searchName(probe));
                            if (found == plan->byName.end() || found->second == search || found->second->trials.empty()) continue;
                            if (std::find(plan->groups[g].begin(), plan->groups[g].end(), found->second) != plan->groups[g].end()) continue;
                            ceiling = std::isfinite(ceiling) ? std::max(ceiling, found->second->pass) : found->second->pass;
                        }
            }
            runGroup(plan->groups[g], cell, corner, slews, load, netlist, folder, pdkRoot, simulator, ceiling);
        };
        tasks.push_back({work, std::vector<std::size_t>(after.begin(), after.end())});
    }
}

void runSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                 const std::string& netlist, const std::string& folder, const std::string& pdkRoot, int workers, const std::string& simulator,
                 const std::map<std::string, double>& previous)
{
    std::vector<Task> tasks;
    planSearches(searches, cell, corner, slews, load, netlist, folder, pdkRoot, simulator, previous, tasks);
    runTasks(tasks, workers);
}

int keptLevel(const CellEntry& cell, const std::string& node, int data, int clock, int stored)
{
    const int master = clock ? stored : data;
    for (const Keep& keep : cell.keeps) {
        if (keep.node != node) continue;
        const bool negated = keep.level[0] == '!';
        const std::string base = negated ? keep.level.substr(1) : keep.level;
        const int value = base == "D" ? data : base == "CLK" ? clock : base == "q" ? stored : master;
        return negated ? 1 - value : value;
    }
    return -1;
}

const Keep* keepOf(const CellEntry& cell, const std::string& node)
{
    for (const Keep& keep : cell.keeps)
        if (lower(keep.node) == lower(node)) return &keep;
    return nullptr;
}

int heldLevel(const CellEntry& cell, const std::string& node, int bit, int phase)
{
    const Keep* keep = keepOf(cell, node);
    if (!keep) throw InputError("node " + node + " of " + cell.name + " has no keep line to give its level");
    return keptLevel(cell, keep->node, 1 - bit, 1 - phase, bit);
}

// Starting levels of the inner nodes for one state. A flop whose holding
// latch floats may find no operating point without them.
std::string nodesets(const CellEntry& cell, double vdd, int data, int clock, int stored, const std::string& prefix, const std::set<std::string>& skip)
{
    std::ostringstream lines;
    for (const Keep& keep : cell.keeps) {
        if (skip.count(keep.node)) continue;
        const bool port = std::count(cell.ports.begin(), cell.ports.end(), keep.node) > 0;
        const int level = keptLevel(cell, keep.node, data, clock, stored);
        lines << ".nodeset v(" << (port ? lower(keep.node) : prefix + lower(keep.node)) << ")=" << number(level * vdd) << "\n";
    }
    return lines.str();
}

std::string flopLeakageDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& netlist,
                            const std::string& pdkRoot)
{
    std::ostringstream deck;
    deck << head(cell, corner, "leakage", netlist, pdkRoot, 0.001, false);
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data);
    deck << "v" << clockPin << " " << clockPin << " 0 " << number(clock * corner.vdd) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << number(data * corner.vdd) << "\n";
    deck << nodesets(cell, corner.vdd, data, clock, stored, "xdut.");
    deck << leakageControl(cell, corner.vdd, data, clock);
    return deck.str();
}

std::string writeStateDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& netlist,
                           const std::string& pdkRoot)
{
    const double ramp = rampOf(QuickSlew), e1 = 1 + ramp, v = corner.vdd;
    Wave clockWave{0, {e1}}, dataWave{stored, {}};
    if (!clock) clockWave.edges.push_back(e1 + 3);
    const double change = clockWave.edges.back() + 2, end = change + 5;
    if (data != stored) dataWave.edges.push_back(change);

    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs[0].first);
    std::ostringstream deck;
    deck << head(cell, corner, "write of a hold state", netlist, pdkRoot, 0.001, true);
    deck << "v" << clockPin << " " << clockPin << " 0 " << pwl(clockWave, ramp, v) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << pwl(dataWave, ramp, v) << "\n";
    deck << tran(end, QuickSlew);
    deck << ".meas tran final find v(" << out << ") at=" << ns(end) << "\n";
    deck << ".meas tran stored param='final/" << number(v) << "'\n";
    for (const LatchNode& node : cell.latchNodes)
        if (node.passed) deck << ".meas tran level_" << lower(node.node) << " find v(xdut." << lower(node.node) << ") at=" << ns(end) << "\n";
    deck << ".end\n";
    return deck.str();
}

std::string subcircuitBody(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read " + path);
    std::ostringstream body;
    std::string line;
    bool inside = false, ended = false;
    while (std::getline(file, line)) {
        const std::string low = lower(line);
        if (low.rfind(".subckt ", 0) == 0) {
            std::istringstream words(low);
            std::string keyword, title;
            words >> keyword >> title;
            inside = name.empty() || title == lower(name);
            continue;
        }
        if (low.rfind(".ends", 0) == 0) {
            if (!inside) continue;
            ended = true;
            break;
        }
        if (inside) body << line << "\n";
    }
    if (!ended) throw InputError(path + " holds no whole subcircuit" + (name.empty() ? "" : " " + name));
    return body.str();
}

std::string pinnedLeakageDeck(const CellEntry& cell, const Corner& corner, int data, int clock, int stored, const std::string& body,
                              const std::map<std::string, double>& levels, const std::string& pdkRoot)
{
    // The cell is laid out flat, so that the passed nodes of its holding
    // latch can be held by sources at the levels of a write; their currents
    // are not leakage.
    const double v = corner.vdd;
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data);
    std::ostringstream deck;
    deck << "* ixw-char " << cell.name << " leakage with its passed nodes held, " << corner.name << "\n";
    deck << modelLines(corner, pdkRoot);
    deck << ".temp " << number(corner.temp) << "\n.option reltol=1e-4\n";
    deck << "vvdd vdd 0 " << number(v) << "\nvvss vss 0 0\n";
    deck << "v" << clockPin << " " << clockPin << " 0 " << number(clock * v) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << number(data * v) << "\n";
    deck << body;
    // Only the holding latch floats; the open one drives its passed nodes,
    // which start from the levels of the write
    std::set<std::string> passed;
    for (const LatchNode& node : cell.latchNodes) {
        if (!node.passed) continue;
        passed.insert(node.node);
        const auto found = levels.find("level_" + lower(node.node));
        if (found == levels.end()) throw InputError(cell.name + ": no written level of node " + node.node);
        // The closing edge kicks some nodes past a rail; they are held at the
        // rail, so that no forward-biased junction enters the figure.
        const std::string level = number(std::clamp(found->second, 0.0, v));
        if (node.phase == clock)
            deck << ".nodeset v(" << lower(node.node) << ")=" << level << "\n";
        else
            deck << "vhold_" << lower(node.node) << " " << lower(node.node) << " 0 " << level << "\n";
    }
    deck << nodesets(cell, v, data, clock, stored, "", passed);
    deck << leakageControl(cell, v, data, clock);
    return deck.str();
}

FlopRun::FlopRun(const CellEntry& cell, const Corner& corner, const std::vector<double>& delaySlews, const std::string& netlist,
                 const std::string& folder, const std::string& pdkRoot, const std::map<std::string, double>& previous, const std::string& simulator)
    : cell(cell), corner(corner), delaySlews(delaySlews), netlist(netlist), folder(folder), pdkRoot(pdkRoot), previous(previous), simulator(simulator)
{
}

std::string FlopRun::stateFolder(int data, int clock, int stored) const
{
    return folder + "/leakage" + std::to_string(data) + std::to_string(clock) + std::to_string(stored);
}

void FlopRun::planRows(std::vector<Task>& tasks)
{
    // Clock to output over the clock slews of the delay tables, a row per session
    rows.assign(delaySlews.size(), {});
    for (std::size_t s = 0; s < delaySlews.size(); ++s)
        tasks.push_back({[this, s] {
                             rows[s] = clockRow(cell, corner, delaySlews[s], cell.loads, s == 0, netlist, folder + "/clock", pdkRoot, simulator);
                         },
                         {}});
}

void FlopRun::planSearches(std::vector<Task>& tasks)
{
    const std::vector<double>& slews = cell.constraints;

    // Setup, hold and pulse widths, each searched at the lightest load
    searches.clear();
    for (int d = 0; d < 2; ++d)
        for (std::size_t a = 0; a < slews.size(); ++a)
            for (std::size_t b = 0; b < slews.size(); ++b) {
                searches.push_back({"setup", d, a, b, 2.0, -0.5, 0});
                searches.push_back({"hold", d, a, b, 1.0, -1.5, 0});
            }
    // Pulses store either level and are judged on the output and on the
    // latch's nodes; a pulse cannot be shorter than its own two edges.
    for (int d = 0; d < 2; ++d)
        for (std::size_t b = 0; b < slews.size(); ++b)
            for (const char* kind : {"high", "low"})
                for (bool onNodes : {false, true}) {
                    Search search{kind, d, 0, b, 2.5, 1.05 * rampOf(slews[b]), 0};
                    search.nodes = onNodes;
                    if (onNodes) search.expected = judgedNodes(cell, search);
                    searches.push_back(search);
                }
    ixw::character::planSearches(searches, cell, corner, slews, cell.loads.front(), netlist, folder, pdkRoot, simulator, previous, tasks);
}

void FlopRun::planStates(std::vector<Task>& tasks)
{
    // A flop that needs its clock holds its state only for a while, so its
    // leakage is taken with the passed nodes held where a write leaves them.
    std::vector<std::string> passed;
    for (const LatchNode& node : cell.latchNodes)
        if (node.passed) passed.push_back("level_" + lower(node.node));
    passed.push_back("stored");
    states.clear();
    for (int data = 0; data < 2; ++data)
        for (int clock = 0; clock < 2; ++clock)
            for (int stored = 0; stored < 2; ++stored) {
                const std::string state = stateFolder(data, clock, stored);
                if (cell.dynamic)
                    states.push_back({state + "_write", writeStateDeck(cell, corner, data, clock, stored, netlist, pdkRoot), passed, {}});
                else
                    states.push_back({state, flopLeakageDeck(cell, corner, data, clock, stored, netlist, pdkRoot), {"leakage_w", "stored"}, {}, false, true});
            }
    const std::size_t first = tasks.size();
    for (Run& run : states) tasks.push_back(deckTask(run, spiceInit(pdkRoot), simulator));
    held.clear();
    if (cell.dynamic) {
        const std::string body = subcircuitBody(netlist);
        for (std::size_t code = 0; code < states.size(); ++code) {
            held.push_back({stateFolder(static_cast<int>(code >> 2 & 1), static_cast<int>(code >> 1 & 1), static_cast<int>(code & 1)), "",
                            {"leakage_w", "stored"}, {}, true, true});
            tasks.push_back({[this, code, body] {
                                 const Run& write = states[code];
                                 if (!write.failure.empty()) throw InputError(write.failure);
                                 const int data = static_cast<int>(code >> 2 & 1), clock = static_cast<int>(code >> 1 & 1), stored = static_cast<int>(code & 1);
                                 const double written = write.results.at("stored");
                                 if (stored ? written < 0.9 : written > 0.1)
                                     throw InputError(write.folder + ": the write did not leave the state to be held");
                                 held[code].deck = pinnedLeakageDeck(cell, corner, data, clock, stored, body, write.results, pdkRoot);
                                 runDeck(held[code], spiceInit(pdkRoot), simulator);
                             },
                             {first + code}});
        }
    }
}

std::string FlopRun::trialSummary() const
{
    std::map<std::string, std::pair<int, int>> kinds;  // searches, trials
    for (const Search& search : searches) {
        auto& [count, trials] = kinds[search.kind + (search.nodes ? " (nodes)" : "")];
        ++count;
        for (const Search::Trial& trial : search.trials) trials += !trial.shared;
    }
    std::ostringstream text;
    text << cell.name << " at " << corner.name << ":";
    for (const auto& [kind, figures] : kinds)
        text << " " << kind << " " << figures.first << " searches of " << std::fixed << std::setprecision(2)
             << static_cast<double>(figures.second) / figures.first << " trials;";
    return text.str();
}

FlopFigures FlopRun::finish(std::map<std::string, double>& capRise, std::map<std::string, double>& capFall,
                            std::vector<std::pair<std::string, double>>& leakage, std::vector<std::string>& unsolved, std::string& report,
                            std::map<std::string, double>& answers)
{
    FlopFigures figures;
    const std::vector<double>& slews = cell.constraints;
    const std::size_t points = slews.size(), delays = delaySlews.size(), loads = cell.loads.size();
    const double v = corner.vdd;
    failures(states);

    for (Grid* grid : {&figures.clockRise, &figures.clockFall, &figures.slewRise, &figures.slewFall, &figures.energyRise, &figures.energyFall})
        grid->assign(delays, std::vector<double>(loads, 0.0));
    for (std::size_t s = 0; s < delays; ++s)
        for (std::size_t l = 0; l < loads; ++l) {
            const auto& r = rows.at(s).at(l);
            figures.clockRise[s][l] = r.at("delay_rise") * 1e9;
            figures.clockFall[s][l] = r.at("delay_fall") * 1e9;
            figures.slewRise[s][l] = r.at("slew_rise") * 1e9;
            figures.slewFall[s][l] = r.at("slew_fall") * 1e9;
            figures.energyRise[s][l] = (-r.at("charge_out_rise") * v - cell.loads[l] * 1e-12 * v * v) * 1e12;
            figures.energyFall[s][l] = -r.at("charge_out_fall") * v * 1e12;
            for (double value : {figures.clockRise[s][l], figures.clockFall[s][l], figures.slewRise[s][l], figures.slewFall[s][l]})
                if (!(value > 0)) throw InputError(cell.name + ": a clock-to-output delay or transition came out at or below zero");
            if (s == 0 && l == 0) {
                figures.clockEnergyRise = -r.at("charge_clock_rise") * v * 1e12;
                figures.clockEnergyFall = -r.at("charge_clock_fall") * v * 1e12;
                capRise[cell.flop.clock] = std::fabs(r.at("charge_in_clock_rise")) / v * 1e12;
                capFall[cell.flop.clock] = std::fabs(r.at("charge_in_clock_fall")) / v * 1e12;
                capRise[cell.flop.data] = std::fabs(r.at("charge_in_data_rise")) / v * 1e12;
                capFall[cell.flop.data] = std::fabs(r.at("charge_in_data_fall")) / v * 1e12;
            }
        }

    const std::vector<Run>& kept = cell.dynamic ? held : states;
    for (std::size_t code = 0; code < kept.size(); ++code) {
        const int data = static_cast<int>(code >> 2 & 1), clock = static_cast<int>(code >> 1 & 1), stored = static_cast<int>(code & 1);
        const std::string out = cell.outputs[0].first;
        const std::string when =
            std::string(data ? "" : "!") + cell.flop.data + " & " + (clock ? "" : "!") + cell.flop.clock + " & " + (stored ? "" : "!") + out;
        // The open latch's passed nodes are nearly floating at the cold corner,
        // where ngspice may find no DC point; that state then has no figure.
        if (!kept[code].failure.empty()) {
            unsolved.push_back(when);
            continue;
        }
        const double level = kept[code].results.at("stored");
        if (stored ? level < 0.9 : level > 0.1) throw InputError(kept[code].folder + ": the DC operating point lost the stored bit");
        leakage.emplace_back(when, kept[code].results.at("leakage_w") * 1e12);
    }
    if (leakage.empty()) throw InputError(cell.name + ": no hold state gave a DC operating point");

    report = pulseReport(searches, slews);
    std::ofstream(folder + "/searches.txt") << searchReport(searches, slews);
    answers.clear();
    for (const Search& search : searches) {
        if (search.bounded) continue;
        answers[searchName(search)] = search.pass;
        answers[ReferenceKey + searchName(search)] = search.reference;
    }

    for (Grid* grid : {&figures.setupRise, &figures.setupFall, &figures.holdRise, &figures.holdFall}) grid->assign(points, std::vector<double>(points, 0.0));
    for (const Search& search : searches) {
        // A setup rise stores a 1; a hold rise keeps a 0 against a rising D
        if (search.kind == "setup") (search.data ? figures.setupRise : figures.setupFall)[search.slewData][search.slewClock] = search.pass;
        if (search.kind == "hold") (search.data ? figures.holdFall : figures.holdRise)[search.slewData][search.slewClock] = search.pass;
    }
    statePulses(searches, points, figures);
    return figures;
}

}  // namespace ixw::character
