// ---------------------------------------------------------------------------
// sequential.cpp -- decks and searches of a rising-edge flip-flop
// ---------------------------------------------------------------------------
#include "sequential.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "characterise.hpp"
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
std::string tran(double end, double slew)
{
    const double step = std::min(slew / 4, 0.02);
    return ".tran " + number(step * 1e-9 / 10) + " " + number((end + 0.137) * 1e-9) + " 0 " + number(step * 1e-9) + "\n";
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

}  // namespace

std::string pwl(const Wave& wave, double ramp, double vdd)
{
    std::ostringstream text;
    int level = wave.start;
    text << "pwl(0 " << number(level * vdd);
    double last = 0;
    for (double edge : wave.edges) {
        const double begin = edge - ramp / 2, end = edge + ramp / 2;
        if (begin <= last) throw InputError("waveform edges closer than their ramp");
        text << " " << ns(begin) << " " << number(level * vdd);
        level = 1 - level;
        text << " " << ns(end) << " " << number(level * vdd);
        last = end;
    }
    return text.str() + ")";
}

std::vector<std::string> clockMeasures()
{
    return {"delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_out_rise", "charge_out_fall", "charge_clock_rise", "charge_clock_fall",
            "charge_in_clock_rise", "charge_in_clock_fall", "charge_in_data_rise", "charge_in_data_fall"};
}

std::string clockDeck(const CellEntry& cell, const Corner& corner, double slew, double load, const std::string& netlist, const std::string& pdkRoot)
{
    const double tc = rampOf(slew), td = rampOf(QuickSlew), phase = 3 + 2 * tc + 10 * load;
    const double e1 = 1 + tc, f1 = e1 + phase, e2 = f1 + phase, f2 = e2 + phase, dRise = f2 + 4, e3 = dRise + phase, f3 = e3 + phase;
    const double dFall = f3 + 4, e4 = dFall + phase, end = e4 + phase;
    const double v = corner.vdd;
    const std::string clock = lower(cell.flop.clock), data = lower(cell.flop.data), out = lower(cell.outputs[0].first);

    std::ostringstream deck;
    deck << head(cell, corner, "clock to output, slew " + number(slew) + " ns, load " + number(load) + " pF", netlist, pdkRoot, load, true);
    deck << "v" << clock << " " << clock << " 0 " << pwl({0, {e1, f1, e2, f2, e3, f3, e4}}, tc, v) << "\n";
    deck << "v" << data << " " << data << " 0 " << pwl({0, {dRise, dFall}}, td, v) << "\n";
    deck << tran(end, std::min(slew, QuickSlew));

    // The output's rise is counted from the measured clock edge on, past any
    // movement while the supply comes up
    const std::string mid = number(Threshold * v), low = number(SlewLower * v), high = number(SlewUpper * v), after = ns(e3 - tc);
    deck << ".meas tran delay_rise trig v(" << clock << ") val=" << mid << " rise=3 targ v(" << out << ") val=" << mid << " rise=1 td=" << after
         << "\n";
    deck << ".meas tran delay_fall trig v(" << clock << ") val=" << mid << " rise=4 targ v(" << out << ") val=" << mid << " fall=last\n";
    deck << ".meas tran slew_rise trig v(" << out << ") val=" << low << " rise=1 td=" << after << " targ v(" << out << ") val=" << high
         << " rise=1 td=" << after << "\n";
    deck << ".meas tran slew_fall trig v(" << out << ") val=" << high << " fall=last targ v(" << out << ") val=" << low << " fall=last\n";
    auto integral = [&](const std::string& name, const std::string& source, double from, double to) {
        deck << ".meas tran " << name << " integ i(" << source << ") from=" << ns(from) << " to=" << ns(to) << "\n";
    };
    integral("charge_out_rise", "vvdd", e3 - tc / 2, f3 - tc / 2);
    integral("charge_out_fall", "vvdd", e4 - tc / 2, end);
    integral("charge_clock_rise", "vvdd", e2 - tc / 2, f2 - tc / 2);
    integral("charge_clock_fall", "vvdd", f2 - tc / 2, dRise - td / 2);
    integral("charge_in_clock_rise", "v" + clock, e2 - tc / 2, f2 - tc / 2);
    integral("charge_in_clock_fall", "v" + clock, f2 - tc / 2, dRise - td / 2);
    integral("charge_in_data_rise", "v" + data, dRise - td / 2, e3 - tc / 2);
    integral("charge_in_data_fall", "v" + data, dFall - td / 2, e4 - tc / 2);
    deck << ".end\n";
    return deck.str();
}

