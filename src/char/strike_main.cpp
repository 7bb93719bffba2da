// ---------------------------------------------------------------------------
// strike_main.cpp -- ixw-strike: critical charge of a flop under signoff
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>

#include "char/pool.hpp"
#include "char/spice.hpp"
#include "char/strike.hpp"

using namespace ixw::character;

namespace {

const char* usage =
    "usage: ixw-strike --table FILE --strikes FILE --cell NAME [--seeds FILE] [--rows NAME,...] [-j N]\n"
    "Run by signoff as a command bench: prints for each strike row of the cell the\n"
    "least injected charge that leaves its bit wrong, or the ceiling, and least_fc.\n"
    "Searches start from the seeds where given; seeds.txt in the run folder holds\n"
    "this run's answers in the same form.\n";

struct Options {
    std::string table, strikes, cell, seeds;
    std::set<std::string> rows;
    int workers = defaultWorkers();
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::invalid_argument(word + " needs a value");
            return argv[++i];
        };
        if (word == "--table") options.table = value();
        else if (word == "--strikes") options.strikes = value();
        else if (word == "--cell") options.cell = value();
        else if (word == "--seeds") options.seeds = value();
        else if (word == "--rows") {
            std::istringstream names(value());
            for (std::string name; std::getline(names, name, ',');)
                if (!name.empty()) options.rows.insert(name);
            if (options.rows.empty()) throw std::invalid_argument("--rows names no row");
        } else if (word == "-j") options.workers = parseWorkers(value());
        else throw std::invalid_argument("unknown option " + word);
    }
    if (options.table.empty() || options.strikes.empty() || options.cell.empty()) throw std::invalid_argument("--table, --strikes and --cell are required");
    return options;
}

// A trial and, where its state was followed, the followed run
struct Trial {
    StrikeRun run;
    std::string label;
    bool followed = false;
    StrikeRun held;
    bool lost = false;
    bool fallback = false;  // a feedback node past its end point at the window's end, the bit kept
};

// One row with its trials
struct Row {
    Strike strike;
    StrikePlan plan;
    bool physical = true;
    ChargeAnswer answer;
    ChargeAnswer hardening;  // least charge that loses the bit or leaves a feedback node past its end point
    bool hardened = false;   // rows of a cell with feedback nodes
    std::map<double, Trial> trials;
    double back = NAN;    // ns, from the ceiling trial
    int unconverged = 0;  // trials counted as lost because they lost their time step
    bool checked = false;
    bool checkLowKept = false, checkHighLost = false;

    // Whether the hardening answer is a fall-back with the bit kept
    bool fellBack() const
    {
        const auto trial = trials.find(hardening.charge);
        return hardening.upset && trial != trials.end() && trial->second.fallback;
    }
};

// What the trials of a cell share: one circuit, loaded once per worker
struct Bench {
    const CellEntry& cell;
    const StrikeStudy& study;
    double vdd;
    std::set<std::string> sources;  // nodes with a strike source
    std::set<std::string> forced;   // nodes with an end-point source
    std::string key, prefix, circuit, init;
    const Seeds& seeds;
    std::string corner;
};

