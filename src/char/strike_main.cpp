// ---------------------------------------------------------------------------
// strike_main.cpp -- ixw-strike: critical charge of a flop under signoff
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "char/pool.hpp"
#include "char/spice.hpp"
#include "char/strike.hpp"

using namespace ixw::character;

namespace {

const char* usage =
    "usage: ixw-strike --table FILE --strikes FILE --cell NAME [-j N]\n"
    "Run by signoff as a command bench: prints for each strike row of the cell the\n"
    "least injected charge that leaves its bit wrong, or the ceiling, and least_fc.\n";

struct Options {
    std::string table, strikes, cell;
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
        else if (word == "-j") options.workers = parseWorkers(value());
        else throw std::invalid_argument("unknown option " + word);
    }
    if (options.table.empty() || options.strikes.empty() || options.cell.empty()) throw std::invalid_argument("--table, --strikes and --cell are required");
    return options;
}

// One row with its trials
struct Row {
    Strike strike;
    StrikePlan plan;
    bool physical = true;
    ChargeAnswer answer;
    std::vector<StrikeRun> runs;
    std::vector<std::string> labels;
    double back = NAN;  // ns, from the ceiling trial
    int unconverged = 0;  // trials counted as lost because they lost their time step
    std::map<std::size_t, StrikeRun> followed;  // by trial: the run through the hold and the next edge
};

// What the trials of a cell share: one circuit, loaded once per worker
struct Bench {
    const CellEntry& cell;
    const StrikeStudy& study;
    double vdd;
    std::set<std::string> sources;  // nodes with a strike source
    std::string key, prefix, circuit, init;
};

