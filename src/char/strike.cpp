// ---------------------------------------------------------------------------
// strike.cpp -- least injected charge that upsets a flip-flop
// ---------------------------------------------------------------------------
#include "strike.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "spice.hpp"

namespace ixw::character {

namespace {

// The double exponential from td, as ngspice's exp source takes it
std::string expPoints(const StrikeStudy& study, double amplitude, const std::string& from)
{
    return "0 " + number(amplitude) + " " + from + " " + number(study.tauRise * 1e-12) + " " + from + " " + number(study.tauFall * 1e-12);
}

// The latch whose hold a node belongs to: its own for a latch node, the
// slave for the output stage's nodes
int latchOf(const CellEntry& cell, const std::string& node)
{
    for (const LatchNode& one : cell.latchNodes)
        if (lower(one.node) == lower(node)) return one.phase;
    if (lower(node) == "qn") return 1;
    throw InputError("node " + node + " of " + cell.name + " belongs to no latch");
}

}  // namespace

std::vector<Strike> StrikeStudy::of(const std::string& cell) const
{
    std::vector<Strike> rows;
    for (const Strike& strike : strikes)
        if (strike.cell == cell) rows.push_back(strike);
    return rows;
}

// ---------------------------------------------------------------------------
// Strikes file
// ---------------------------------------------------------------------------
StrikeStudy parseStrikes(std::istream& in, const std::string& source, const Table& table)
{
    StrikeStudy study;
    const std::map<std::string, double StrikeStudy::*> figures = {
        {"tau_rise_ps", &StrikeStudy::tauRise}, {"tau_fall_ps", &StrikeStudy::tauFall}, {"ceiling_fc", &StrikeStudy::ceiling},
        {"floor_fc", &StrikeStudy::floor},      {"resolution", &StrikeStudy::resolution}, {"window_ns", &StrikeStudy::window},
        {"band", &StrikeStudy::band}, {"hold_us", &StrikeStudy::hold}};
    std::set<std::string> given;
    static const std::regex word("[a-z][a-z0-9_]*");

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        std::istringstream words(stripComment(line));
        std::string key;
        if (!(words >> key)) continue;
        std::vector<std::string> rest;
        for (std::string one; words >> one;) rest.push_back(one);

        // Figures
        const auto figure = figures.find(key);
        if (figure != figures.end()) {
            double value = 0;
            if (rest.size() != 1) throw InputError(where + ": expected '" + key + " NUMBER'");
            if (!readNumber(rest[0], value) || value <= 0) throw InputError(where + ": '" + rest[0] + "' is not a positive number");
            if (!given.insert(key).second) throw InputError(where + ": " + key + " is given twice");
            study.*(figure->second) = value;
            continue;
        }
        if (key != "strike") throw InputError(where + ": unknown key " + key);

        // Rows
        if (rest.size() != 4 && rest.size() != 5) throw InputError(where + ": expected 'strike NAME CELL NODE BIT [NODE2]'");
        Strike strike;
        strike.name = rest[0];
        strike.cell = rest[1];
        if (!std::regex_match(strike.name, word)) throw InputError(where + ": the name " + strike.name + " is not a lower-case word");
        if (rest[3] != "0" && rest[3] != "1") throw InputError(where + ": the bit is '" + rest[3] + "', not 0 or 1");
        strike.bit = rest[3] == "1";
        strike.nodes.push_back(rest[2]);
        if (rest.size() == 5) strike.nodes.push_back(rest[4]);
        if (strike.nodes.size() == 2 && lower(strike.nodes[0]) == lower(strike.nodes[1])) throw InputError(where + ": a pair needs two nodes");
        const CellEntry* cell = nullptr;
        try {
            cell = &table.cell(strike.cell);
        } catch (const InputError& error) {
            throw InputError(where + ": " + error.what());
        }
        if (!cell->hasFlop) throw InputError(where + ": " + strike.cell + " is no flip-flop");
        for (const std::string& node : strike.nodes)
            if (!keepOf(*cell, node)) throw InputError(where + ": node " + node + " of " + strike.cell + " has no keep line to give its level");
        for (const Strike& other : study.strikes)
            if (other.cell == strike.cell && other.name == strike.name) throw InputError(where + ": " + strike.name + " of " + strike.cell + " is given twice");
        study.strikes.push_back(strike);
    }
    if (in.bad()) throw InputError(source + ": read failed");

    // Figures the search needs
    for (const auto& [key, member] : figures)
        if (!given.count(key)) throw InputError(source + ": no " + key);
    if (study.tauRise >= study.tauFall) throw InputError(source + ": tau_rise_ps must be shorter than tau_fall_ps");
    if (study.floor >= study.ceiling) throw InputError(source + ": floor_fc must be below ceiling_fc");
    if (study.band >= 0.5) throw InputError(source + ": band must be under half the supply");
    if (trialBound(study) > StrikeTrialLimit)
        throw InputError(source + ": floor_fc, ceiling_fc and resolution take up to " + std::to_string(trialBound(study)) + " trials, more than " +
                         std::to_string(StrikeTrialLimit));
    if (study.strikes.empty()) throw InputError(source + ": no strike rows");
    return study;
}

