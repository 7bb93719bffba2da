// ---------------------------------------------------------------------------
// test_char.cpp -- ixw-char: inputs, decks, results and Liberty
// ---------------------------------------------------------------------------
#include <filesystem>
#include <sstream>

#include "char/characterise.hpp"
#include "char/spice.hpp"
#include "check.hpp"

using namespace ixw::character;

namespace {

Table parsed(const std::string& text)
{
    std::istringstream in(text);
    return parseTable(in, "case");
}

const std::string buffer =
    "slews_ns 0.04 0.1 0.25 0.6 1.5\n"
    "cell ixw_case_buffer\n  ports A X VDD VSS\n  input A\n  output X A\n  arc A X positive_unate\n"
    "  loads_pf 0.005 0.02 0.06 0.15 0.4\n";

const Corner typical{"typ_3p30V_25C", "tt", 3.3, 25};
const std::string fakeSession = IXW_SOURCE_DIR "/tests/unit/fake_session.sh";

// A file of a worker's session, named FOLDER/PREFIX_wN
std::string sessionText(const std::string& folder, const std::string& prefix, const std::string& file = "session.log")
{
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        if (entry.path().filename().string().rfind(prefix + "_w", 0) == 0) return readFile(entry.path().string() + "/" + file);
    return "";
}

}  // namespace

CASE(committed_table_and_corners_read)
{
    const Table table = readTable(IXW_SOURCE_DIR "/cells/ixw_char.txt");
    EXPECT(table.slews.size() == 5);
    EXPECT(table.cell("ixw_clkdrv_x4").arcs.size() == 1);
    EXPECT(table.cell("ixw_tap").physical);
    const auto corners = readCorners(IXW_SOURCE_DIR "/signoff/ixw_cells.limits.toml");
    EXPECT(corners.size() == 3);
    EXPECT(corners[1].name == "slow_3p00V_125C" && corners[1].process == "ss" && corners[1].vdd == 3.0 && corners[1].temp == 125);
    EXPECT(corners[0].name == "typ_3p30V_25C" && corners[0].process == "tt" && corners[0].vdd == 3.3 && corners[0].temp == 25);
    EXPECT(corners[2].name == "fast_3p60V_m40C" && corners[2].process == "ff" && corners[2].vdd == 3.6 && corners[2].temp == -40);
}

CASE(missing_and_garbled_inputs_fail)
{
    EXPECT_THROW(readTable(IXW_SOURCE_DIR "/tests/cases/no_such_table.txt"), InputError, "cannot read the cell table");
    EXPECT_THROW(readTable(IXW_SOURCE_DIR "/tests/cases/garbled_char.txt"), InputError, "expected 'output PIN FUNCTION'");
    EXPECT_THROW(readCorners(IXW_SOURCE_DIR "/tests/cases/no_such_limits.toml"), InputError, "cannot read the corners");
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.6 1.5\n  input A\n"), InputError, "before any cell");
    EXPECT_THROW(parsed(buffer + "  drive strong\n"), InputError, "unknown key drive");
    EXPECT_THROW(parsed(buffer + "  arc A Y positive_unate\n"), InputError, "joins no input to an output");
    EXPECT_THROW(parsed(buffer + "cell ixw_case_buffer\n"), InputError, "given twice");

    std::istringstream cut("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 3.3\n");
    EXPECT_THROW(parseCorners(cut, "cut"), InputError, "needs name, process, vdd and temp");
    std::istringstream other("[[corner]]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 3.3\ntemp = 25\n");
    EXPECT_THROW(parseCorners(other, "other"), InputError, "not tt, ss or ff");
}