// One row's search; then, where the bit is kept, the return from the ceiling trial
void search(Row& row, const Bench& bench)
{
    Session& session = workerSession(bench.key, bench.prefix, bench.circuit, bench.init);
    const double vdd = bench.vdd, band = bench.study.band;
    auto failure = [&](const std::string& label, const std::string& what) {
        return InputError(session.folder() + ", step '" + label + "': " + what);
    };

    auto loses = [&](double charge) {
        const std::string label = "strike " + row.strike.name + " trial " + std::to_string(row.runs.size() + 1) + " at " + number(charge) + " fC";
        row.labels.push_back(label);
        row.runs.push_back(runStrike(session, bench.cell, bench.study, vdd, bench.sources, row.plan, charge, label));
        const StrikeRun& run = row.runs.back();
        if (!run.converged) {
            ++row.unconverged;
            return true;
        }
        for (const auto& [node, level] : row.plan.struck) {
            const double stated = (level ? -1 : 1) * charge * 1e-15, injected = run.injected.at(node);
            if (!chargeAgrees(injected, stated))
                throw failure(label, "the charge into " + node + " is " + number(injected * 1e15) + " fC, not the stated " + number(stated * 1e15) +
                                         " fC within " + number(ChargeTolerance * 100) + " %");
        }
        // A node behind one pass device settles about a threshold short of
        // its rail, past mid-supply for a low behind an hv PMOS, so only the
        // driven nodes are held to their rails at the strike
        std::map<std::string, int> written = row.plan.judged;
        for (const auto& [node, level] : row.plan.struck)
            if (!isPassed(bench.cell, node)) written[node] = level;
        if (bitLost(run.before, written, vdd, band))
            throw failure(label, "the write left the flop without its bit " + std::to_string(row.plan.bit) + " at the strike");

        // A state that is moved but not flipped is followed to the end of
        // the stated hold, where the bit is lost if a node has flipped, and
        // through the next clock edge, after which the slave shows D and the
        // master's bit has passed to the slave
        const Verdict verdict = judge(run.after, row.plan.judged, vdd, band);
        if (verdict != Verdict::Moved) return verdict == Verdict::Flipped;
        const std::size_t trial = row.runs.size() - 1;
        const StrikeRun& held = row.followed[trial] = runStrike(session, bench.cell, bench.study, vdd, bench.sources, row.plan, charge, label + " followed", true);
        if (!held.converged) {
            ++row.unconverged;
            return true;
        }
        const std::string out = lower(bench.cell.outputs.at(0).first);
        const int next = row.plan.phase ? 1 - row.plan.bit : row.plan.bit;
        return judge(held.held, row.plan.judged, vdd, band) == Verdict::Flipped || bitLost({{out, held.output}}, {{out, next}}, vdd, band);
    };
    try {
        row.answer = searchCharge(bench.study, loses);
    } catch (const InputError& error) {
        throw InputError("strike " + row.strike.name + ": " + error.what());
    }
    if (row.answer.upset) return;

    // A struck feedback gate node floats and stays where the strike left it,
    // and a driven node whose state was followed through the hold may still
    // be on its way back at the window's end, so only driven nodes that are
    // back give a return time
    for (const auto& [node, level] : row.plan.struck) {
        if (isPassed(bench.cell, node)) continue;
        const double back = returnTime(row.runs.front(), node, level, vdd, band);
        if (std::isnan(back)) {
            if (!row.followed.count(0))
                throw failure(row.labels.front(),
                              "the bit is kept, but node " + node + " is not back within its band " + number(bench.study.window) + " ns after the strike");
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

        // Polarity of each struck node
        std::vector<Row> rows;
        std::set<std::string> sources;
        for (const Strike& strike : strikes) {
            Row row;
            row.strike = strike;
            row.plan = strikePlan(cell, strike);
            for (const auto& [node, level] : row.plan.struck) {
                const bool present = std::any_of(devices.begin(), devices.end(), [&](const Device& device) {
                    return device.drain == node || device.gate == node || device.source == node;
                });
                if (!present) throw InputError("node " + node + " of strike " + strike.name + " is on no device of " + cell.name + " in " + netlist);
                row.physical = row.physical && collects(devices, node, level);
            }
            if (row.physical)
                for (const auto& [node, level] : row.plan.struck) sources.insert(node);
            rows.push_back(row);
        }

        // Searches, one task per row; a worker's trials share one circuit
        std::filesystem::create_directories(folder);
        const std::string circuit = strikeCircuit(cell, study, header, body, vdd, sources);
        const Bench bench{cell, study, vdd, sources, cell.name + " " + header + " " + netlist, folder + "/" + cell.name, circuit, spiceInit(pdkRoot)};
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
        std::vector<double> charges;
        std::vector<std::string> physical;
        for (const Row& row : rows) {
            report << "\n" << row.strike.name << ": bit " << row.plan.bit << "\n";
            for (const auto& [node, level] : row.plan.struck)
                report << "  node " << node << " " << polarity(level) << ", " << (collects(devices, node, level) ? "has" : "lacks") << " that drain\n";
            if (!row.physical) {
                report << "  not physical, not injected\n";
                continue;
            }
            for (std::size_t t = 0; t < row.runs.size(); ++t) {
                const StrikeRun& run = row.runs[t];
                report << "  trial " << t + 1 << ": " << number(row.answer.trials[t].charge) << " fC, ";
                if (!run.converged) {
                    report << "lost its time step, counted as lost\n";
                    continue;
                }
                report << (row.answer.trials[t].lost ? "lost" : "kept");
                if (const auto held = row.followed.find(t); held != row.followed.end()) {
                    report << " after a followed hold";
                    if (!held->second.converged) report << " that lost its time step";
                    else {
                        for (const auto& [node, level] : row.plan.judged)
                            if ((level ? vdd - held->second.held.at(node) : held->second.held.at(node)) > study.band * vdd)
                                report << ", " << node << " at " << number(held->second.held.at(node)) << " V before the edge";
                        report << ", output " << number(held->second.output) << " V after it";
                    }
                }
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
            report << ", " << row.runs.size() << " trials\n";
            charges.push_back(row.answer.charge);
            physical.push_back(row.strike.name);
        }
        if (!charges.empty()) {
            const std::size_t least = leastCharge(charges);
            report << "\nleast_fc " << number(charges[least]) << " (" << physical[least] << ")\n";
        }
        std::ofstream file(folder + "/strike.txt");
        file << report.str();
        if (!file) throw InputError("cannot write " + folder + "/strike.txt");

        // Figures
        std::cout << std::setprecision(6);
        for (const Row& row : rows) {
            std::cout << row.strike.name << "_physical = " << row.physical << "\n";
            if (!row.physical) continue;
            std::cout << row.strike.name << "_fc = " << row.answer.charge << "\n";
            std::cout << row.strike.name << "_upset = " << row.answer.upset << "\n";
            std::cout << row.strike.name << "_converged = " << (row.unconverged ? 0 : 1) << "\n";
            if (!row.answer.upset && !std::isnan(row.back)) std::cout << row.strike.name << "_return_ns = " << row.back << "\n";
        }
        if (charges.empty()) throw InputError("no strike of " + cell.name + " is physical, so it has no least charge");
        std::cout << "least_fc = " << charges[leastCharge(charges)] << "\n";
    } catch (const std::exception& error) {
        std::cerr << "ixw-strike: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