StrikeStudy readStrikes(const std::string& path, const Table& table)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the strikes file " + path);
    return parseStrikes(file, path, table);
}

// ---------------------------------------------------------------------------
// Search and judgement
// ---------------------------------------------------------------------------
ChargeAnswer searchCharge(const StrikeStudy& study, const std::function<bool(double)>& loses)
{
    ChargeAnswer answer;
    auto trial = [&](double charge) {
        if (static_cast<int>(answer.trials.size()) >= StrikeTrialLimit)
            throw InputError("no least charge within " + std::to_string(StrikeTrialLimit) + " trials");
        const bool lost = loses(charge);
        answer.trials.push_back({charge, lost});
        return lost;
    };

    // The ceiling first
    answer.charge = study.ceiling;
    if (!trial(study.ceiling)) return answer;
    answer.upset = true;

    // Upward bracket
    double pass = 0, fail = study.ceiling;
    for (double charge = study.floor; charge < study.ceiling; charge *= 2) {
        if (trial(charge)) {
            fail = charge;
            break;
        }
        pass = charge;
    }
    if (pass == 0) {
        answer.charge = fail;
        answer.floorLost = true;
        return answer;
    }

    // Bisection of the logarithm
    while (fail / pass > 1 + study.resolution) {
        const double middle = std::sqrt(pass * fail);
        (trial(middle) ? fail : pass) = middle;
    }
    answer.charge = fail;
    return answer;
}

int trialBound(const StrikeStudy& study)
{
    int doublings = 0;
    for (double charge = study.floor; charge < study.ceiling; charge *= 2) ++doublings;
    int halvings = 0;
    for (double span = std::log(std::min(2.0, study.ceiling / study.floor)); span > std::log1p(study.resolution); span /= 2) ++halvings;
    return 1 + doublings + halvings;
}

std::size_t leastCharge(const std::vector<double>& charges)
{
    if (charges.empty()) throw InputError("no charge to pick the least from");
    std::size_t least = 0;
    for (std::size_t i = 1; i < charges.size(); ++i)
        if (charges[i] < charges[least]) least = i;
    return least;
}

bool chargeAgrees(double injected, double stated) { return std::fabs(injected - stated) <= ChargeTolerance * std::fabs(stated); }

bool away(double volts, int level, double vdd, double band) { return std::fabs(volts - level * vdd) > band * vdd; }

// A node beyond its own rail is on its side, so only the distance towards
// the other rail counts
bool bitLost(const std::map<std::string, double>& volts, const std::map<std::string, int>& levels, double vdd, double band)
{
    bool lost = false;
    for (const auto& [node, level] : levels) {
        const auto found = volts.find(node);
        if (found == volts.end() || !std::isfinite(found->second)) throw InputError("no level of node " + node + " to judge the bit on");
        if ((level ? vdd - found->second : found->second) > band * vdd) lost = true;
    }
    return lost;
}

Verdict judge(const std::map<std::string, double>& volts, const std::map<std::string, int>& levels, double vdd, double band)
{
    if (bitLost(volts, levels, vdd, 0.5)) return Verdict::Flipped;
    return bitLost(volts, levels, vdd, band) ? Verdict::Moved : Verdict::Kept;
}

bool collects(const std::vector<Device>& devices, const std::string& node, int level)
{
    // The extraction lists a device's two diffusions in no set order, so
    // either end on the node counts as its drain
    const std::string name = lower(node), type = level ? "nmos" : "pmos";
    return std::any_of(devices.begin(), devices.end(), [&](const Device& device) {
        return device.model.find(type) != std::string::npos && (device.drain == name || device.source == name);
    });
}

double strikeAmplitude(const StrikeStudy& study, double charge) { return charge * 1e-15 / ((study.tauFall - study.tauRise) * 1e-12); }

// ---------------------------------------------------------------------------
// Trials
// ---------------------------------------------------------------------------
bool isPassed(const CellEntry& cell, const std::string& node)
{
    return std::any_of(cell.latchNodes.begin(), cell.latchNodes.end(), [&](const LatchNode& one) { return one.passed && lower(one.node) == lower(node); });
}