CASE(corners_read_with_toml)
{
    const std::string whole = "kind = \"cells\"\n\n[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n";
    const auto read = [](const std::string& text) {
        std::istringstream in(text);
        return parseCorners(in, "limits");
    };
    const auto typ = read(whole);
    EXPECT(typ.size() == 1 && typ[0].name == "typ" && typ[0].process == "tt" && typ[0].vdd == 3.3 && typ[0].temp == 25);

    // Integers and floats alike
    const auto integral = read("[[corner]]\nname = \"fast\"\nprocess = \"ff\"\nvdd = 4\ntemp = -40.0\n");
    EXPECT(integral.size() == 1 && integral[0].vdd == 4 && integral[0].temp == -40);
    const auto inlined = read("corner = [{name = \"slow\", process = \"ss\", vdd = 3.0, temp = 125}]\n");
    EXPECT(inlined.size() == 1 && inlined[0].name == "slow" && inlined[0].temp == 125);

    // Garbled text, in memory and in a file
    EXPECT_THROW(read("[[corner]]\nname = \"typ\nprocess = \"tt\"\n"), InputError, "limits:2:");
    EXPECT_THROW(read(whole + "vdd = 3.0\n"), InputError, "limits:8:7: not valid TOML, Error while parsing key-value pair: cannot redefine");
    EXPECT_THROW(readCorners(IXW_SOURCE_DIR "/tests/cases/garbled_limits.toml"), InputError, "garbled_limits.toml:11:");

    // Each key missing in turn
    for (const std::string key : {"name", "process", "vdd", "temp"}) {
        std::string text = whole;
        const auto at = text.find("\n" + key + " = ");
        text.erase(at + 1, text.find('\n', at + 1) - at);
        EXPECT_THROW(read(text), InputError, "corner 1");
        EXPECT_THROW(read(text), InputError, key + " is missing");
    }

    // Wrong types and unknown keys
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = \"3.3\"\ntemp = 25\n"), InputError,
                 "limits:1: corner 1 (typ): vdd must be a number, not string");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = true\n"), InputError, "temp must be a number, not boolean");
    EXPECT_THROW(read("[[corner]]\nname = 7\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n"), InputError, "corner 1: name must be a string, not integer");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = [\"tt\"]\nvdd = 3.3\ntemp = 25\n"), InputError, "process must be a string, not array");
    EXPECT_THROW(read(whole + "vnw = 3.3\n"), InputError, "corner 1 (typ): unknown corner key vnw");
    EXPECT_THROW(read("corner = 3\n"), InputError, "corner must be an array of tables, not integer");
    EXPECT_THROW(read("corner = [1]\n"), InputError, "corner 1 must be a table, not integer");

    // Values out of range, and corners missing altogether
    EXPECT_THROW(read(whole + "[[corner]]\nname = \"low\"\nprocess = \"tt\"\nvdd = 0\ntemp = 25\n"), InputError,
                 "limits:8: corner 2 (low): vdd 0 is not a positive number");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = -3.3\ntemp = 25\n"), InputError, "vdd -3.3 is not a positive number");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = inf\ntemp = 25\n"), InputError, "vdd is not a finite number");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = nan\n"), InputError, "temp is not a finite number");
    EXPECT_THROW(read("[[corner]]\nname = \"typ\"\nprocess = \"TT\"\nvdd = 3.3\ntemp = 25\n"), InputError, "process TT is not tt, ss or ff");
    EXPECT_THROW(read(whole + "[[corner]]\nname = \"typ\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 125\n"), InputError, "name typ is given twice");
    EXPECT_THROW(read("[[corner]]\nname = \"\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n"), InputError, "name is empty");
    EXPECT_THROW(read("kind = \"cells\"\n"), InputError, "limits: no [[corner]]");
    EXPECT_THROW(read(""), InputError, "limits: no [[corner]]");
    EXPECT_THROW(read("corner = []\n"), InputError, "limits: no [[corner]]");
    EXPECT_THROW(readCorners(IXW_SOURCE_DIR "/tests/cases"), InputError, "tests/cases: read failed");
}

