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

    for (const WordLine& line : wordLines(in, source)) {
        const std::string& where = line.where;
        const std::string& key = line.words.front();
        const std::vector<std::string> rest(line.words.begin() + 1, line.words.end());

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
        // End points of one corner
        if (key == "end_point") {
            EndPoint end;
            if (rest.size() != 3) throw InputError(where + ": expected 'end_point CORNER PMOS_GATE_V NMOS_GATE_V'");
            for (int k : {1, 2})
                if (!readNumber(rest[k], k == 1 ? end.pmosGate : end.nmosGate) || (k == 1 ? end.pmosGate : end.nmosGate) <= 0)
                    throw InputError(where + ": '" + rest[k] + "' is not a positive number");
            if (!study.endPoints.emplace(rest[0], end).second) throw InputError(where + ": the end points of " + rest[0] + " are given twice");
            continue;
        }
        if (key == "check") {
            if (rest.size() != 2) throw InputError(where + ": expected 'check CELL NAME'");
            study.checks.insert(rest[0] + "/" + rest[1]);
            continue;
        }
        if (key != "strike" && key != "held" && key != "clock") throw InputError(where + ": unknown key " + key);

        // Rows
        Strike strike;
        if (key == "clock") {
            if (rest.size() != 5) throw InputError(where + ": expected 'clock NAME CELL NODE BIT CLK'");
            if (rest[4] != "0" && rest[4] != "1") throw InputError(where + ": the clock level is '" + rest[4] + "', not 0 or 1");
            strike.start = Start::Clock;
            strike.clock = rest[4] == "1";
        } else if (rest.size() != 4 && rest.size() != 5)
            throw InputError(where + ": expected '" + key + " NAME CELL NODE BIT [NODE2]'");
        if (key == "held") strike.start = Start::Held;
        strike.name = rest[0];
        strike.cell = rest[1];
        if (!std::regex_match(strike.name, word)) throw InputError(where + ": the name " + strike.name + " is not a lower-case word");
        if (rest[3] != "0" && rest[3] != "1") throw InputError(where + ": the bit is '" + rest[3] + "', not 0 or 1");
        strike.bit = rest[3] == "1";
        strike.nodes.push_back(rest[2]);
        if (rest.size() == 5 && key != "clock") strike.nodes.push_back(rest[4]);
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
    for (const std::string& check : study.checks)
        if (std::none_of(study.strikes.begin(), study.strikes.end(), [&](const Strike& one) { return one.cell + "/" + one.name == check; }))
            throw InputError(source + ": the checked row " + check + " is no strike row");
    return study;
}

StrikeStudy readStrikes(const std::string& path, const Table& table)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the strikes file " + path);
    return parseStrikes(file, path, table);
}

std::string seedKey(const std::string& cell, const std::string& row, const std::string& corner) { return cell + "/" + row + "/" + corner; }

Seeds parseSeeds(std::istream& in, const std::string& source)
{
    Seeds seeds;
    for (const WordLine& line : wordLines(in, source)) {
        const std::string& where = line.where;
        const std::vector<std::string>& rest = line.words;
        if (rest[0] != "seed" || (rest.size() != 5 && rest.size() != 6)) throw InputError(where + ": expected 'seed CELL ROW CORNER FC [HARDENING_FC]'");
        Seed seed;
        if (!readNumber(rest[4], seed.charge) || seed.charge <= 0) throw InputError(where + ": '" + rest[4] + "' is not a positive number");
        if (rest.size() == 6 && (!readNumber(rest[5], seed.hardening) || seed.hardening <= 0))
            throw InputError(where + ": '" + rest[5] + "' is not a positive number");
        if (!seeds.emplace(seedKey(rest[1], rest[2], rest[3]), seed).second) throw InputError(where + ": " + rest[2] + " of " + rest[1] + " at " + rest[3] + " is given twice");
    }
    return seeds;
}

Seeds readSeeds(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the seeds file " + path);
    return parseSeeds(file, path);
}