StrikeTimeline strikeTimeline(int bit, int phase, double window, double held)
{
    StrikeTimeline line;
    line.ramp = StrikeSlew / (SlewUpper - SlewLower);
    // The slave is struck after the falling edge, the master after the
    // rising one, each a phase after its write. A master node behind a pass
    // device needs the longer open phase from the supply ramp to settle.
    const double rise = phase ? StrikePhase : 2 * StrikePhase;
    const double close = phase ? 2 * StrikePhase : rise;
    line.data = {bit, {close + DataChange}};
    line.strike = close + StrikeDelay;
    line.end = line.strike + window;
    const double fall = phase ? close : line.end + 2 * StopMargin;
    line.clock = {0, {rise, fall}};
    line.stop = line.end + StopMargin;
    if (held > 0) {
        // The closing edge of the write starts the hold, and the next edge ends it
        line.edge = close + held * 1e3;
        line.clock = phase ? Wave{0, {rise, close, line.edge}} : Wave{0, {rise, line.edge}};
        line.stop = line.edge + window;
    }
    return line;
}

std::string pacePoints(double strike)
{
    // A corner every StrikeStep over StrikeSpan after the strike
    std::ostringstream points;
    points << "0 0 " << ns(strike) << " 0";
    const int corners = static_cast<int>(std::lround(StrikeSpan / StrikeStep));
    for (int k = 1; k <= corners; ++k) points << " " << ns(strike + k * StrikeStep) << " " << k % 2;
    return points.str();
}

StrikePlan strikePlan(const CellEntry& cell, const Strike& strike)
{
    StrikePlan plan;
    plan.name = strike.name;
    plan.bit = strike.bit;
    plan.phase = latchOf(cell, strike.nodes.front());
    for (const std::string& node : strike.nodes) {
        if (latchOf(cell, node) != plan.phase) throw InputError("strike " + strike.name + " joins nodes of two latches");
        plan.struck[lower(node)] = heldLevel(cell, node, strike.bit, plan.phase);
    }
    plan.judged[lower(cell.outputs.at(0).first)] = heldLevel(cell, cell.outputs.at(0).first, strike.bit, plan.phase);
    for (const LatchNode& node : cell.latchNodes)
        if (node.phase == plan.phase && !node.passed) plan.judged[lower(node.node)] = heldLevel(cell, node.node, strike.bit, plan.phase);
    return plan;
}

std::string strikeCircuit(const CellEntry& cell, const StrikeStudy& study, const std::string& header, const std::string& body, double vdd,
                          const std::set<std::string>& nodes)
{
    const StrikeTimeline line = strikeTimeline(0, 1, study.window);
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs.at(0).first);

    std::ostringstream deck;
    deck << "* ixw-strike " << cell.name << " trials\n";
    deck << ".include \"" << header << "\"\n";
    deck << ".option reltol=1e-4 abstol=1e-15 chgtol=1e-18\n";
    deck << "vvdd vdd 0 pwl(0 0 " << ns(SupplyRamp) << " " << number(vdd) << ")\nvvss vss 0 0\n";
    deck << "v" << clockPin << " " << clockPin << " 0 " << pwl(line.clock, line.ramp, vdd) << "\n";
    deck << "v" << dataPin << " " << dataPin << " 0 " << pwl(line.data, line.ramp, vdd) << "\n";
    deck << body;
    deck << "cload " << out << " 0 " << number(cell.loads.front() * 1e-12) << "\n";

    // Strike sources, off until a trial alters them
    for (const std::string& node : nodes) {
        deck << "istrike_" << node << " 0 strike_" << node << " exp(" << expPoints(study, 0, ns(line.strike)) << ")\n";
        deck << "vsense_" << node << " strike_" << node << " " << node << " 0\n";
    }

    // ngspice keeps one longest step for a whole run. A source with a corner
    // every StrikeStep on a node of its own holds the steps that short over
    // StrikeSpan after the strike, where a long step misses the charge.
    deck << "vpace strike_pace 0 pwl(" << pacePoints(line.strike) << ")\n";
    return deck.str();
}