std::vector<std::string> trialMeasures(const Search& search)
{
    std::vector<std::string> names = {"stored"};
    for (const auto& [node, level] : search.expected) names.push_back("node_" + lower(node));
    return names;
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

std::string trialDeck(const CellEntry& cell, const Corner& corner, const Search& search, double setting, const std::vector<double>& slews,
                      double load, const std::string& netlist, const std::string& pdkRoot)
{
    const bool pulse = search.kind == "high" || search.kind == "low";
    const double tc = rampOf(slews[search.slewClock]), td = rampOf(pulse ? QuickSlew : slews[search.slewData]);
    const double phase = 3 + 2 * std::max(tc, td), v = corner.vdd;
    const int d = search.data;
    Wave clock{0, {}}, data{1 - d, {}};  // the stored level flips at the trial
    double end = 0, e2 = 0, settled = 0;
    const double e1 = 1 + tc, f1 = e1 + phase;
    if (search.kind == "setup") {
        e2 = f1 + phase + 3;
        clock.edges = {e1, f1, e2};
        data.edges = {e2 - setting};
        end = e2 + phase;
    } else if (search.kind == "hold") {
        e2 = f1 + phase + 3;
        clock.edges = {e1, f1, e2};
        data.edges = {f1 + 2, e2 + setting};
        end = e2 + phase;
    } else if (search.kind == "high") {
        // Judged on nodes, the slave is read 20 ns after the falling edge and
        // the output after the next rising edge.
        e2 = f1 + phase + 3;
        settled = e2 + setting + SettleTime;
        clock.edges = {e1, f1, e2, e2 + setting};
        if (search.nodes) clock.edges.push_back(settled + 1);
        data.edges = {f1 + 2};
        end = search.nodes ? settled + 1 + phase : e2 + setting + phase;
    } else if (search.kind == "low") {
        // Judged on nodes, the master is read 20 ns after the rising edge and
        // the output after the next falling edge.
        const double f2 = e1 + phase + 3;
        e2 = f2 + setting;
        settled = e2 + SettleTime;
        clock.edges = {e1, f2, e2};
        if (search.nodes) clock.edges.push_back(settled + 1);
        data.edges = {e1 + 3};
        end = search.nodes ? settled + 1 + phase : e2 + phase;
    } else {
        throw InputError("unknown search " + search.kind);
    }

    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs[0].first);
    std::ostringstream deck;
    // A trial starts from a DC point, which holds the open master as settled
    // as a long clock phase leaves it. A dynamic flop's setup is longer from
    // there than after a short phase, and so is the table.
    deck << head(cell, corner, search.kind + " trial at " + number(setting) + " ns storing " + std::to_string(d), netlist, pdkRoot, load, false);
    deck << "v" << clockPin << " " << clockPin << " 0 " << pwl(clock, tc, v) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << pwl(data, td, v) << "\n";
    deck << nodesets(cell, v, 1 - d, 0, 1 - d, "xdut.");
    // A trial only passes or fails against a reference run with the same
    // steps, so it takes longer steps than a table point does.
    deck << ".tran " << number(TrialStep * 1e-9 / 10) << " " << number((end + 0.137) * 1e-9) << " 0 " << number(TrialStep * 1e-9) << "\n";
    const std::string mid = number(Threshold * v);
    deck << ".meas tran delay trig v(" << clockPin << ") val=" << mid << " rise=2 targ v(" << out << ") val=" << mid << " " << (d ? "rise" : "fall")
         << "=1 td=" << ns(e2 - tc) << "\n";
    deck << ".meas tran final find v(" << out << ") at=" << ns(end - 0.05) << "\n";
    deck << ".meas tran stored param='final/" << number(v) << "'\n";
    for (const auto& [node, level] : search.expected) {
        const std::string name = lower(node);
        deck << ".meas tran level_" << name << " find v(xdut." << name << ") at=" << ns(settled) << "\n";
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
    text << "# pulse  stored  clock_slew_ns  judged_on  limit_ns\n";
    for (const Search& search : searches) {
        if (search.kind != "high" && search.kind != "low") continue;
        text << search.kind << "  " << search.data << "  " << number(slews.at(search.slewClock)) << "  " << (search.nodes ? "nodes" : "output") << "  "
             << number(search.pass) << "\n";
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

void runSearches(std::vector<Search>& searches, const CellEntry& cell, const Corner& corner, const std::vector<double>& slews, double load,
                 const std::string& netlist, const std::string& folder, const std::string& pdkRoot, int workers, const std::string& simulator)
{
    auto name = [&](const Search& search, const std::string& step) {
        return folder + "/" + search.kind + std::to_string(search.data) + (search.nodes ? "n" : "") + "_" + std::to_string(search.slewData) + "_" +
               std::to_string(search.slewClock) + "/" + step;
    };
    // Where Newton finds no DC point, go straight to ngspice's transient
    // fallback, which settles the start for 10 us; gmin and source stepping
    // fail there too and take twice as long as the trial.
    const std::string init = spiceInit(pdkRoot) + "optran 1 0 0 100n 10u 0\n";

    // References at the generous end, and a check that the other end fails
    std::vector<Run> runs;
    for (const Search& search : searches) {
        const std::vector<std::string> wanted = trialMeasures(search);
        runs.push_back({name(search, "pass"), trialDeck(cell, corner, search, search.pass, slews, load, netlist, pdkRoot), wanted, {}});
        runs.push_back({name(search, "fail"), trialDeck(cell, corner, search, search.fail, slews, load, netlist, pdkRoot), wanted, {}});
    }
    runAll(runs, workers, init, simulator);
    for (std::size_t i = 0; i < searches.size(); ++i) {
        Search& search = searches[i];
        const auto& generous = runs[2 * i].results;
        const double stored = generous.at("stored");
        if ((search.data ? stored < 0.9 : stored > 0.1) || !generous.count("delay"))
            throw InputError(name(search, "pass") + ": the cell does not store its data even at " + number(search.pass) + " ns");
        search.reference = generous.at("delay") * 1e9;
        // Passed nodes take the generous run's level; written nodes must be at their rails there
        for (auto& [node, level] : search.expected) {
            const double seen = generous.at("node_" + lower(node));
            if (std::isnan(level))
                level = seen;
            else if (std::fabs(seen - level) > NodeBand)
                throw InputError(name(search, "pass") + ": node " + node + " is not at its rail even at " + number(search.pass) + " ns");
        }
        if (!trialPassed(runs[2 * i + 1].results, search)) continue;
        const bool pulse = search.kind == "high" || search.kind == "low";
        if (!pulse) throw InputError(name(search, "fail") + ": the cell still works at " + number(search.fail) + " ns, beyond the search's range");
        search.pass = search.fail;
        search.done = true;
    }

    // Bisection, one round at a time
    for (int step = 0; step < SearchSteps; ++step) {
        runs.clear();
        std::vector<Search*> open;
        for (Search& search : searches) {
            if (search.done) continue;
            const double middle = (search.pass + search.fail) / 2;
            runs.push_back({name(search, "step" + std::to_string(step)), trialDeck(cell, corner, search, middle, slews, load, netlist, pdkRoot),
                            trialMeasures(search), {}});
            open.push_back(&search);
        }
        runAll(runs, workers, init, simulator);
        for (std::size_t i = 0; i < open.size(); ++i) {
            Search& search = *open[i];
            const double middle = (search.pass + search.fail) / 2;
            (trialPassed(runs[i].results, search) ? search.pass : search.fail) = middle;
        }
    }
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

FlopFigures characteriseFlop(const CellEntry& cell, const Corner& corner, const std::vector<double>& delaySlews, const std::string& netlist,
                             const std::string& folder,
                             const std::string& pdkRoot, int workers, std::map<std::string, double>& capRise, std::map<std::string, double>& capFall,
                             std::vector<std::pair<std::string, double>>& leakage, std::vector<std::string>& unsolved, std::string& report)
{
    FlopFigures figures;
    const std::vector<double>& slews = cell.constraints;
    const std::size_t points = slews.size(), delays = delaySlews.size(), loads = cell.loads.size();
    const double v = corner.vdd;

    // Clock to output over the clock slews of the delay tables
    std::vector<Run> runs;
    for (std::size_t s = 0; s < delays; ++s)
        for (std::size_t l = 0; l < loads; ++l)
            runs.push_back({folder + "/clock_s" + std::to_string(s) + "_l" + std::to_string(l),
                            clockDeck(cell, corner, delaySlews[s], cell.loads[l], netlist, pdkRoot), clockMeasures(), {}});
    // A flop that needs its clock holds its state only for a while, so its
    // leakage is taken with the passed nodes held where a write leaves them.
    std::vector<std::string> passed;
    for (const LatchNode& node : cell.latchNodes)
        if (node.passed) passed.push_back("level_" + lower(node.node));
    passed.push_back("stored");
    auto stateFolder = [&](int data, int clock, int stored) {
        return folder + "/leakage" + std::to_string(data) + std::to_string(clock) + std::to_string(stored);
    };
    for (int data = 0; data < 2; ++data)
        for (int clock = 0; clock < 2; ++clock)
            for (int stored = 0; stored < 2; ++stored) {
                const std::string state = stateFolder(data, clock, stored);
                if (cell.dynamic)
                    runs.push_back({state + "_write", writeStateDeck(cell, corner, data, clock, stored, netlist, pdkRoot), passed, {}});
                else
                    runs.push_back({state, flopLeakageDeck(cell, corner, data, clock, stored, netlist, pdkRoot), {"leakage_w", "stored"}, {}, false, true});
            }
    runAll(runs, workers, spiceInit(pdkRoot));

    for (Grid* grid : {&figures.clockRise, &figures.clockFall, &figures.slewRise, &figures.slewFall, &figures.energyRise, &figures.energyFall})
        grid->assign(delays, std::vector<double>(loads, 0.0));
    for (std::size_t s = 0; s < delays; ++s)
        for (std::size_t l = 0; l < loads; ++l) {
            const auto& r = runs[s * loads + l].results;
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
    std::vector<Run> held;
    if (cell.dynamic) {
        const std::string body = subcircuitBody(netlist);
        for (std::size_t i = delays * loads; i < runs.size(); ++i) {
            const std::size_t code = i - delays * loads;
            const int data = static_cast<int>(code >> 2 & 1), clock = static_cast<int>(code >> 1 & 1), stored = static_cast<int>(code & 1);
            const double written = runs[i].results.at("stored");
            if (stored ? written < 0.9 : written > 0.1) throw InputError(runs[i].folder + ": the write did not leave the state to be held");
            held.push_back({stateFolder(data, clock, stored), pinnedLeakageDeck(cell, corner, data, clock, stored, body, runs[i].results, pdkRoot), {"leakage_w", "stored"}, {},
                            true, true});
        }
        runAll(held, workers, spiceInit(pdkRoot));
    } else {
        held.assign(runs.begin() + static_cast<std::ptrdiff_t>(delays * loads), runs.end());
    }
    for (std::size_t code = 0; code < held.size(); ++code) {
        const int data = static_cast<int>(code >> 2 & 1), clock = static_cast<int>(code >> 1 & 1), stored = static_cast<int>(code & 1);
        const std::string out = cell.outputs[0].first;
        const std::string when =
            std::string(data ? "" : "!") + cell.flop.data + " & " + (clock ? "" : "!") + cell.flop.clock + " & " + (stored ? "" : "!") + out;
        // The open latch's passed nodes are nearly floating at the cold corner,
        // where ngspice may find no DC point; that state then has no figure.
        if (!held[code].failure.empty()) {
            unsolved.push_back(when);
            continue;
        }
        const double kept = held[code].results.at("stored");
        if (stored ? kept < 0.9 : kept > 0.1) throw InputError(held[code].folder + ": the DC operating point lost the stored bit");
        leakage.emplace_back(when, held[code].results.at("leakage_w") * 1e12);
    }
    if (leakage.empty()) throw InputError(cell.name + ": no hold state gave a DC operating point");

    // Setup, hold and pulse widths, each by bisection at the lightest load
    std::vector<Search> searches;
    for (int d = 0; d < 2; ++d)
        for (std::size_t a = 0; a < points; ++a)
            for (std::size_t b = 0; b < points; ++b) {
                searches.push_back({"setup", d, a, b, 2.0, -0.5, 0, false});
                searches.push_back({"hold", d, a, b, 1.0, -1.5, 0, false});
            }
    // Pulses store either level and are judged on the output and on the
    // latch's nodes; a pulse cannot be shorter than its own two edges.
    for (int d = 0; d < 2; ++d)
        for (std::size_t b = 0; b < points; ++b)
            for (const char* kind : {"high", "low"})
                for (bool onNodes : {false, true}) {
                    Search search{kind, d, 0, b, 2.5, 1.05 * rampOf(slews[b]), 0, false};
                    search.nodes = onNodes;
                    if (onNodes) search.expected = judgedNodes(cell, search);
                    searches.push_back(search);
                }
    runSearches(searches, cell, corner, slews, cell.loads.front(), netlist, folder, pdkRoot, workers);
    report = pulseReport(searches, slews);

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
