// ---------------------------------------------------------------------------
// hold.cpp -- ixw-hold: retention of a dynamic flop under signoff
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "char/pool.hpp"
#include "char/retention.hpp"
#include "char/sequential.hpp"
#include "char/spice.hpp"

using namespace ixw::character;

namespace {

const char* usage =
    "usage: ixw-hold --table FILE --cell NAME --lib DIR [--second TEMP] [-j N]\n"
    "Run by signoff as a command bench: prints retention_us of every floating node of\n"
    "the cell for each latch and stored bit, and at TEMP the ratio of a transient\n"
    "hold time to the integral.\n";

struct Options {
    std::string table, cell, lib;
    double second = std::nan("");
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
        else if (word == "--cell") options.cell = value();
        else if (word == "--lib") options.lib = value();
        else if (word == "--second") {
            const std::string text = value();
            char* end = nullptr;
            options.second = std::strtod(text.c_str(), &end);
            if (text.empty() || *end) throw std::invalid_argument("--second needs a temperature");
        } else if (word == "-j") {
            options.workers = parseWorkers(value());
        } else throw std::invalid_argument("unknown option " + word);
    }
    if (options.table.empty() || options.cell.empty() || options.lib.empty()) throw std::invalid_argument("--table, --cell and --lib are required");
    return options;
}

