// ---------------------------------------------------------------------------
// characterise.cpp -- runs of one corner into cell figures
// ---------------------------------------------------------------------------
#include "characterise.hpp"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <memory>

#include "lef/lef.hpp"
#include "sequential.hpp"
#include "spice.hpp"

namespace ixw::character {

std::vector<std::map<std::string, int>> inputStates(const CellEntry& cell)
{
    std::vector<std::map<std::string, int>> states;
    const std::size_t count = std::size_t{1} << cell.inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, int> state;
        for (std::size_t i = 0; i < cell.inputs.size(); ++i) state[cell.inputs[i]] = static_cast<int>((code >> i) & 1);
        states.push_back(state);
    }
    return states;
}

std::string condition(const std::map<std::string, int>& state)
{
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : " & ") + std::string(level ? "" : "!") + pin;
    return text;
}

EdgeFigures edgeFigures(const std::map<std::string, double>& results, double vdd, double load)
{
    // Supply charge comes out of vvdd as negative current. The load's CV2
    // is drawn during the output rise, so it is taken from that edge.
    EdgeFigures figures{};
    figures.delayRise = results.at("delay_rise") * 1e9;
    figures.delayFall = results.at("delay_fall") * 1e9;
    figures.slewRise = results.at("slew_rise") * 1e9;
    figures.slewFall = results.at("slew_fall") * 1e9;
    const double loadEnergy = load * 1e-12 * vdd * vdd;
    figures.energyRise = (-results.at("charge_out_rise") * vdd - loadEnergy) * 1e12;
    figures.energyFall = (-results.at("charge_out_fall") * vdd) * 1e12;
    figures.capRise = std::fabs(results.at("charge_in_rise")) / vdd * 1e12;
    figures.capFall = std::fabs(results.at("charge_in_fall")) / vdd * 1e12;
    for (double value : {figures.delayRise, figures.delayFall, figures.slewRise, figures.slewFall})
        if (!(value > 0)) throw InputError("a delay or transition came out at or below zero");
    return figures;
}