// ---------------------------------------------------------------------------
// Search and judgement
// ---------------------------------------------------------------------------
namespace {

// Trials of one search, each charge run once
struct Trials {
    ChargeAnswer& answer;
    const std::function<bool(double)>& loses;
    bool operator()(double charge)
    {
        for (const ChargeTrial& done : answer.trials)
            if (done.charge == charge) return done.lost;
        if (static_cast<int>(answer.trials.size()) >= StrikeTrialLimit)
            throw InputError("no least charge within " + std::to_string(StrikeTrialLimit) + " trials");
        const bool lost = loses(charge);
        answer.trials.push_back({charge, lost});
        return lost;
    }
};

// Halves the logarithm of a bracket until it is within the resolution
void bisect(const StrikeStudy& study, Trials& trial, double pass, double fail)
{
    while (fail / pass > (1 + study.resolution) * (1 + 1e-9)) {
        const double middle = std::sqrt(pass * fail);
        (trial(middle) ? fail : pass) = middle;
    }
    trial.answer.charge = fail;
    trial.answer.upset = true;
}

}  // namespace

ChargeAnswer searchCharge(const StrikeStudy& study, const std::function<bool(double)>& loses, double seed)
{
    ChargeAnswer answer;
    Trials trial{answer, loses};
    if (!(seed > 0) || seed >= study.ceiling) return searchCharge(study, loses);
    seed = std::max(seed, study.floor);

    // Lost at the seed: down to the first charge that keeps the bit, or the floor
    if (trial(seed)) {
        double fail = seed;
        for (double charge = seed / (1 + study.resolution);; charge = fail / 2) {
            if (fail <= study.floor * (1 + 1e-9)) {
                answer.charge = fail;
                answer.upset = true;
                answer.floorLost = true;
                return answer;
            }
            charge = std::max(charge, study.floor);
            if (!trial(charge)) {
                bisect(study, trial, charge, fail);
                return answer;
            }
            fail = charge;
        }
    }

    // Kept at the seed: up to the first charge that loses it, or the ceiling
    double pass = seed;
    for (double charge = std::min(seed * (1 + study.resolution), study.ceiling);; charge = std::min(pass * 2, study.ceiling)) {
        if (trial(charge)) {
            bisect(study, trial, pass, charge);
            return answer;
        }
        pass = charge;
        if (pass >= study.ceiling) {
            answer.charge = study.ceiling;
            answer.upset = false;
            return answer;
        }
    }
}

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

double endLevel(const std::vector<Device>& devices, const std::string& node, int level, const EndPoint& end, double vdd)
{
    const std::string name = lower(node);
    bool pmos = false, nmos = false;
    for (const Device& device : devices) {
        if (device.gate != name) continue;
        (device.model.find("pmos") != std::string::npos ? pmos : nmos) = true;
    }
    if (pmos == nmos) throw InputError("feedback node " + node + " must gate devices of one kind, to give its end point");

    // Only the level that turns its device on drifts towards an end point
    if (pmos) return level ? NAN : vdd - end.pmosGate;
    return level ? end.nmosGate : NAN;
}

bool pastEnd(double volts, int level, double endLevel) { return !std::isnan(endLevel) && (level ? volts < endLevel : volts > endLevel); }

double followedHold(const StrikeStudy& study, const Strike& strike)
{
    return strike.start == Start::Clock ? (StrikeDelay + study.window + StopMargin) * 1e-3 : study.hold;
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
    plan.start = strike.start;

    // A clock row's latch is the one that holds at its clock level
    if (strike.start == Start::Clock) {
        plan.phase = 1 - strike.clock;
        const Keep* keep = keepOf(cell, strike.nodes.front());
        if (!keep) throw InputError("node " + strike.nodes.front() + " of " + cell.name + " has no keep line to give its level");
        plan.struck[lower(strike.nodes.front())] = keptLevel(cell, keep->node, 1 - strike.bit, strike.clock, strike.bit);
    } else {
        plan.phase = latchOf(cell, strike.nodes.front());
        for (const std::string& node : strike.nodes) {
            if (latchOf(cell, node) != plan.phase) throw InputError("strike " + strike.name + " joins nodes of two latches");
            plan.struck[lower(node)] = heldLevel(cell, node, strike.bit, plan.phase);
        }
    }
    plan.judged[lower(cell.outputs.at(0).first)] = heldLevel(cell, cell.outputs.at(0).first, strike.bit, plan.phase);
    for (const LatchNode& node : cell.latchNodes)
        if (node.phase == plan.phase && !node.passed) plan.judged[lower(node.node)] = heldLevel(cell, node.node, strike.bit, plan.phase);
    return plan;
}