CASE(index_limits_just_past)
{
    parsed(buffer);
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.6\n" + buffer.substr(buffer.find('\n') + 1)), InputError, "at least 5 points");
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.25 1.5\n" + buffer.substr(buffer.find('\n') + 1)), InputError, "must rise");
    EXPECT_THROW(parsed("slews_ns 0 0.1 0.25 0.6 1.5\n" + buffer.substr(buffer.find('\n') + 1)), InputError, "not a positive number");
}

CASE(netlist_checks)
{
    const Table table = parsed(buffer);
    const CellEntry& cell = table.cell("ixw_case_buffer");
    checkNetlist(IXW_SOURCE_DIR "/tests/cases/extracted_buffer.spice", cell);
    EXPECT_THROW(checkNetlist(IXW_SOURCE_DIR "/tests/cases/no_such_netlist.spice", cell), InputError, "no extracted netlist");
    EXPECT_THROW(checkNetlist(IXW_SOURCE_DIR "/tests/cases/extracted_buffer_cut.spice", cell), InputError, "is cut off");
    EXPECT_THROW(checkNetlist(IXW_SOURCE_DIR "/tests/cases/garbled_char.txt", cell), InputError, "does not begin as");
    CellEntry swapped = cell;
    swapped.ports = {"X", "A", "VDD", "VSS"};
    EXPECT_THROW(checkNetlist(IXW_SOURCE_DIR "/tests/cases/extracted_buffer.spice", swapped), InputError, "expected .subckt");
}

CASE(results_missing_or_failed_stop_the_run)
{
    const auto found = readResults("delay_rise          =  2.5e-10 targ=1e-9\nleakage_w = 3e-12\n", {"delay_rise", "leakage_w"}, "run");
    EXPECT_NEAR(found.at("delay_rise"), 2.5e-10, 1e-22);
    EXPECT_THROW(readResults("delay_rise = failed\n", {"delay_rise"}, "run"), InputError, "garbled result line 'delay_rise = failed'");
    EXPECT_THROW(readResults("", {"leakage_w"}, "run"), InputError, "leakage_w is missing");
    EXPECT_THROW(readResults("delay_rise = nan\n", {"delay_rise"}, "run"), InputError, "garbled result line");
    EXPECT_THROW(readResults(" .meas tran delay_rise failed!\n", {"delay_rise"}, "run"), InputError, "delay_rise is missing or failed");
    // A garbled line of a measure that nobody wants is passed over
    EXPECT(readResults("note = yes\nleakage_w = 3e-12\n", {"leakage_w"}, "run").size() == 1);
}

CASE(greater_capacitance_in_both_orders)
{
    EXPECT(pinCapacitance(0.0057, 0.0061) == 0.0061);
    EXPECT(pinCapacitance(0.0061, 0.0057) == 0.0061);
    EXPECT_NEAR(meanLeakage({{"A", 2.0}, {"!A", 4.0}}), 3.0, 1e-12);
    EXPECT(meanLeakage({}) == 0);
}

CASE(edge_figures_by_hand)
{
    // 0.1 pC from a 3.3 V supply is 0.33 pJ; a 10 fF load takes 0.1089 pJ
    // of it on the rising output, leaving 0.2211 pJ as internal energy.
    const std::map<std::string, double> results = {
        {"delay_rise", 2.5e-10},       {"delay_fall", 2.6e-10},      {"slew_rise", 1.0e-10},      {"slew_fall", 1.1e-10},
        {"charge_out_rise", -1.0e-13}, {"charge_out_fall", -3.0e-14}, {"charge_in_rise", -1.65e-14}, {"charge_in_fall", 1.98e-14}};
    const EdgeFigures figures = edgeFigures(results, 3.3, 0.01);
    EXPECT_NEAR(figures.delayRise, 0.25, 1e-9);
    EXPECT_NEAR(figures.slewFall, 0.11, 1e-9);
    EXPECT_NEAR(figures.energyRise, 0.2211, 1e-9);
    EXPECT_NEAR(figures.energyFall, 0.099, 1e-9);
    EXPECT_NEAR(figures.capRise, 0.005, 1e-12);
    EXPECT_NEAR(figures.capFall, 0.006, 1e-12);

    auto zero = results;
    zero["delay_fall"] = 0;
    EXPECT_THROW(edgeFigures(zero, 3.3, 0.01), InputError, "at or below zero");
    zero["delay_fall"] = 1e-15;
    edgeFigures(zero, 3.3, 0.01);
}

