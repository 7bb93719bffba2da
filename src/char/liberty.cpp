// ---------------------------------------------------------------------------
// liberty.cpp -- characterised figures and their Liberty and Verilog views
// ---------------------------------------------------------------------------
#include "liberty.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "spice.hpp"

namespace ixw::character {

namespace {

std::string fixed(double value, int digits = 6)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + fixed(value);
    return "\"" + text + "\"";
}

void table(std::ostringstream& out, const std::string& kind, const std::string& tmpl, const std::vector<double>& slews,
           const std::vector<double>& loads, const Grid& values, const std::string& indent)
{
    out << indent << kind << " (" << tmpl << ") {\n";
    out << indent << "  index_1 (" << list(slews) << ") ;\n";
    out << indent << "  index_2 (" << list(loads) << ") ;\n";
    out << indent << "  values ( \\\n";
    for (std::size_t s = 0; s < values.size(); ++s)
        out << indent << "    " << list(values[s]) << (s + 1 < values.size() ? ", \\\n" : " \\\n");
    out << indent << "  ) ;\n" << indent << "}\n";
}

void constraint(std::ostringstream& out, const std::string& kind, const std::vector<double>& slews, const Grid& values, const std::string& indent)
{
    out << indent << kind << " (constraint_template) {\n";
    out << indent << "  index_1 (" << list(slews) << ") ;\n" << indent << "  index_2 (" << list(slews) << ") ;\n";
    out << indent << "  values ( \\\n";
    for (std::size_t s = 0; s < values.size(); ++s) out << indent << "    " << list(values[s]) << (s + 1 < values.size() ? ", \\\n" : " \\\n");
    out << indent << "  ) ;\n" << indent << "}\n";
}

void flopInput(std::ostringstream& out, const CellEntry& cell, const FlopFigures& figures, const std::string& pin)
{
    const std::vector<double>& slews = cell.constraints;
    const std::string indent = "        ";
    if (pin == cell.flop.data) {
        for (const char* kind : {"setup_rising", "hold_rising"}) {
            const bool setup = std::string(kind) == "setup_rising";
            out << "      timing () {\n        related_pin : \"" << cell.flop.clock << "\" ;\n        timing_type : " << kind << " ;\n";
            constraint(out, "rise_constraint", slews, setup ? figures.setupRise : figures.holdRise, indent);
            constraint(out, "fall_constraint", slews, setup ? figures.setupFall : figures.holdFall, indent);
            out << "      }\n";
        }
    }
    if (pin == cell.flop.clock) {
        out << "      clock : true ;\n";
        out << "      timing () {\n        related_pin : \"" << pin << "\" ;\n        timing_type : min_pulse_width ;\n";
        for (const auto& [kind, values] : {std::pair<const char*, const std::vector<double>*>{"rise_constraint", &figures.pulseHigh},
                                           std::pair<const char*, const std::vector<double>*>{"fall_constraint", &figures.pulseLow}})
            out << indent << kind << " (pulse_template) {\n" << indent << "  index_1 (" << list(slews) << ") ;\n" << indent << "  values (" << list(*values)
                << ") ;\n" << indent << "}\n";
        out << "      }\n";
        out << "      internal_power () {\n";
        out << "        rise_power (scalar) {\n          values (\"" << fixed(figures.clockEnergyRise) << "\") ;\n        }\n";
        out << "        fall_power (scalar) {\n          values (\"" << fixed(figures.clockEnergyFall) << "\") ;\n        }\n";
        out << "      }\n";
    }
}

void flopOutput(std::ostringstream& out, const CellEntry& cell, const FlopFigures& figures, const std::vector<double>& slews)
{
    const std::string indent = "        ";
    out << "      timing () {\n        related_pin : \"" << cell.flop.clock << "\" ;\n        timing_type : rising_edge ;\n";
    out << "        timing_sense : non_unate ;\n";
    table(out, "cell_rise", "delay_template", slews, cell.loads, figures.clockRise, indent);
    table(out, "rise_transition", "delay_template", slews, cell.loads, figures.slewRise, indent);
    table(out, "cell_fall", "delay_template", slews, cell.loads, figures.clockFall, indent);
    table(out, "fall_transition", "delay_template", slews, cell.loads, figures.slewFall, indent);
    out << "      }\n";
    out << "      internal_power () {\n        related_pin : \"" << cell.flop.clock << "\" ;\n";
    table(out, "rise_power", "energy_template", slews, cell.loads, figures.energyRise, indent);
    table(out, "fall_power", "energy_template", slews, cell.loads, figures.energyFall, indent);
    out << "      }\n";
}

std::string conditionText(const std::string& when)
{
    return when.empty() ? "1" : when;
}

}  // namespace

double pinCapacitance(double rise, double fall) { return std::max(rise, fall); }

double meanLeakage(const std::vector<std::pair<std::string, double>>& states)
{
    if (states.empty()) return 0;
    double total = 0;
    for (const auto& state : states) total += state.second;
    return total / static_cast<double>(states.size());
}