void addEndPoints(StrikePlan& plan, const CellEntry& cell, const std::vector<Device>& devices, const EndPoint& end, double vdd)
{
    for (const LatchNode& node : cell.latchNodes) {
        if (node.phase != plan.phase || !node.passed) continue;
        const int level = heldLevel(cell, node.node, plan.bit, plan.phase);
        const double at = endLevel(devices, node.node, level, end, vdd);
        plan.ends[lower(node.node)] = {at, level};
        if (plan.start == Start::Held && !std::isnan(at)) plan.forced[lower(node.node)] = at;
    }
    if (plan.start == Start::Held && plan.forced.empty())
        throw InputError("strike " + plan.name + " starts from the end of the hold, but its latch has no node that drifts");
}

std::string strikeCircuit(const CellEntry& cell, const StrikeStudy& study, const std::string& header, const std::string& body, double vdd,
                          const std::set<std::string>& nodes, const std::set<std::string>& forced)
{
    const StrikeTimeline line = strikeTimeline(0, 1, study.window);
    const std::string clockPin = lower(cell.flop.clock), dataPin = lower(cell.flop.data), out = lower(cell.outputs.at(0).first);

    std::ostringstream deck;
    deck << "* ixw-strike " << cell.name << " trials\n";
    deck << ".include \"" << header << "\"\n";
    // ngspice's own reltol: with the longer steps and the sparser pace source
    // it gave every answer of the study that 1e-4 with 0.1 ns steps and a
    // corner every 5 ps gave, on a third of the processor time (probe P15)
    deck << ".option reltol=1e-3 abstol=1e-15 chgtol=1e-18\n";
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

    // End-point sources, a conductance to a target level while their
    // enable is high; at zero they carry no current
    for (const std::string& node : forced) {
        deck << "vforce_" << node << " force_" << node << " 0 pwl(0 0 1 0)\n";
        deck << "vtarget_" << node << " target_" << node << " 0 0\n";
        deck << "bforce_" << node << " " << node << " 0 i=(v(" << node << ")-v(target_" << node << "))*" << number(ForceConductance) << "*v(force_" << node
             << ")\n";
    }

    // ngspice keeps one longest step for a whole run. A source with a corner
    // every StrikeStep on a node of its own holds the steps that short over
    // StrikeSpan after the strike, where a long step misses the charge.
    deck << "vpace strike_pace 0 pwl(" << pacePoints(line.strike) << ")\n";
    return deck.str();
}

StrikeRun runStrike(Session& session, const CellEntry& cell, const StrikeStudy& study, double vdd, const std::set<std::string>& sources,
                    const std::set<std::string>& forced, const StrikePlan& plan, double charge, const std::string& label, double held)
{
    const bool follow = held > 0;
    const StrikeTimeline line = strikeTimeline(plan.bit, plan.phase, study.window, held);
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
    // A held row's nodes sit at their end points from the write's settling
    // until just before the strike
    const double release = line.strike - ForceRelease, close = line.strike - StrikeDelay;
    for (const std::string& node : forced) {
        const auto target = plan.forced.find(node);
        const bool on = target != plan.forced.end();
        commands.push_back("alter @vtarget_" + node + "[dc] = " + number(on ? target->second : 0.0));
        commands.push_back("alter @vforce_" + node + "[pwl] = [ " +
                           (on ? "0 0 " + ns(close + 0.5) + " 0 " + ns(close + 0.6) + " 1 " + ns(release - 0.1) + " 1 " + ns(release) + " 0" : "0 0 1 0") + " ]");
    }

    // A followed run takes long steps through the hold; the pace source still
    // holds them short over the strike
    const std::size_t analysis = commands.size();
    const double longest = follow ? std::max(StrikeLongest, held * 1e3 / FollowSteps) : StrikeLongest;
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
    for (const auto& [node, end] : plan.ends) read.insert(node);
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