CASE(rows_trigger_on_the_right_edges)
{
    // Each load of a row in one session, whose log holds every command
    const Table table = parsed(buffer);
    const CellEntry& cell = table.cell("ixw_case_buffer");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_arcs";
    std::filesystem::remove_all(folder);
    const auto points = arcRow(cell, cell.arcs[0], typical, 0.06, "/n.spice", folder + "/positive", "/pdk", fakeSession);
    EXPECT(points.size() == cell.loads.size() && points.front().count("charge_in_fall"));
    const std::string positive = sessionText(folder, "positive");
    EXPECT(positive.find("meas tran delay_rise trig v(a) val=1.65 rise=1 targ v(x) val=1.65 rise=1") != std::string::npos);
    EXPECT(positive.find("meas tran delay_fall trig v(a) val=1.65 fall=1 targ v(x) val=1.65 fall=1") != std::string::npos);
    EXPECT(positive.find("meas tran slew_rise trig v(x) val=0.66 rise=1 targ v(x) val=2.64 rise=1") != std::string::npos);
    EXPECT(positive.find("alter cload_x 2e-14") != std::string::npos && positive.find("alter cload_x 4e-13") != std::string::npos);
    const std::string circuit = sessionText(folder, "positive", "circuit.sp");
    EXPECT(circuit.find("mos_tt") != std::string::npos && circuit.find("cload_x x 0 5e-15") != std::string::npos);

    CellEntry inverter = cell;
    inverter.name = "ixw_case_inverter";
    inverter.arcs[0].positive = false;
    arcRow(inverter, inverter.arcs[0], typical, 0.06, "/n.spice", folder + "/negative", "/pdk", fakeSession);
    const std::string negative = sessionText(folder, "negative");
    EXPECT(negative.find("meas tran delay_rise trig v(a) val=1.65 fall=1 targ v(x) val=1.65 rise=1") != std::string::npos);
    EXPECT(negative.find("charge_out_fall integ i(vvdd) from=") < negative.find("charge_out_rise integ i(vvdd) from="));

    // The ramp's 20 to 80 percent part lasts the slew, and the step grows with a heavy load
    const Edges edges = edgesFor({0.06, 0.02});
    EXPECT_NEAR(edges.ramp * (SlewUpper - SlewLower), 0.06, 1e-12);
    EXPECT(edges.fall > edges.rise + edges.ramp && edges.end > edges.fall);
    EXPECT(loadStep(0.02) == 1 && loadStep(0.06) == 2 && loadStep(0.4) == 4);
    EXPECT(positive.find("tran 3e-13 ") != std::string::npos && positive.find(" 0 6e-12\n") != std::string::npos);
    std::filesystem::remove_all(folder);
}

CASE(states_and_conditions)
{
    CellEntry cell;
    cell.inputs = {"A", "B"};
    const auto states = inputStates(cell);
    EXPECT(states.size() == 4);
    EXPECT(condition(states[0]) == "!A & !B");
    EXPECT(condition(states[3]) == "A & B");
}