// One trial of a row at a charge, judged
Trial runTrial(Row& row, const Bench& bench, Session& session, double charge, const std::string& label)
{
    const double vdd = bench.vdd, band = bench.study.band;
    auto failure = [&](const std::string& what) { return InputError(session.folder() + ", step '" + label + "': " + what); };
    Trial trial;
    trial.label = label;
    const bool clockRow = row.plan.start == Start::Clock;
    const double hold = followedHold(bench.study, row.strike);

    // A clock row is judged through the next edge in its one run
    trial.run = runStrike(session, bench.cell, bench.study, vdd, bench.sources, bench.forced, row.plan, charge, label, clockRow ? hold : 0);
    const StrikeRun& run = trial.run;
    if (!run.converged) {
        ++row.unconverged;
        trial.lost = true;
        return trial;
    }
    for (const auto& [node, level] : row.plan.struck) {
        const double stated = (level ? -1 : 1) * charge * 1e-15, injected = run.injected.at(node);
        if (!chargeAgrees(injected, stated))
            throw failure("the charge into " + node + " is " + number(injected * 1e15) + " fC, not the stated " + number(stated * 1e15) + " fC within " +
                          number(ChargeTolerance * 100) + " %");
    }
    // A node behind one pass device settles about a threshold short of
    // its rail, past mid-supply for a low behind an hv PMOS, so only the
    // driven nodes are held to their rails at the strike
    std::map<std::string, int> written = row.plan.judged;
    for (const auto& [node, level] : row.plan.struck)
        if (!isPassed(bench.cell, node) && !clockRow) written[node] = level;
    if (bitLost(run.before, written, vdd, band)) throw failure("the write left the flop without its bit " + std::to_string(row.plan.bit) + " at the strike");

    const std::string out = lower(bench.cell.outputs.at(0).first);
    const int next = row.plan.phase ? 1 - row.plan.bit : row.plan.bit;
    const Verdict verdict = judge(run.after, row.plan.judged, vdd, band);
    if (clockRow) trial.lost = verdict == Verdict::Flipped || bitLost({{out, run.output}}, {{out, next}}, vdd, band);
    else if (verdict != Verdict::Moved) trial.lost = verdict == Verdict::Flipped;
    else {
        // A state that is moved but not flipped is followed to the end of
        // the stated hold, where the bit is lost if a node has flipped, and
        // through the next clock edge, after which the slave shows D and the
        // master's bit has passed to the slave
        trial.followed = true;
        trial.held = runStrike(session, bench.cell, bench.study, vdd, bench.sources, bench.forced, row.plan, charge, label + " followed", hold);
        if (!trial.held.converged) {
            ++row.unconverged;
            trial.lost = true;
            return trial;
        }
        trial.lost = judge(trial.held.held, row.plan.judged, vdd, band) == Verdict::Flipped || bitLost({{out, trial.held.output}}, {{out, next}}, vdd, band);
    }
    for (const auto& [node, end] : row.plan.ends)
        if (pastEnd(run.after.at(node), end.level, end.at)) trial.fallback = !trial.lost;
    return trial;
}

// One row's searches; then, where the bit is kept, the return from the ceiling trial
void search(Row& row, const Bench& bench)
{
    Session& session = workerSession(bench.key, bench.prefix, bench.circuit, bench.init);
    const double vdd = bench.vdd, band = bench.study.band;
    auto trialAt = [&](double charge) -> const Trial& {
        const auto done = row.trials.find(charge);
        if (done != row.trials.end()) return done->second;
        const std::string label = "strike " + row.strike.name + " trial " + std::to_string(row.trials.size() + 1) + " at " + number(charge) + " fC";
        return row.trials[charge] = runTrial(row, bench, session, charge, label);
    };
    const auto seed = bench.seeds.find(seedKey(bench.cell.name, row.strike.name, bench.corner));
    try {
        auto loses = [&](double charge) { return trialAt(charge).lost; };
        row.answer = seed == bench.seeds.end() ? searchCharge(bench.study, loses) : searchCharge(bench.study, loses, seed->second.charge);

        // The cell falls back to a plain DICE once a feedback node is past
        // its end point; below the least charge that loses the bit
        if (row.hardened) {
            auto falls = [&](double charge) {
                if (charge >= row.answer.charge && row.answer.upset) return true;
                const Trial& trial = trialAt(charge);
                return trial.lost || trial.fallback;
            };
            double start = seed == bench.seeds.end() ? 0 : seed->second.hardening;
            if (!(start > 0)) start = row.answer.upset ? row.answer.charge : bench.study.ceiling;
            row.hardening = searchCharge(bench.study, falls, start);
        }
    } catch (const InputError& error) {
        throw InputError("strike " + row.strike.name + ": " + error.what());
    }

    // Fixed charges either side of the answer, in a session of their own
    if (row.checked && row.answer.upset) {
        Session& fresh = workerSession(bench.key + " check " + row.strike.name, bench.prefix + "_check_" + row.strike.name, bench.circuit, bench.init);
        auto check = [&](double share) {
            const double charge = share * row.answer.charge;
            return runTrial(row, bench, fresh, charge, "check " + row.strike.name + " at " + number(charge) + " fC").lost;
        };
        row.checkLowKept = !check(CheckLow);
        row.checkHighLost = check(CheckHigh);
    }
    if (row.answer.upset) return;

    // A struck feedback gate node floats and stays where the strike left it,
    // and a driven node whose state was followed through the hold may still
    // be on its way back at the window's end, so only driven nodes that are
    // back give a return time
    if (row.plan.start == Start::Clock) return;
    const Trial& top = row.trials.at(bench.study.ceiling);
    for (const auto& [node, level] : row.plan.struck) {
        if (isPassed(bench.cell, node)) continue;
        const double back = returnTime(top.run, node, level, vdd, band);
        if (std::isnan(back)) {
            if (!top.followed)
                throw InputError(session.folder() + ", step '" + top.label + "': the bit is kept, but node " + node + " is not back within its band " +
                                 number(bench.study.window) + " ns after the strike");
            row.back = NAN;
            return;
        }
        row.back = std::isnan(row.back) ? back : std::max(row.back, back);
    }
}

