// ---------------------------------------------------------------------------
// characterise.cpp -- runs of one corner into cell figures
// ---------------------------------------------------------------------------
#include "characterise.hpp"

#include <cmath>
#include <filesystem>
#include <iostream>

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

std::vector<CellFigures> characterise(const Table& table, const Corner& corner, const Setup& setup)
{
    struct Slot {
        std::size_t cell, arc, slew, load;
        bool leakage;
        std::string when;
    };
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
            for (std::size_t s = 0; s < table.slews.size(); ++s)
                for (std::size_t l = 0; l < cell.loads.size(); ++l) {
                    const std::string folder = base + "/" + cell.arcs[a].from + "_" + cell.arcs[a].to + "_s" + std::to_string(s) + "_l" + std::to_string(l);
                    runs.push_back({folder, arcDeck(cell, cell.arcs[a], corner, {table.slews[s], cell.loads[l]}, netlist, setup.pdkRoot),
                                    {"delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_out_rise", "charge_out_fall", "charge_in_rise",
                                     "charge_in_fall"},
                                    {}});
                    slots.push_back({c, a, s, l, false, ""});
                }
        }
        if (cell.physical || cell.hasFlop) continue;
        int index = 0;
        for (const auto& state : inputStates(cell)) {
            runs.push_back({base + "/leakage" + std::to_string(index++), leakageDeck(cell, corner, state, netlist, setup.pdkRoot), {"leakage_w"}, {}, false,
                            true});
            slots.push_back({c, 0, 0, 0, true, condition(state)});
        }
    }

    runAll(runs, setup.workers, spiceInit(setup.pdkRoot));

    for (std::size_t r = 0; r < runs.size(); ++r) {
        const Slot& slot = slots[r];
        CellFigures& cell = cells[slot.cell];
        if (slot.leakage) {
            cell.leakage.emplace_back(slot.when, runs[r].results.at("leakage_w") * 1e12);
            continue;
        }
        ArcFigures& arc = cell.arcs[slot.arc];
        const EdgeFigures edge = edgeFigures(runs[r].results, corner.vdd, arc.loads[slot.load]);
        arc.delayRise[slot.slew][slot.load] = edge.delayRise;
        arc.delayFall[slot.slew][slot.load] = edge.delayFall;
        arc.slewRise[slot.slew][slot.load] = edge.slewRise;
        arc.slewFall[slot.slew][slot.load] = edge.slewFall;
        arc.energyRise[slot.slew][slot.load] = edge.energyRise;
        arc.energyFall[slot.slew][slot.load] = edge.energyFall;

        // Pin capacitance from the quickest edge into the lightest load
        if (slot.slew == 0 && slot.load == 0) {
            cell.capRise[arc.arc.from] = edge.capRise;
            cell.capFall[arc.arc.from] = edge.capFall;
        }
    }
    // Flip-flops search step by step, each round over the whole pool
    for (CellFigures& cell : cells) {
        if (!cell.cell->hasFlop) continue;
        const std::string netlist = std::filesystem::absolute(setup.netlists + "/" + cell.cell->name + ".spice").string();
        cell.flop = true;
        const std::string folder = setup.runs + "/" + corner.name + "/" + cell.cell->name;
        std::string report;
        cell.flopFigures = characteriseFlop(*cell.cell, corner, table.slews, netlist, folder, setup.pdkRoot, setup.workers, cell.capRise, cell.capFall,
                                            cell.leakage, cell.unsolved, report);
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