std::string libertyText(const std::string& name, const Corner& corner, const std::vector<double>& slews, const std::vector<CellFigures>& cells)
{
    std::ostringstream out;
    out << "/* " << name << ".lib, written by ixw-char from the sign-off's extracted netlists; do not edit */\n";
    out << "library (" << name << ") {\n";
    out << "  comment : \"ixw thick-oxide cells, sg13_hv devices, " << corner.name << "\" ;\n";
    out << "  delay_model : table_lookup ;\n  technology (cmos) ;\n  revision : \"1\" ;\n";
    out << "  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n";
    out << "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1pW\" ;\n  capacitive_load_unit (1, pf) ;\n";

    // Thresholds of every measure; inputs are straight rail-to-rail ramps
    const int mid = static_cast<int>(std::lround(Threshold * 100)), low = static_cast<int>(std::lround(SlewLower * 100)),
              high = static_cast<int>(std::lround(SlewUpper * 100));
    for (const char* edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : " << mid << " ;\n";
        out << "  output_threshold_pct_" << edge << " : " << mid << " ;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : " << low << " ;\n";
        out << "  slew_upper_threshold_pct_" << edge << " : " << high << " ;\n";
    }
    out << "  slew_derate_from_library : 1 ;\n";
    out << "  nom_process : 1 ;\n  nom_voltage : " << fixed(corner.vdd) << " ;\n  nom_temperature : " << fixed(corner.temp) << " ;\n";
    out << "  operating_conditions (" << corner.name << ") {\n    process : 1 ;\n    voltage : " << fixed(corner.vdd)
        << " ;\n    temperature : " << fixed(corner.temp) << " ;\n  }\n";
    out << "  default_operating_conditions : " << corner.name << " ;\n";
    out << "  voltage_map (VDD, " << fixed(corner.vdd) << ") ;\n  voltage_map (VSS, 0) ;\n";
    out << "  default_cell_leakage_power : 0 ;\n  default_fanout_load : 1 ;\n  default_inout_pin_cap : 0 ;\n";
    out << "  default_input_pin_cap : 0 ;\n  default_output_pin_cap : 0 ;\n  default_leakage_power_density : 0 ;\n";
    out << "  default_max_transition : " << fixed(slews.back()) << " ;\n";

    std::vector<double> placeholder(slews.size());
    for (std::size_t i = 0; i < placeholder.size(); ++i) placeholder[i] = static_cast<double>(i + 1) / 100;
    out << "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n";
    out << "    index_1 (" << list(slews) << ") ;\n    index_2 (" << list(placeholder) << ") ;\n  }\n";
    out << "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time ;\n    variable_2 : total_output_net_capacitance ;\n";
    out << "    index_1 (" << list(slews) << ") ;\n    index_2 (" << list(placeholder) << ") ;\n  }\n";

    // Constraint and pulse tables take their index from the cell
    out << "  lu_table_template (constraint_template) {\n    variable_1 : constrained_pin_transition ;\n    variable_2 : related_pin_transition ;\n";
    out << "    index_1 (" << list({0.1, 0.2, 0.3}) << ") ;\n    index_2 (" << list({0.1, 0.2, 0.3}) << ") ;\n  }\n";
    out << "  lu_table_template (pulse_template) {\n    variable_1 : related_pin_transition ;\n    index_1 (" << list({0.1, 0.2, 0.3}) << ") ;\n  }\n";

    for (const CellFigures& figures : cells) {
        const CellEntry& cell = *figures.cell;
        out << "\n  cell (" << cell.name << ") {\n    area : " << fixed(figures.area, 8) << " ;\n";
        if (cell.physical) out << "    dont_touch : true ;\n    dont_use : true ;\n";
        if (cell.dynamic)
            out << "    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */\n";
        if (!figures.unsolved.empty()) {
            out << "    /* No leakage is given for";
            for (std::size_t k = 0; k < figures.unsolved.size(); ++k) out << (k ? "," : "") << " " << figures.unsolved[k];
            out << ": ngspice found no DC operating point for them. */\n";
        }
        if (!figures.leakage.empty()) {
            out << "    cell_leakage_power : " << fixed(meanLeakage(figures.leakage)) << " ;\n";
            if (figures.leakage.size() > 1)
                for (const auto& [when, watts] : figures.leakage)
                    out << "    leakage_power () {\n      when : \"" << conditionText(when) << "\" ;\n      value : " << fixed(watts) << " ;\n    }\n";
        }
        out << "    pg_pin (VDD) {\n      pg_type : primary_power ;\n      voltage_name : VDD ;\n    }\n";
        out << "    pg_pin (VSS) {\n      pg_type : primary_ground ;\n      voltage_name : VSS ;\n    }\n";

        if (figures.flop) {
            out << "    ff (" << cell.flop.state << ", " << cell.flop.state << "N) {\n      clocked_on : \"" << cell.flop.clock << "\" ;\n";
            out << "      next_state : \"" << cell.flop.data << "\" ;\n    }\n";
        }
        for (const auto& pin : cell.inputs) {
            const double rise = figures.capRise.at(pin), fall = figures.capFall.at(pin);
            out << "    pin (" << pin << ") {\n      direction : input ;\n      related_power_pin : VDD ;\n      related_ground_pin : VSS ;\n";
            out << "      capacitance : " << fixed(pinCapacitance(rise, fall)) << " ;\n";
            out << "      rise_capacitance : " << fixed(rise) << " ;\n      fall_capacitance : " << fixed(fall) << " ;\n";
            if (figures.flop) flopInput(out, cell, figures.flopFigures, pin);
            out << "    }\n";
        }
        for (const auto& [pin, function] : cell.outputs) {
            out << "    pin (" << pin << ") {\n      direction : output ;\n      function : \"" << function << "\" ;\n";
            out << "      related_power_pin : VDD ;\n      related_ground_pin : VSS ;\n";
            if (!cell.loads.empty()) out << "      max_capacitance : " << fixed(cell.maxCapacitance()) << " ;\n";
            if (figures.flop) flopOutput(out, cell, figures.flopFigures, slews);
            for (const ArcFigures& arc : figures.arcs) {
                if (arc.arc.to != pin) continue;
                out << "      timing () {\n        related_pin : \"" << arc.arc.from << "\" ;\n";
                out << "        timing_sense : " << (arc.arc.positive ? "positive_unate" : "negative_unate") << " ;\n";
                out << "        timing_type : combinational ;\n";
                table(out, "cell_rise", "delay_template", slews, arc.loads, arc.delayRise, "        ");
                table(out, "rise_transition", "delay_template", slews, arc.loads, arc.slewRise, "        ");
                table(out, "cell_fall", "delay_template", slews, arc.loads, arc.delayFall, "        ");
                table(out, "fall_transition", "delay_template", slews, arc.loads, arc.slewFall, "        ");
                out << "      }\n";
                out << "      internal_power () {\n        related_pin : \"" << arc.arc.from << "\" ;\n";
                table(out, "rise_power", "energy_template", slews, arc.loads, arc.energyRise, "        ");
                table(out, "fall_power", "energy_template", slews, arc.loads, arc.energyFall, "        ");
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

std::string withSpecify(const std::string& verilog, const CellFigures& typical, const std::string& library)
{
    static const std::string begin = "  // specify: written by ixw-char", end = "  // end of ixw-char specify\n";
    std::string kept = verilog;
    const auto from = kept.find(begin);
    if (from != std::string::npos) {
        const auto to = kept.find(end, from);
        if (to == std::string::npos) throw InputError(typical.cell->name + ": the Verilog has the start of a specify block and not its end");
        kept.erase(from, to + end.size() - from);
    }
    if (typical.arcs.empty() && !typical.flop) return kept;

    // The middle point of each table, in ns
    std::ostringstream block;
    block << begin << " from " << library << ", middle table point; do not edit\n  specify\n";
    if (typical.flop) {
        const FlopFigures& f = typical.flopFigures;
        const CellEntry& cell = *typical.cell;
        const std::size_t s = f.clockRise.size() / 2, l = cell.loads.size() / 2, c = cell.constraints.size() / 2;
        block << "    (posedge " << cell.flop.clock << " => (" << cell.outputs[0].first << " +: " << cell.flop.data << ")) = (" << fixed(f.clockRise[s][l], 4)
              << ", " << fixed(f.clockFall[s][l], 4) << ");\n";
        block << "    $setuphold(posedge " << cell.flop.clock << ", " << cell.flop.data << ", " << fixed(std::max(f.setupRise[c][c], f.setupFall[c][c]), 4)
              << ", " << fixed(std::max(f.holdRise[c][c], f.holdFall[c][c]), 4) << ");\n";
    }
    for (const ArcFigures& arc : typical.arcs) {
        const std::size_t s = arc.delayRise.size() / 2, l = arc.loads.size() / 2;
        block << "    (" << arc.arc.from << (arc.arc.positive ? " +=> " : " -=> ") << arc.arc.to << ") = (" << fixed(arc.delayRise[s][l], 4) << ", "
              << fixed(arc.delayFall[s][l], 4) << ");\n";
    }
    block << "  endspecify\n" << end;
    const auto last = kept.rfind("endmodule");
    if (last == std::string::npos) throw InputError(typical.cell->name + ": the Verilog has no endmodule");
    kept.insert(last, block.str());
    return kept;
}

double lefArea(const std::string& path, const std::string& cell)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the LEF " + path);
    std::ostringstream text;
    text << file.rdbuf();
    const std::regex macro("MACRO\\s+" + cell + "\\b[\\s\\S]*?SIZE\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)\\s*;");
    std::smatch match;
    const std::string whole = text.str();
    if (!std::regex_search(whole, match, macro)) throw InputError(path + " has no SIZE for MACRO " + cell);
    return std::stod(match[1]) * std::stod(match[2]);
}

}  // namespace ixw::character