std::vector<CellFigures> characterise(const Table& table, const Corner& corner, const Setup& setup, std::map<std::string, std::map<std::string, double>>& answers)
{
    struct Row {
        std::size_t cell, arc, slew;
        std::vector<std::map<std::string, double>> points;
    };
    struct Slot {
        std::size_t cell;
        std::string when;
    };
    std::vector<Row> rows;
    std::vector<Run> runs;
    std::vector<Slot> slots;
    std::vector<CellFigures> cells(table.cells.size());

    for (std::size_t c = 0; c < table.cells.size(); ++c) {
        const CellEntry& cell = table.cells[c];
        const std::string netlist = std::filesystem::absolute(setup.netlists + "/" + cell.name + ".spice").string();
        checkNetlist(netlist, cell);
        cells[c].cell = &cell;
        cells[c].area = lefArea(setup.lefs + "/" + cell.name + ".lef", cell.name);
        const std::string base = setup.runs + "/" + corner.name + "/" + cell.name;

        for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
            ArcFigures figures{cell.arcs[a], cell.loads, {}, {}, {}, {}, {}, {}};
            for (Grid* grid : {&figures.delayRise, &figures.delayFall, &figures.slewRise, &figures.slewFall, &figures.energyRise, &figures.energyFall})
                grid->assign(table.slews.size(), std::vector<double>(cell.loads.size(), 0.0));
            cells[c].arcs.push_back(figures);
            for (std::size_t s = 0; s < table.slews.size(); ++s) rows.push_back({c, a, s, {}});
        }
        if (cell.physical || cell.hasFlop) continue;
        int index = 0;
        for (const auto& state : inputStates(cell)) {
            runs.push_back({base + "/leakage" + std::to_string(index++), leakageDeck(cell, corner, state, netlist, setup.pdkRoot), {"leakage_w"}, {}, false,
                            true});
            slots.push_back({c, condition(state)});
        }
    }

    // Each row of a delay table in one session, the searches and the hold
    // states of the flops and the leakage points, all in one pool, and the
    // longest tasks first
    std::vector<Task> tasks;
    for (Row& row : rows)
        tasks.push_back({[&row, &table, &corner, &setup] {
                             const CellEntry& cell = table.cells[row.cell];
                             const Arc& arc = cell.arcs[row.arc];
                             const std::string netlist = std::filesystem::absolute(setup.netlists + "/" + cell.name + ".spice").string();
                             row.points = arcRow(cell, arc, corner, table.slews[row.slew], netlist,
                                                 setup.runs + "/" + corner.name + "/" + cell.name + "/" + arc.from + "_" + arc.to, setup.pdkRoot);
                         },
                         {}});
    std::vector<std::unique_ptr<FlopRun>> flops(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const CellEntry& cell = *cells[c].cell;
        if (!cell.hasFlop) continue;
        const std::string netlist = std::filesystem::absolute(setup.netlists + "/" + cell.name + ".spice").string();
        flops[c] = std::make_unique<FlopRun>(cell, corner, table.slews, netlist, setup.runs + "/" + corner.name + "/" + cell.name, setup.pdkRoot,
                                             answers[cell.name]);
    }
    for (auto plan : {&FlopRun::planRows, &FlopRun::planSearches, &FlopRun::planStates})
        for (auto& flop : flops)
            if (flop) ((*flop).*plan)(tasks);
    for (Run& run : runs) tasks.push_back(deckTask(run, spiceInit(setup.pdkRoot)));
    runTasks(tasks, setup.workers);
    failures(runs);

    for (std::size_t r = 0; r < runs.size(); ++r) cells[slots[r].cell].leakage.emplace_back(slots[r].when, runs[r].results.at("leakage_w") * 1e12);
    for (const Row& row : rows) {
        CellFigures& cell = cells[row.cell];
        ArcFigures& arc = cell.arcs[row.arc];
        for (std::size_t l = 0; l < row.points.size(); ++l) {
            const EdgeFigures edge = edgeFigures(row.points[l], corner.vdd, arc.loads[l]);
            arc.delayRise[row.slew][l] = edge.delayRise;
            arc.delayFall[row.slew][l] = edge.delayFall;
            arc.slewRise[row.slew][l] = edge.slewRise;
            arc.slewFall[row.slew][l] = edge.slewFall;
            arc.energyRise[row.slew][l] = edge.energyRise;
            arc.energyFall[row.slew][l] = edge.energyFall;

            // Pin capacitance from the quickest edge into the lightest load
            if (row.slew == 0 && l == 0) {
                cell.capRise[arc.arc.from] = edge.capRise;
                cell.capFall[arc.arc.from] = edge.capFall;
            }
        }
    }
    for (std::size_t c = 0; c < cells.size(); ++c) {
        if (!flops[c]) continue;
        CellFigures& cell = cells[c];
        const std::string folder = setup.runs + "/" + corner.name + "/" + cell.cell->name;
        std::string report;
        cell.flop = true;
        cell.flopFigures = flops[c]->finish(cell.capRise, cell.capFall, cell.leakage, cell.unsolved, report, answers[cell.cell->name]);
        std::cout << flops[c]->trialSummary() << "\n";
        for (const auto& when : cell.unsolved)
            std::cerr << "ixw-char: " << cell.cell->name << " at " << corner.name << ": no leakage for " << when << ", which has no DC operating point\n";
        ixw::writeText(report, folder + "/pulses.txt");
    }
    for (CellFigures& cell : cells)
        for (const auto& pin : cell.cell->inputs)
            if (!cell.capRise.count(pin)) throw InputError(cell.cell->name + ": input " + pin + " has no arc, so no capacitance was measured");
    return cells;
}

}  // namespace ixw::character