std::string polarity(int level)
{
    return level ? "high, discharged through an NMOS drain (current out of the node)" : "low, charged through a PMOS drain (current into the node)";
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        std::cerr << "ixw-strike: " << error.what() << "\n" << usage;
        return 2;
    }

    try {
        const CommandBench signoff = commandBench("ixw-strike");
        const std::string &folder = signoff.folder, &header = signoff.header, &netlist = signoff.netlist;
        const std::string &corner = signoff.corner, &pdkRoot = signoff.pdkRoot;
        const double vdd = signoff.vdd, temp = signoff.temp;
        if (!(vdd > 0)) throw InputError("SIGNOFF_VDD is not a positive number: " + number(vdd));

        const Table table = readTable(options.table);
        const CellEntry& cell = table.cell(options.cell);
        if (!cell.hasFlop) throw InputError(cell.name + " is no flip-flop");
        const StrikeStudy study = readStrikes(options.strikes, table);
        const std::vector<Strike> strikes = study.of(cell.name);
        if (strikes.empty()) throw InputError(options.strikes + " lists no strikes of " + cell.name);
        const std::string body = subcircuitBody(netlist, cell.name);
        const std::vector<Device> devices = readDevices(body);

        const Seeds seeds = options.seeds.empty() ? Seeds{} : readSeeds(options.seeds);
        const auto endPoint = study.endPoints.find(corner);
        const EndPoint* end = endPoint == study.endPoints.end() ? nullptr : &endPoint->second;
        const bool feedback = std::any_of(cell.latchNodes.begin(), cell.latchNodes.end(), [](const LatchNode& node) { return node.passed; });
        if (feedback && !end) throw InputError(options.strikes + " gives no end points at " + corner + ", which the feedback nodes of " + cell.name + " need");

        // Polarity of each struck node
        std::vector<Row> rows;
        std::set<std::string> sources, forced;
        for (const Strike& strike : strikes) {
            if (!options.rows.empty() && !options.rows.count(strike.name)) continue;
            Row row;
            row.strike = strike;
            row.plan = strikePlan(cell, strike);
            row.hardened = feedback;
            row.checked = study.checks.count(cell.name + "/" + strike.name) > 0;
            for (const auto& [node, level] : row.plan.struck) {
                const bool present = std::any_of(devices.begin(), devices.end(), [&](const Device& device) {
                    return device.drain == node || device.gate == node || device.source == node;
                });
                if (!present) throw InputError("node " + node + " of strike " + strike.name + " is on no device of " + cell.name + " in " + netlist);
                row.physical = row.physical && collects(devices, node, level);
            }
            if (row.physical) {
                if (end) addEndPoints(row.plan, cell, devices, *end, vdd);
                for (const auto& [node, level] : row.plan.struck) sources.insert(node);
                for (const auto& [node, level] : row.plan.forced) forced.insert(node);
            }
            rows.push_back(row);
        }
        for (const std::string& name : options.rows)
            if (std::none_of(rows.begin(), rows.end(), [&](const Row& row) { return row.strike.name == name; }))
                throw InputError("--rows names " + name + ", which is no strike row of " + cell.name);

        // Searches, one task per row; a worker's trials share one circuit
        std::filesystem::create_directories(folder);
        const std::string circuit = strikeCircuit(cell, study, header, body, vdd, sources, forced);
        const Bench bench{cell, study, vdd, sources, forced, cell.name + " " + header + " " + netlist, folder + "/" + cell.name, circuit, spiceInit(pdkRoot),
                          seeds, corner};
        std::vector<Task> tasks;
        for (Row& row : rows)
            if (row.physical) tasks.push_back({[&bench, &row] { search(row, bench); }, {}});
        runTasks(tasks, options.workers);

        // Report of every row and trial
        std::ostringstream report;
        report << "# " << cell.name << " strikes at " << corner << ", " << number(temp) << " C, " << number(vdd) << " V\n";
        report << "# double exponential of " << number(study.tauRise) << " ps rise and " << number(study.tauFall) << " ps fall; ceiling "
               << number(study.ceiling) << " fC, floor " << number(study.floor) << " fC, resolution " << number(study.resolution) << "; judged "
               << number(study.window) << " ns after the strike, band " << number(study.band) << " of the supply\n";
        if (end) report << "# end points " << number(end->pmosGate) << " V from VDD for a node on a PMOS gate, " << number(end->nmosGate) << " V from VSS on an NMOS gate\n";
        std::vector<double> charges;
        std::vector<std::string> physical;
        std::ostringstream seedLines;
        for (const Row& row : rows) {
            report << "\n" << row.strike.name << ": bit " << row.plan.bit;
            if (row.plan.start == Start::Held) report << ", from the end points of the hold";
            if (row.plan.start == Start::Clock) report << ", CLK " << row.strike.clock << ", judged through the next edge";
            report << "\n";
            for (const auto& [node, level] : row.plan.struck)
                report << "  node " << node << " " << polarity(level) << ", " << (collects(devices, node, level) ? "has" : "lacks") << " that drain\n";
            for (const auto& [node, level] : row.plan.forced) report << "  node " << node << " held at " << number(level) << " V until the strike\n";
            if (!row.physical) {
                report << "  not physical, not injected\n";
                continue;
            }
            for (const auto& [charge, trial] : row.trials) {
                const StrikeRun& run = trial.run;
                report << "  " << number(charge) << " fC: ";
                if (!run.converged) {
                    report << "lost its time step, counted as lost\n";
                    continue;
                }
                report << (trial.lost ? "lost" : "kept");
                if (row.plan.start == Start::Clock) report << ", output " << number(run.output) << " V after the next edge";
                if (trial.followed) {
                    report << " after a followed hold";
                    if (!trial.held.converged) report << " that lost its time step";
                    else {
                        for (const auto& [node, level] : row.plan.judged)
                            if ((level ? vdd - trial.held.held.at(node) : trial.held.held.at(node)) > study.band * vdd)
                                report << ", " << node << " at " << number(trial.held.held.at(node)) << " V before the edge";
                        report << ", output " << number(trial.held.output) << " V after it";
                    }
                }
                if (trial.fallback) report << ", a feedback node past its end point";
                for (const auto& [node, level] : row.plan.judged)
                    if (away(run.after.at(node), level, vdd, study.band)) report << ", " << node << " at " << number(run.after.at(node)) << " V";
                for (const auto& [node, level] : row.plan.struck) {
                    report << "; " << node << " took " << number(std::fabs(run.injected.at(node)) * 1e15) << " fC, from " << number(run.before.at(node))
                           << " V to " << (level ? number(run.lowest.at(node)) : number(run.highest.at(node))) << " V, " << number(run.after.at(node))
                           << " V at the end";
                    const double back = returnTime(run, node, level, vdd, study.band);
                    if (!std::isnan(back)) report << ", back in " << number(back) << " ns";
                }
                report << "\n";
            }
            report << "  answer: " << number(row.answer.charge) << " fC, upset " << row.answer.upset;
            if (!row.answer.upset) report << ", kept at the ceiling" << (std::isnan(row.back) ? std::string() : ", return " + number(row.back) + " ns");
            else if (row.answer.floorLost) report << ", lost already at the floor, so the least charge lies at or below it";
            report << ", " << row.trials.size() << " trials\n";
            if (row.hardened) {
                const bool fell = row.fellBack();
                report << "  hardening: " << number(row.hardening.charge) << " fC, "
                       << (fell ? "a feedback node past its end point with the bit kept" : "no feedback node past its end point below the answer") << "\n";
            }
            if (row.checked && row.answer.upset)
                report << "  check: " << number(CheckLow * row.answer.charge) << " fC " << (row.checkLowKept ? "kept" : "lost") << ", "
                       << number(CheckHigh * row.answer.charge) << " fC " << (row.checkHighLost ? "lost" : "kept") << ", in a session of their own\n";
            charges.push_back(row.answer.charge);
            physical.push_back(row.strike.name);
            seedLines << "seed " << cell.name << " " << row.strike.name << " " << corner << " " << number(row.answer.charge);
            if (row.hardened) seedLines << " " << number(row.hardening.charge);
            seedLines << "\n";
        }
        if (!charges.empty()) {
            const std::size_t least = leastCharge(charges);
            report << "\nleast_fc " << number(charges[least]) << " (" << physical[least] << ")\n";
        }
        std::ofstream file(folder + "/strike.txt");
        file << report.str();
        if (!file) throw InputError("cannot write " + folder + "/strike.txt");
        std::ofstream seedFile(folder + "/seeds.txt");
        seedFile << seedLines.str();
        if (!seedFile) throw InputError("cannot write " + folder + "/seeds.txt");

        // Figures
        std::cout << std::setprecision(6);
        for (const Row& row : rows) {
            std::cout << row.strike.name << "_physical = " << row.physical << "\n";
            if (!row.physical) continue;
            std::cout << row.strike.name << "_fc = " << row.answer.charge << "\n";
            std::cout << row.strike.name << "_upset = " << row.answer.upset << "\n";
            std::cout << row.strike.name << "_converged = " << (row.unconverged ? 0 : 1) << "\n";
            if (!row.answer.upset && !std::isnan(row.back)) std::cout << row.strike.name << "_return_ns = " << row.back << "\n";
            if (row.hardened) {
                std::cout << row.strike.name << "_hardening_fc = " << row.hardening.charge << "\n";
                std::cout << row.strike.name << "_hardening = " << (row.fellBack() ? 1 : 0) << "\n";
            }
            if (row.checked) {
                if (!row.answer.upset) throw InputError("the checked row " + row.strike.name + " keeps the bit at the ceiling, so no charge brackets it");
                std::cout << row.strike.name << "_check_low_kept = " << row.checkLowKept << "\n";
                std::cout << row.strike.name << "_check_high_lost = " << row.checkHighLost << "\n";
            }
        }
        if (charges.empty()) throw InputError("no strike of " + cell.name + " is physical, so it has no least charge");
        std::cout << "least_fc = " << charges[leastCharge(charges)] << "\n";
    } catch (const std::exception& error) {
        std::cerr << "ixw-strike: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