CASE(pool_keeps_nothing_from_a_failed_run)
{
    const std::string fake = IXW_SOURCE_DIR "/tests/unit/fake_ngspice.sh";
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_pool";
    std::vector<Run> good = {{folder + "/a", "* ok\n", {"delay_rise"}, {}}, {folder + "/b", "* ok\n", {"leakage_w"}, {}}};
    runAll(good, 2, "", fake);
    EXPECT_NEAR(good[0].results.at("delay_rise"), 2.5e-10, 1e-22);
    EXPECT_NEAR(good[1].results.at("leakage_w"), 3.2e-12, 1e-24);

    std::vector<Run> crashed = {{folder + "/c", "* ok\n", {"delay_rise"}, {}}, {folder + "/d", "* crash\n", {"delay_rise"}, {}}};
    EXPECT_THROW(runAll(crashed, 1, "", fake), InputError, "1 of 2 simulations failed");
    std::vector<Run> silent = {{folder + "/e", "* silent\n", {"delay_rise"}, {}}};
    EXPECT_THROW(runAll(silent, 1, "", fake), InputError, "delay_rise is missing or failed");
    EXPECT(silent[0].results.empty());

    // An operating point from the transient fallback is no DC point, but a
    // transient may start from it
    std::vector<Run> fallback = {{folder + "/f", "* fallback\n", {"leakage_w"}, {}, false, true}};
    EXPECT_THROW(runAll(fallback, 1, "", fake), InputError, "no operating point without ngspice's transient fallback");
    EXPECT(fallback[0].results.empty());
    std::vector<Run> started = {{folder + "/f", "* fallback\n", {"leakage_w"}, {}}};
    runAll(started, 1, "", fake);
    EXPECT(started[0].results.count("leakage_w"));

    // A run that may fail keeps its reason and stops nothing
    std::vector<Run> allowed = {{folder + "/g", "* ok\n", {"leakage_w"}, {}}, {folder + "/h", "* crash\n", {"leakage_w"}, {}, true}};
    runAll(allowed, 2, "", fake);
    EXPECT(allowed[0].failure.empty() && allowed[0].results.count("leakage_w"));
    EXPECT(allowed[1].results.empty() && allowed[1].failure.find("exited with status 1") != std::string::npos);
    std::filesystem::remove_all(folder);
}

CASE(specify_block_renewed)
{
    const Table table = parsed(buffer);
    CellFigures figures;
    figures.cell = &table.cell("ixw_case_buffer");
    ArcFigures arc{figures.cell->arcs[0], figures.cell->loads, {}, {}, {}, {}, {}, {}};
    arc.delayRise.assign(5, std::vector<double>(5, 0.1));
    arc.delayFall.assign(5, std::vector<double>(5, 0.2));
    arc.delayRise[2][2] = 0.25;
    arc.delayFall[2][2] = 0.26;
    figures.arcs.push_back(arc);

    const std::string source = "module ixw_case_buffer (A, X);\n  buf (X, A);\nendmodule\n";
    const std::string once = withSpecify(source, figures, "lib/x.lib");
    EXPECT(once.find("(A +=> X) = (0.25, 0.26);") != std::string::npos);
    EXPECT(withSpecify(once, figures, "lib/x.lib") == once);
    EXPECT_THROW(withSpecify("module m;\n", figures, "lib/x.lib"), InputError, "no endmodule");
    const std::string opened = once.substr(0, once.find("  // end of ixw-char specify"));
    EXPECT_THROW(withSpecify(opened, figures, "lib/x.lib"), InputError, "not its end");
}

CASE(liberty_header_states_thresholds)
{
    const Table table = parsed(buffer);
    CellFigures figures;
    figures.cell = &table.cell("ixw_case_buffer");
    figures.area = 31.4496;
    figures.capRise["A"] = 0.0057;
    figures.capFall["A"] = 0.0055;
    figures.leakage = {{"!A", 4.0}, {"A", 2.0}};
    const std::string text = libertyText("ixw_typ", typical, table.slews, {figures});
    EXPECT(text.find("slew_lower_threshold_pct_rise : 20 ;") != std::string::npos);
    EXPECT(text.find("input_threshold_pct_fall : 50 ;") != std::string::npos);
    EXPECT(text.find("nom_voltage : 3.3 ;") != std::string::npos);
    EXPECT(text.find("capacitance : 0.0057 ;") != std::string::npos);
    EXPECT(text.find("cell_leakage_power : 3 ;") != std::string::npos);
    EXPECT(text.find("when : \"!A\" ;") != std::string::npos);
}

TEST_MAIN