// One floating node of a holding latch, with what its sweep needs
struct Study {
    HoldCase hold;
    std::string node;
    bool storage = false;  // A or C, studied once its gates have come to rest
    bool held = false;     // still held by its own devices then, so not swept
    double start = 0;
    int level = 0;  // its own stored level
    std::map<std::string, double> pinned;
    std::map<std::string, double> open;  // the open latch's passed nodes
    std::map<std::string, int> rails;    // each driven storage node's rail
    double injected = 0;                 // the ramp's current
    std::string folder;
    Sweep sweep;
    Ramp ramp;
    Hold result;
};

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        std::cerr << "ixw-hold: " << error.what() << "\n" << usage;
        return 2;
    }

    try {
        const CommandBench signoff = commandBench("ixw-hold");
        const std::string &folder = signoff.folder, &header = signoff.header, &netlist = signoff.netlist;
        const std::string &corner = signoff.corner, &pdkRoot = signoff.pdkRoot;
        const double vdd = signoff.vdd, temp = signoff.temp;
        const double band = NodeBand * vdd;  // a held storage node's restoring current is taken at this distance from its rail

        const Table table = readTable(options.table);
        const CellEntry& cell = table.cell(options.cell);
        if (!cell.hasFlop || !cell.dynamic) throw InputError(cell.name + " is no dynamic flop; only its floating nodes have a hold time");
        const std::string body = subcircuitBody(netlist, cell.name);
        const std::vector<Device> devices = readDevices(body);
        const std::string libPath = options.lib + "/ixw_" + corner + ".lib";
        const Pulses pulses = libertyPulses(readFile(libPath), cell.name, cell.flop.clock, libPath);
        const std::string init = spiceInit(pdkRoot);

        // Writes of each latch and bit at the stated pulse
        const std::vector<HoldCase> cases = {{1, 0}, {1, 1}, {0, 0}, {0, 1}};
        std::vector<std::string> measures = {"stored"};
        for (const LatchNode& node : cell.latchNodes) measures.push_back("level_" + lower(node.node));
        std::vector<Run> writes;
        for (const HoldCase& hold : cases) {
            const double pulse = hold.phase ? pulses.high : pulses.low;
            writes.push_back({folder + "/" + caseName(hold) + "/write", holdWriteDeck(cell, hold, vdd, pulse, 0, header, netlist), measures});
        }
        runAll(writes, options.workers, init);

        auto held = [&](const HoldCase& hold, const std::string& node) { return heldLevel(cell, node, hold.bit, hold.phase); };
        std::vector<std::map<std::string, double>> written(cases.size());
        for (std::size_t c = 0; c < cases.size(); ++c) {
            const HoldCase& hold = cases[c];
            const auto& results = writes[c].results;
            if (std::fabs(results.at("stored") - hold.bit * vdd) > band)
                throw InputError(writes[c].folder + ": the output does not hold the written bit 20 ns after the closing edge");
            for (const LatchNode& node : cell.latchNodes) {
                const double level = results.at("level_" + lower(node.node));
                written[c][node.node] = level;
                if (node.passed || node.phase != hold.phase) continue;
                if (std::fabs(level - held(hold, node.node) * vdd) > band)
                    throw InputError(writes[c].folder + ": node " + node.node + " is not at its rail 20 ns after the closing edge");
            }
        }

        // The storage nodes that a node drives, with the rail each holds
        auto rails = [&](const HoldCase& hold, const std::string& node) {
            std::map<std::string, int> found;
            for (const std::string& net : drivenBy(devices, node)) {
                const auto keep = std::find_if(cell.keeps.begin(), cell.keeps.end(), [&](const Keep& one) { return lower(one.node) == net; });
                if (keep == cell.keeps.end()) throw InputError("node " + net + ", driven by " + node + ", has no keep line to give its rail");
                found[net] = held(hold, keep->node);
            }
            if (found.empty()) throw InputError("node " + node + " gates no device of " + cell.name);
            return found;
        };

        // The floating gate nodes first, the others held where the write left them
        auto clamped = [&](double level) { return std::clamp(level, 0.0, vdd); };
        auto openLevels = [&](std::size_t c) {
            std::map<std::string, double> open;
            for (const LatchNode& node : cell.latchNodes)
                if (node.passed && node.phase != cases[c].phase) open[node.node] = clamped(written[c][node.node]);
            return open;
        };
        std::vector<Study> studies;
        for (std::size_t c = 0; c < cases.size(); ++c) {
            const HoldCase& hold = cases[c];
            for (const LatchNode& node : cell.latchNodes) {
                if (!node.passed || node.phase != hold.phase) continue;
                Study study;
                study.hold = hold;
                study.node = node.node;
                study.level = held(hold, node.node);
                study.start = written[c][node.node];
                study.open = openLevels(c);
                for (const LatchNode& other : cell.latchNodes)
                    if (other.passed && other.phase == hold.phase && other.node != node.node) study.pinned[other.node] = clamped(written[c][other.node]);
                study.rails = rails(hold, node.node);
                studies.push_back(study);
            }
        }

        auto runStudies = [&](std::size_t first) {
            std::vector<std::size_t> swept;
            for (std::size_t s = first; s < studies.size(); ++s)
                if (!studies[s].held) swept.push_back(s);
            // The leakage sweeps, which also give the way each node drifts.
            // At the cold corners a sweep can stop where the latch flips,
            // which ngspice reports as a failure; what it wrote is kept.
            std::vector<Run> runs;
            for (std::size_t s : swept) {
                Study& study = studies[s];
                study.folder = folder + "/" + caseName(study.hold) + "/" + lower(study.node);
                runs.push_back({study.folder, sweepDeck(cell, study.hold, vdd, header, body, study.node, study.start, study.pinned, study.open), {"swept"}, {},
                                true});
            }
            runAll(runs, options.workers, init);

            // Gmin stepping ends on a true solution, the transient fallback
            // does not, so each sweep ends where ngspice first needed it
            auto read = [&](const std::string& run, const std::string& file) {
                return cutAt(readColumns(readFile(run + "/" + file), run + "/" + file), fallbackLevel(readFile(run + "/run.out")));
            };
            runs.clear();
            for (std::size_t s : swept) {
                Study& study = studies[s];
                try {
                    study.sweep = readSweep(read(study.folder, "sweep.txt"), study.node, sweepLow(study.start), sweepHigh(study.start, vdd), study.folder);
                } catch (const InputError& error) {
                    throw InputError(study.folder + ": " + error.what());
                }
                const bool down = study.sweep.volts.front() < study.start - SweepStep / 2;
                const double to = down ? study.sweep.volts.front() : study.sweep.volts.back();
                std::map<std::string, double> pins;
                for (const auto& [net, rail] : study.rails) pins[net] = rail ? vdd - band : band;
                runs.push_back({study.folder + "/restore",
                                sweepDeck(cell, study.hold, vdd, header, body, study.node, study.start, study.pinned, study.open, pins, to), {"swept"}, {},
                                true});
                // The capacitance on the way the node drifts, from a current far above its leakage
                study.injected = down ? -RampCurrent : RampCurrent;
                std::map<std::string, double> floating = study.pinned;
                floating[study.node] = study.start;
                runs.push_back({study.folder + "/ramp", rampDeck(cell, study.hold, vdd, header, body, study.node, study.injected, floating, study.open),
                                {"ramped"}, {}, true});
            }
            runAll(runs, options.workers, init);

            for (std::size_t s : swept) {
                Study& study = studies[s];
                try {
                    readRestore(study.sweep, read(study.folder + "/restore", "restore.txt"), study.rails, "restore.txt");
                    const std::string rampFile = study.folder + "/ramp/ramp.txt";
                    study.ramp = readRamp(readColumns(readFile(rampFile), rampFile), lower(study.node), study.injected, "ramp.txt");
                    study.result = holdOf(study.sweep, study.ramp, study.start);
                } catch (const InputError& error) {
                    throw InputError(study.folder + ": " + error.what());
                }
                const double far = std::isnan(study.result.end) ? study.result.rest : study.result.end;
                const double least = std::min(study.start, far), most = std::max(study.start, far);
                if (study.ramp.from > least + SweepStep || study.ramp.to < most - SweepStep)
                    throw InputError(study.folder + ": the ramp stops before the node's end point or rest level");
                for (std::size_t k = 0; k < study.sweep.volts.size(); ++k)
                    if (study.sweep.volts[k] >= least && study.sweep.volts[k] <= most && std::fabs(study.sweep.current[k]) > 0.01 * RampCurrent)
                        throw InputError(study.folder + ": the leakage is not small against the ramp's current, so the capacitance is wrong");
            }
        };
        runStudies(0);

        // Then A and C, with their own gates at rest and the other gates as written
        const std::size_t gates = studies.size();
        for (std::size_t c = 0; c < cases.size(); ++c) {
            const HoldCase& hold = cases[c];
            for (const LatchNode& node : cell.latchNodes) {
                if (node.passed || node.phase != hold.phase) continue;
                const std::set<std::string> pulls = pullGates(devices, node.node);
                bool floating = !pulls.empty();
                std::map<std::string, double> pinned;
                for (const LatchNode& other : cell.latchNodes)
                    if (other.passed && other.phase == hold.phase) pinned[other.node] = clamped(written[c][other.node]);
                for (const std::string& gate : pulls) {
                    const auto rested = std::find_if(studies.begin(), studies.begin() + static_cast<std::ptrdiff_t>(gates), [&](const Study& one) {
                        return one.hold.phase == hold.phase && one.hold.bit == hold.bit && lower(one.node) == gate;
                    });
                    if (rested == studies.begin() + static_cast<std::ptrdiff_t>(gates)) {
                        floating = false;
                        break;
                    }
                    pinned[rested->node] = clamped(rested->result.rest);
                }
                if (!floating) continue;
                Study study;
                study.hold = hold;
                study.node = node.node;
                study.storage = true;
                study.level = held(hold, node.node);
                study.start = written[c][node.node];
                study.open = openLevels(c);
                study.pinned = pinned;
                study.rails = rails(hold, node.node);
                studies.push_back(study);
            }
        }
        if (studies.size() == gates) throw InputError(cell.name + " has no storage node whose gates all float");

        // A or C whose own devices still restore it from the edge of its band
        // with its gates at rest does not float at this corner
        std::vector<Run> checks;
        for (std::size_t s = gates; s < studies.size(); ++s) {
            const Study& study = studies[s];
            checks.push_back({folder + "/" + caseName(study.hold) + "/" + lower(study.node) + "_held",
                              restoringDeck(cell, study.hold, vdd, header, body, study.node, study.level ? vdd - band : band, study.pinned, study.open),
                              {"restoring"}, {},
                              false, true});
        }
        runAll(checks, options.workers, init);
        for (std::size_t s = gates; s < studies.size(); ++s) {
            Study& study = studies[s];
            const double restoring = (study.level ? 1 : -1) * checks[s - gates].results.at("restoring");
            if (restoring < HoldCurrent) continue;
            study.held = true;
            study.result.start = study.result.rest = study.start;
            study.result.end = std::nan("");
        }
        runStudies(gates);

        // Figures, and a report of every node
        std::ostringstream report;
        report << "# " << cell.name << " retention at " << corner << ", " << temp << " C\n";
        report << "# latch holds node level start_v rest_v end_v retention_us reached\n";
        std::vector<Hold> holds;
        for (const Study& study : studies) {
            const int level = study.level;
            const std::string name = lower(study.node) + "_" + (level ? "high" : "low") + "_us";
            const Hold& hold = study.result;
            std::cout << name << " = " << std::setprecision(6) << hold.micros << "\n";
            report << (study.hold.phase ? "slave" : "master") << " " << study.hold.bit << " " << study.node << " " << (level ? "high" : "low") << " "
                   << hold.start << " " << hold.rest << " " << hold.end << " " << hold.micros << " " << hold.reached << (study.held ? " held by its own devices" : "")
                   << "\n";
            holds.push_back(hold);
        }
        const std::size_t worst = shortestHold(holds);
        std::cout << "worst_us = " << holds[worst].micros << "\n";
        report << "# worst: " << studies[worst].node << " of the " << caseName(studies[worst].hold) << " case\n";

        // The second simulation: a transient of the whole cell in hold, on
        // the gate node that reaches its end point first, or else the one
        // that comes nearest its rest level soonest
        if (temp == options.second) {
            std::size_t pick = gates;
            double target = 0, integral = 0;
            for (std::size_t s = 0; s < gates; ++s) {
                const Hold& hold = studies[s].result;
                if (!hold.reached && std::fabs(hold.rest - hold.start) < SweepStep) continue;
                const double level = hold.reached ? hold.end : hold.start + SecondShare * (hold.rest - hold.start);
                const double micros = driftTime(studies[s].sweep, studies[s].ramp, hold.start, level);
                const bool better = pick == gates || (hold.reached && !studies[pick].result.reached) ||
                                    (hold.reached == studies[pick].result.reached && micros < integral);
                if (!better || !std::isfinite(micros)) continue;
                pick = s;
                target = level;
                integral = micros;
            }
            if (pick == gates) throw InputError("no floating gate node drifts, so there is nothing to compare");
            const Study& study = studies[pick];
            const Target aim{study.node, target, target > study.start};
            const double pulse = study.hold.phase ? pulses.high : pulses.low;
            std::vector<Run> runs = {{folder + "/second", holdWriteDeck(cell, study.hold, vdd, pulse, SettleTime + SecondWindow * integral * 1e3, header, netlist, &aim),
                                      {"stored"}}};
            runAll(runs, options.workers, init);
            const auto reach = runs[0].results.find("reach");
            const double read = closingEdge(study.hold, pulse) + SettleTime;
            const double ratio = reach == runs[0].results.end() ? SecondWindow : (reach->second * 1e6 - read * 1e-3) / integral;
            std::cout << "second_ratio = " << ratio << "\n";
            report << "# second simulation: " << study.node << " of the " << caseName(study.hold) << " case to " << target << " V, integral "
                   << integral << " us, transient " << (reach == runs[0].results.end() ? "not there within the window" : std::to_string(ratio * integral) + " us")
                   << ", ratio " << ratio << "\n";
        }
        std::ofstream(folder + "/retention.txt") << report.str();
    } catch (const std::exception& error) {
        std::cerr << "ixw-hold: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