StrikeRun runStrike(Session& session, const CellEntry& cell, const StrikeStudy& study, double vdd, const std::set<std::string>& sources,
                    const StrikePlan& plan, double charge, const std::string& label, bool follow)
{
    const StrikeTimeline line = strikeTimeline(plan.bit, plan.phase, study.window, follow ? study.hold : 0);
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), from = ns(line.strike), to = ns(line.end);
    std::vector<std::string> commands = {"destroy all", "echo " + label, "alter @v" + clockPin + "[pwl] = [ " + pwlPoints(line.clock, line.ramp, vdd) + " ]",
                                         "alter @v" + dataPin + "[pwl] = [ " + pwlPoints(line.data, line.ramp, vdd) + " ]",
                                         "alter @vpace[pwl] = [ " + pacePoints(line.strike) + " ]"};

    // Current out of a high node, into a low one
    for (const std::string& node : sources) {
        const auto struck = plan.struck.find(node);
        const double amplitude = struck == plan.struck.end() ? 0.0 : (struck->second ? -1 : 1) * strikeAmplitude(study, charge);
        commands.push_back("alter @istrike_" + node + "[exp] = [ " + expPoints(study, amplitude, from) + " ]");
    }
    // A followed run takes long steps through the hold; the pace source still
    // holds them short over the strike
    const std::size_t analysis = commands.size();
    const double longest = follow ? study.hold * 1e3 / FollowSteps : TrialStep;
    commands.push_back("tran " + ns(longest / 10) + " " + ns(line.stop) + " 0 " + ns(longest));

    // Measures
    std::vector<std::string> wanted;
    auto measure = [&](const std::string& name, const std::string& what, bool needed = true) {
        commands.push_back("meas tran " + name + " " + what);
        if (needed) wanted.push_back(name);
    };
    for (const auto& [node, level] : plan.struck) {
        const std::string volts = "v(" + node + ")";
        measure("injected_" + node, "integ i(vsense_" + node + ") from=" + from + " to=" + to);
        measure("lowest_" + node, "min " + volts + " from=" + from + " to=" + to);
        measure("highest_" + node, "max " + volts + " from=" + from + " to=" + to);
        measure("below_" + node, "when " + volts + "=" + number((level - study.band) * vdd) + " cross=LAST td=" + from, false);
        measure("above_" + node, "when " + volts + "=" + number((level + study.band) * vdd) + " cross=LAST td=" + from, false);
    }
    std::set<std::string> read;
    for (const auto* levels : {&plan.struck, &plan.judged})
        for (const auto& [node, level] : *levels) read.insert(node);
    for (const std::string& node : read) {
        measure("before_" + node, "find v(" + node + ") at=" + from);
        measure("after_" + node, "find v(" + node + ") at=" + to);
    }
    const std::string out = lower(cell.outputs.at(0).first);
    if (follow) {
        for (const auto& [node, level] : plan.judged) measure("held_" + node, "find v(" + node + ") at=" + ns(line.edge - StrikeDelay));
        measure("edge_" + out, "find v(" + out + ") at=" + ns(line.stop - StopMargin));
    }
    // A trial that loses its time step with Gear too runs again with a
    // quarter of the longest step, then with the charge and current
    // tolerances a hundred times looser, which cleared the 5 fC trials that
    // lost it (probe P12); it is reported as not converged if it still does
    StrikeRun run;
    auto found = session.step(commands, {});
    if (session.lostStep()) {
        std::vector<std::string> shorter = commands;
        shorter[analysis] = "tran " + ns(longest / 40) + " " + ns(line.stop) + " 0 " + ns(longest / 4);
        found = session.step(shorter, {});
    }
    if (session.lostStep()) {
        std::vector<std::string> looser = {"option abstol=1e-13 chgtol=1e-16"};
        looser.insert(looser.end(), commands.begin(), commands.end());
        looser.push_back("option abstol=1e-15 chgtol=1e-18");
        found = session.step(looser, {});
    }
    if (session.lostStep()) {
        run.converged = false;
        return run;
    }
    for (const std::string& name : wanted)
        if (!found.count(name)) throw InputError(session.folder() + ", step '" + label + "': the measure " + name + " is missing or failed");

    for (const auto& [node, level] : plan.struck) {
        run.injected[node] = found.at("injected_" + node);
        run.lowest[node] = found.at("lowest_" + node);
        run.highest[node] = found.at("highest_" + node);
        for (const char* edge : {"below_", "above_"}) {
            const auto crossing = found.find(edge + node);
            if (crossing == found.end()) continue;
            const double after = (crossing->second - line.strike * 1e-9) * 1e9;
            run.back[node] = std::max(run.back.count(node) ? run.back[node] : 0.0, after);
        }
    }
    for (const std::string& node : read) {
        run.before[node] = found.at("before_" + node);
        run.after[node] = found.at("after_" + node);
    }
    if (follow) {
        for (const auto& [node, level] : plan.judged) run.held[node] = found.at("held_" + node);
        run.output = found.at("edge_" + out);
    }
    return run;
}

double returnTime(const StrikeRun& run, const std::string& node, int level, double vdd, double band)
{
    const double edge = band * vdd, target = level * vdd;
    const auto after = run.after.find(node), lowest = run.lowest.find(node), highest = run.highest.find(node);
    if (after == run.after.end() || lowest == run.lowest.end() || highest == run.highest.end())
        throw InputError("no levels of node " + node + " to time its return on");
    if (!(std::isfinite(after->second) && !away(after->second, level, vdd, band))) return NAN;
    const auto back = run.back.find(node);
    if (back != run.back.end()) return back->second;
    if (lowest->second >= target - edge && highest->second <= target + edge) return 0;
    return NAN;
}

}  // namespace ixw::character
