// ---------------------------------------------------------------------------
// test_sequential.cpp -- ixw-char's flip-flop decks and searches
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include "char/sequential.hpp"
#include "char/spice.hpp"
#include "check.hpp"

using namespace ixw::character;

namespace {

const std::string flop =
    "slews_ns 0.04 0.1 0.25 0.6 1.5\n"
    "cell ixw_case_flop\n  ports D CLK Q VDD VSS\n  input D\n  input CLK\n  output Q IQ\n  flop IQ D CLK\n"
    "  loads_pf 0.005 0.02 0.05 0.1 0.2\n  constraint_slews_ns 0.05 0.25 1.0\n"
    "  keep mA m\n  keep mB !m\n  keep sB q\n  keep clkn !CLK\n  keep Q q\n"
    "  written low mA mB\n  written high sB\n  passed high sBL\n";

Table parsed(const std::string& text)
{
    std::istringstream in(text);
    return parseTable(in, "case");
}

const Corner typical{"typ_3p30V_25C", "tt", 3.3, 25};

// The folder of a worker's session, named FOLDER/PREFIX_wN
std::string sessionFolder(const std::string& folder, const std::string& prefix)
{
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        if (entry.path().filename().string().rfind(prefix + "_w", 0) == 0) return entry.path().string();
    return "";
}

const std::string fakeSession = IXW_SOURCE_DIR "/tests/unit/fake_session.sh";
// The last bisection steps of a setup over its range and of a pulse from 0.1 ns
const double setupStep = 2.5 / ResolutionSteps, pulseStep = 2.4 / ResolutionSteps;

}  // namespace

CASE(flop_entries_read_and_garbled_ones_fail)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    EXPECT(cell.hasFlop && cell.flop.clock == "CLK" && cell.flop.data == "D");
    EXPECT(cell.constraints.size() == 3 && cell.keeps.size() == 5 && cell.latchNodes.size() == 4);
    EXPECT(cell.latchNodes[3].node == "sBL" && cell.latchNodes[3].phase == 1 && cell.latchNodes[3].passed);
    EXPECT_THROW(parsed(flop + "  keep mC x\n"), InputError, "expected 'keep NODE LEVEL'");
    EXPECT_THROW(parsed(flop + "  arc D Q positive_unate\n"), InputError, "follow from its flop line");
    EXPECT_THROW(parsed(flop + "  constraint_slews_ns 0.05\n"), InputError, "at least 2 points");
    EXPECT_THROW(parsed(flop + "  flop IQ D\n"), InputError, "expected 'flop STATE DATA CLOCK'");
    EXPECT_THROW(parsed(flop + "  written middle sC\n"), InputError, "expected 'written low|high NODE ...'");
    EXPECT_THROW(parsed(flop + "  passed high\n"), InputError, "expected 'passed low|high NODE ...'");
    EXPECT_THROW(parsed(flop + "  written high sC\n"), InputError, "written node sC has no keep line");
    std::string noSlave = flop;
    noSlave.replace(noSlave.find("  written high sB\n"), 18, "");
    EXPECT_THROW(parsed(noSlave), InputError, "written nodes of the latch open while its clock is high");
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.6 1.5\ncell ixw_case_tie\n  ports HI VDD VSS\n  output HI 1\n  written low HI\n"), InputError,
                 "only a flop has written and passed nodes");
    std::string noClock = flop;
    noClock.replace(noClock.find("  input CLK\n"), 12, "");
    EXPECT_THROW(parsed(noClock), InputError, "exactly its data and clock");
}

CASE(waveforms_keep_their_edges_apart)
{
    const std::string text = pwl({0, {2.0, 4.0}}, 0.5, 3.3);
    EXPECT(text == "pwl(0 0 1.75e-09 0 2.25e-09 3.3 3.75e-09 3.3 4.25e-09 0)");
    EXPECT_THROW(pwl({0, {2.0, 2.4}}, 0.5, 3.3), InputError, "closer than their ramp");
    pwl({0, {2.0, 2.55}}, 0.5, 3.3);
}

CASE(trials_pass_within_the_push_out_only)
{
    Search search{"setup", 1, 0, 0, 2.0, -0.5, 0.5};
    EXPECT(trialPassed({{"stored", 1.0}, {"delay", 0.55e-9}}, search));
    EXPECT(!trialPassed({{"stored", 1.0}, {"delay", 0.5501e-9}}, search));
    EXPECT(!trialPassed({{"stored", 0.0}, {"delay", 0.5e-9}}, search));
    EXPECT(!trialPassed({{"stored", 1.0}}, search));
    search.data = 0;
    EXPECT(trialPassed({{"stored", 0.05}, {"delay", 0.5e-9}}, search));
    EXPECT(!trialPassed({{"stored", 0.15}, {"delay", 0.5e-9}}, search));
}

CASE(longer_pulse_in_both_orders)
{
    EXPECT(longerPulse(0.35, 0.27) == 0.35);
    EXPECT(longerPulse(0.27, 0.35) == 0.35);
}

CASE(search_converges_on_a_known_limit)
{
    // The stand-in stores from 0.3 ns on, with clock-to-Q pushed out by
    // 10 % exactly at 0.4 ns
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_search";
    for (bool warm : {false, true}) {
        std::vector<Search> searches = {{"setup", 1, 0, 0, 2.0, -0.5, 0}};
        std::map<std::string, double> previous;
        if (warm) previous["setup1_0_0"] = 0.43;
        runSearches(searches, cell, typical, cell.constraints, 0.005, "/n.spice", folder, "/pdk", 2, fakeSession, previous);
        EXPECT_NEAR(searches[0].reference, 0.5, 1e-6);
        EXPECT(searches[0].pass >= 0.4 && searches[0].pass <= 0.4 + setupStep + 1e-9);
        EXPECT(searches[0].fail < 0.4 && searches[0].fail >= 0.4 - setupStep - 1e-9);
        EXPECT(searches[0].trials.size() <= (warm ? 5u : 10u));
        EXPECT(searches[0].trials.front().setting == 2.0 && searches[0].trials.front().passed);
    }
    std::filesystem::remove_all(folder);
}

CASE(neighbours_start_from_each_others_answers)
{
    // Two data slews of one clock slew: the second starts from the first's answer
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_neighbours";
    std::vector<Search> searches = {{"setup", 1, 0, 0, 2.0, -0.5, 0}, {"setup", 1, 1, 0, 2.0, -0.5, 0}};
    runSearches(searches, cell, typical, cell.constraints, 0.005, "/n.spice", folder, "/pdk", 2, fakeSession);
    EXPECT(std::isnan(searches[0].guess));
    EXPECT_NEAR(searches[1].guess, searches[0].pass, 1e-12);
    EXPECT(searches[1].trials.size() < searches[0].trials.size());
    EXPECT(searches[1].pass >= 0.4 && searches[1].pass <= 0.4 + setupStep + 1e-9);
    std::filesystem::remove_all(folder);
}

CASE(trial_decks_measure_the_stored_level)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const Search setup{"setup", 0, 1, 2, 2.0, -0.5, 0};
    const std::string deck = trialDeck(cell, typical, setup, 0.3, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(deck.find("setup trial at 0.3 ns storing 0") != std::string::npos);
    EXPECT(deck.find("targ v(q) val=1.65 fall=1 td=") != std::string::npos);
    EXPECT(deck.find(".meas tran stored param='final/3.3'") != std::string::npos);
    // The data edge sits the setup before the second clock edge
    const std::string hold = trialDeck(cell, typical, {"hold", 1, 0, 0, 1.0, -1.0, 0}, -0.2, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(hold.find("targ v(q) val=1.65 rise=1 td=") != std::string::npos);
    EXPECT_THROW(trialDeck(cell, typical, {"recovery", 1, 0, 0, 1.0, -1.0, 0}, 0, cell.constraints, 0.005, "/n", "/pdk"), InputError,
                 "unknown search");
}

CASE(leakage_states_hold_the_master_by_the_clock)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    // Clock low: the master follows D
    const std::string open = flopLeakageDeck(cell, typical, 1, 0, 0, "/n.spice", "/pdk");
    EXPECT(open.find(".nodeset v(xdut.ma)=3.3") != std::string::npos);
    EXPECT(open.find(".nodeset v(xdut.mb)=0") != std::string::npos);
    EXPECT(open.find(".nodeset v(xdut.sb)=0") != std::string::npos);
    EXPECT(open.find(".nodeset v(xdut.clkn)=3.3") != std::string::npos);
    EXPECT(open.find(".nodeset v(q)=0") != std::string::npos);
    // Clock high: the master holds the stored bit
    const std::string shut = flopLeakageDeck(cell, typical, 1, 1, 0, "/n.spice", "/pdk");
    EXPECT(shut.find(".nodeset v(xdut.ma)=0") != std::string::npos);
}

CASE(dynamic_flops_hold_their_passed_nodes_for_leakage)
{
    EXPECT(parsed(flop + "  dynamic\n").cell("ixw_case_flop").dynamic);
    EXPECT_THROW(parsed(flop + "  dynamic yes\n"), InputError, "takes no value");
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.6 1.5\ncell ixw_case_tie\n  ports HI VDD VSS\n  output HI 1\n  dynamic\n"), InputError,
                 "only a flop can be dynamic");

    // The write stores the bit first, then sets the clock and D of the state
    const Table table = parsed(flop + "  dynamic\n");
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string write = writeStateDeck(cell, typical, 0, 1, 1, "/n.spice", "/pdk");
    EXPECT(write.find("vd d 0 pwl(0 3.3 ") != std::string::npos);
    EXPECT(write.find(".meas tran level_sbl find v(xdut.sbl) at=") != std::string::npos);
    EXPECT(write.find("level_ma") == std::string::npos);

    // The DC point lays the cell out flat and holds the passed node
    const std::string body = subcircuitBody(IXW_SOURCE_DIR "/tests/cases/extracted_buffer.spice");
    EXPECT(body.find(".subckt") == std::string::npos && body.find("X1 VDD A X VDD") != std::string::npos);
    EXPECT_THROW(subcircuitBody(IXW_SOURCE_DIR "/tests/cases/extracted_buffer_cut.spice"), InputError, "no whole subcircuit");
    const std::string held = pinnedLeakageDeck(cell, typical, 0, 0, 1, body, {{"level_sbl", 2.1}}, "/pdk");
    EXPECT(held.find("vhold_sbl sbl 0 2.1") != std::string::npos);
    EXPECT(held.find(".nodeset v(sbl)") == std::string::npos);
    // With the clock high the slave is open and drives its passed nodes itself
    const std::string open = pinnedLeakageDeck(cell, typical, 0, 1, 1, body, {{"level_sbl", 2.4}}, "/pdk");
    EXPECT(open.find("vhold") == std::string::npos && open.find(".nodeset v(sbl)=2.4") != std::string::npos);
    EXPECT(held.find(".nodeset v(sb)=3.3") != std::string::npos);
    EXPECT(held.find("xdut") == std::string::npos);
    EXPECT_THROW(pinnedLeakageDeck(cell, typical, 0, 0, 1, body, {}, "/pdk"), InputError, "no written level of node sBL");
    // A level kicked past a rail is held at the rail
    EXPECT(pinnedLeakageDeck(cell, typical, 0, 0, 1, body, {{"level_sbl", 3.62}}, "/pdk").find("vhold_sbl sbl 0 3.3\n") != std::string::npos);
    EXPECT(pinnedLeakageDeck(cell, typical, 0, 0, 0, body, {{"level_sbl", -0.37}}, "/pdk").find("vhold_sbl sbl 0 0\n") != std::string::npos);

    // Liberty says how the states were taken
    CellFigures figures;
    figures.cell = &cell;
    figures.area = 172.97;
    figures.capRise = {{"D", 0.006}, {"CLK", 0.006}};
    figures.capFall = figures.capRise;
    figures.leakage = {{"D & CLK & Q", 700.0}, {"!D & CLK & Q", 500.0}};
    figures.unsolved = {"!D & !CLK & !Q", "D & CLK & !Q"};
    const std::string text = libertyText("ixw_slow", typical, table.slews, {figures});
    EXPECT(text.find("held where a write leaves them") != std::string::npos);
    EXPECT(text.find("cell_leakage_power : 600 ;") != std::string::npos);
    // A state with no DC point is named, not given a figure
    EXPECT(text.find("No leakage is given for !D & !CLK & !Q, D & CLK & !Q:") != std::string::npos);
    EXPECT(text.find("when : \"!D & !CLK & !Q\"") == std::string::npos);
}

CASE(decks_start_without_a_shunt)
{
    const Table table = parsed(flop + "  dynamic\n");
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_shunt";
    std::filesystem::remove_all(folder);
    clockRow(cell, typical, 0.25, {0.005}, false, "/n.spice", folder + "/clock", "/pdk", fakeSession);
    const std::string clock = readFile(sessionFolder(folder, "clock") + "/circuit.sp");
    const std::string write = writeStateDeck(cell, typical, 0, 1, 1, "/n.spice", "/pdk");
    const std::string trial = trialDeck(cell, typical, {"high", 1, 0, 0, 2.5, 0.1}, 0.3, cell.constraints, 0.005, "/n.spice", "/pdk");
    const std::string leakage = flopLeakageDeck(cell, typical, 1, 0, 0, "/n.spice", "/pdk");
    for (const std::string* deck : {&clock, &write, &trial, &leakage}) EXPECT(deck->find("rshunt") == std::string::npos);
    // Clock-to-Q and the writes of hold states ramp the supply up
    for (const std::string* deck : {&clock, &write}) {
        EXPECT(deck->find("vvdd vdd 0 pwl(0 0 5e-10 3.3)") != std::string::npos);
        EXPECT(deck->find(".nodeset") == std::string::npos);
    }
    // A trial and a DC point start from node sets of the state before the trial
    for (const std::string* deck : {&trial, &leakage}) EXPECT(deck->find("vvdd vdd 0 3.3\n") != std::string::npos);
    EXPECT(trial.find(".nodeset v(xdut.sb)=0") != std::string::npos);
    EXPECT(leakage.find(".nodeset v(xdut.sb)=0") != std::string::npos);
    std::filesystem::remove_all(folder);
}

CASE(nodesets_give_the_levels_of_a_state)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string lines = nodesets(cell, 3.3, 0, 0, 1, "xdut.");
    EXPECT(lines.find(".nodeset v(xdut.ma)=0") != std::string::npos);
    EXPECT(lines.find(".nodeset v(xdut.sb)=3.3") != std::string::npos);
}

CASE(clock_rows_measure_each_edge)
{
    // The row's first point runs the clock's own cycle before the measured edges
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_edges";
    std::filesystem::remove_all(folder);
    const auto points = clockRow(cell, typical, 0.25, {0.005, 0.2}, true, "/n.spice", folder + "/clock", "/pdk", fakeSession);
    const std::string log = readFile(sessionFolder(folder, "clock") + "/session.log");
    const std::string first = log.substr(0, log.find("echo slew 0.25 ns, load 0.2 pF")), second = log.substr(first.size());
    for (const auto& name : clockMeasures(true)) EXPECT(first.find("meas tran " + name + " ") != std::string::npos);
    EXPECT(first.find("delay_rise trig v(clk) val=1.65 rise=3 targ v(q) val=1.65 rise=1 td=") != std::string::npos);
    EXPECT(first.find("delay_fall trig v(clk) val=1.65 rise=4 targ v(q) val=1.65 fall=last") != std::string::npos);
    for (const auto& name : clockMeasures()) EXPECT(second.find("meas tran " + name + " ") != std::string::npos);
    EXPECT(second.find("delay_rise trig v(clk) val=1.65 rise=2 targ v(q) val=1.65 rise=1 td=") != std::string::npos);
    EXPECT(second.find("delay_fall trig v(clk) val=1.65 rise=3 targ v(q) val=1.65 fall=last") != std::string::npos);
    EXPECT(second.find("charge_clock_rise") == std::string::npos && points.back().count("charge_in_data_fall"));
    // A heavy load takes four times the step of a light one
    EXPECT(first.find(" 0 1.25e-11\n") != std::string::npos && second.find(" 0 5e-11\n") != std::string::npos);
    std::filesystem::remove_all(folder);
}

CASE(pulse_searches_judge_the_written_latch)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    Search high{"high", 0, 0, 0, 2.5, 0.1};
    high.nodes = true;
    high.expected = judgedNodes(cell, high);
    EXPECT(high.expected.size() == 2 && high.expected.at("sB") == 0 && std::isnan(high.expected.at("sBL")));
    Search low{"low", 1, 0, 0, 2.5, 0.1};
    low.expected = judgedNodes(cell, low);
    EXPECT(low.expected.size() == 2 && low.expected.at("mA") == 1 && low.expected.at("mB") == 0);
    EXPECT_THROW(judgedNodes(cell, {"setup", 0, 0, 0, 2.0, -0.5}), InputError, "only a pulse search");

    // The nodes are read 20 ns after the closing edge, the output after the next edge
    const std::string deck = trialDeck(cell, typical, high, 0.4, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(deck.find(".meas tran level_sbl find v(xdut.sbl) at=") != std::string::npos);
    EXPECT(deck.find(".meas tran node_sbl param='level_sbl/3.3'") != std::string::npos);
    EXPECT(deck.find("find v(xdut.sbl) at=3.0816666") != std::string::npos);
    EXPECT(deck.find(" 0 1e-10\n") != std::string::npos);
    // Judged on the output, the trial ends soon after the pulse
    const std::string plain = trialDeck(cell, typical, {"high", 0, 0, 0, 2.5, 0.1}, 0.4, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(plain.find("level_") == std::string::npos && plain.find(" 0 1e-10\n") != std::string::npos);
}

CASE(node_band_is_ten_percent_of_the_supply)
{
    Search search{"high", 1, 0, 0, 2.5, 0.1};
    search.nodes = true;
    search.expected = {{"sB", 1.0}, {"sBL", 0.45}};
    EXPECT(trialPassed({{"stored", 1.0}, {"node_sb", 0.91}, {"node_sbl", 0.549}}, search));
    EXPECT(trialPassed({{"stored", 1.0}, {"node_sb", 1.0}, {"node_sbl", 0.351}}, search));
    EXPECT(!trialPassed({{"stored", 1.0}, {"node_sb", 0.899}, {"node_sbl", 0.45}}, search));
    EXPECT(!trialPassed({{"stored", 1.0}, {"node_sb", 1.0}, {"node_sbl", 0.551}}, search));
    EXPECT(!trialPassed({{"stored", 1.0}, {"node_sb", 1.0}, {"node_sbl", 0.349}}, search));
    // The output must be right after the next edge as well
    EXPECT(!trialPassed({{"stored", 0.2}, {"node_sb", 1.0}, {"node_sbl", 0.45}}, search));
    EXPECT_THROW(trialPassed({{"stored", 1.0}, {"node_sb", 1.0}}, search), InputError, "no level of node sBL");
}

CASE(longer_pulse_over_levels_and_criteria_in_both_orders)
{
    struct Limit {
        const char* kind;
        int data;
        bool nodes;
        double pass;
    };
    const std::vector<Limit> limits = {{"low", 0, false, 0.30}, {"low", 0, true, 0.62}, {"low", 1, false, 0.21}, {"low", 1, true, 0.55},
                                       {"high", 0, false, 0.20}, {"high", 0, true, 0.95}, {"high", 1, false, 0.27}, {"high", 1, true, 0.40}};
    for (bool reversed : {false, true}) {
        std::vector<Search> searches;
        for (std::size_t k = 0; k < limits.size(); ++k) {
            const Limit& one = limits[reversed ? limits.size() - 1 - k : k];
            Search search{one.kind, one.data, 0, 0, one.pass, 0.1};
            search.nodes = one.nodes;
            searches.push_back(search);
        }
        FlopFigures figures;
        statePulses(searches, 1, figures);
        EXPECT_NEAR(figures.pulseHigh[0], 0.95, 1e-12);
        EXPECT_NEAR(figures.pulseLow[0], 0.62, 1e-12);
    }
}

CASE(node_search_stops_just_above_the_settled_band)
{
    // The stand-in's passed node is within the band from 2.5 * 2 / 3 ns on,
    // its output from 0.2 ns on. Both searches share one session.
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_nodes";
    std::vector<Search> searches;
    for (bool onNodes : {false, true}) {
        Search search{"high", 1, 0, 0, 2.5, 0.1};
        search.nodes = onNodes;
        if (onNodes) search.expected = judgedNodes(cell, search);
        searches.push_back(search);
    }
    runSearches(searches, cell, typical, cell.constraints, 0.005, "/n.spice", folder, "/pdk", 2, fakeSession);
    const double limit = 2.5 * 2 / 3;
    EXPECT_NEAR(searches[1].expected.at("sBL"), 0.5, 1e-9);
    EXPECT(searches[1].pass >= limit && searches[1].pass <= limit + pulseStep + 1e-9);
    EXPECT(searches[1].fail < limit && searches[1].fail >= limit - pulseStep - 1e-9);
    EXPECT(searches[0].pass >= 0.2 && searches[0].pass <= 0.2 + pulseStep + 1e-9);
    // Just short of the stated pulse the node is out of its band
    const double shortOf = searches[1].pass - pulseStep;
    EXPECT(!trialPassed({{"stored", 1.0}, {"node_sb", 1.0}, {"node_sbl", 0.5 + 0.3 * (1 - shortOf / 2.5)}}, searches[1]));
    const std::string log = readFile(sessionFolder(folder, "trials1") + "/session.log");
    EXPECT(log.find("echo group high1_0_0") != std::string::npos);
    std::filesystem::remove_all(folder);
}

CASE(broken_sessions_fail_the_search)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"ixw_case_garbled", "garbled result line 'level_sbl = 0.5.1'"},
        {"ixw_case_silent", "step 3: the measure final0 is missing or failed"},
        {"ixw_case_dies", "ngspice ended during step 3 (exit status 3)"}};
    for (const auto& [name, message] : cases) {
        std::string text = flop;
        text.replace(text.find("ixw_case_flop"), 13, name);
        const Table table = parsed(text);
        const CellEntry& cell = table.cell(name);
        const std::string folder = std::filesystem::temp_directory_path() / ("ixw_char_" + name);
        Search search{"high", 1, 0, 0, 2.5, 0.1};
        search.nodes = true;
        search.expected = judgedNodes(cell, search);
        std::vector<Search> searches = {search};
        EXPECT_THROW(runSearches(searches, cell, typical, cell.constraints, 0.005, "/n.spice", folder, "/pdk", 2, fakeSession), InputError, message);
        std::filesystem::remove_all(folder);
    }
}

CASE(figures_grow_towards_the_failing_side)
{
    Search setup{"setup", 1, 0, 0, 2.0, -0.5, 0.5};
    // 10 % of growth is the bound, and its logarithm is zero there
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"delay", 0.55e-9}}, setup), 0.0, 1e-9);
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"delay", 0.6e-9}}, setup), std::log(2.0), 1e-9);
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"delay", 0.525e-9}}, setup), std::log(0.5), 1e-9);
    // Past a factor of 8 either side of the bound the figure says no more than the verdict
    EXPECT(std::isnan(trialFigure({{"stored", 1.0}, {"delay", 0.5e-9}}, setup)));
    EXPECT(std::isfinite(trialFigure({{"stored", 1.0}, {"delay", 0.5063e-9}}, setup)));
    EXPECT(std::isnan(trialFigure({{"stored", 1.0}, {"delay", 0.5062e-9}}, setup)));
    EXPECT(std::isfinite(trialFigure({{"stored", 0.0}, {"delay", 0.899e-9}}, setup)));
    EXPECT(std::isnan(trialFigure({{"stored", 0.0}, {"delay", 0.901e-9}}, setup)));
    // No figure where the output never moved, or where a failure looks like a pass
    EXPECT(std::isnan(trialFigure({{"stored", 0.0}}, setup)));
    EXPECT(std::isnan(trialFigure({{"stored", 0.0}, {"delay", 0.52e-9}}, setup)));
    EXPECT(trialFigure({{"stored", 0.0}, {"delay", 0.6e-9}}, setup) > 0);

    // The worst judged node, in both orders
    Search high{"high", 1, 0, 0, 2.5, 0.1};
    high.nodes = true;
    high.expected = {{"sB", 1.0}, {"sBL", 0.45}};
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"node_sb", 0.95}, {"node_sbl", 0.47}}, high), std::log(0.5), 1e-9);
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"node_sb", 0.98}, {"node_sbl", 0.40}}, high), std::log(0.5), 1e-9);
    EXPECT_NEAR(trialFigure({{"stored", 1.0}, {"node_sb", 0.8}, {"node_sbl", 0.45}}, high), std::log(2.0), 1e-9);
    EXPECT_THROW(trialFigure({{"stored", 1.0}, {"node_sb", 1.0}}, high), InputError, "no level of node sBL");
}

CASE(rows_run_each_load_in_one_session)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_row";
    const auto points = clockRow(cell, typical, 0.25, cell.loads, true, "/n.spice", folder + "/clock", "/pdk", fakeSession);
    EXPECT(points.size() == cell.loads.size());
    EXPECT_NEAR(points.back().at("delay_rise"), 2.5e-10, 1e-22);
    EXPECT(points.front().count("charge_clock_rise") && !points.back().count("charge_clock_rise"));
    const std::string log = readFile(sessionFolder(folder, "clock") + "/session.log");
    EXPECT(log.find("alter cload 2e-13") != std::string::npos && log.find("alter @vclk[pwl] = [ 0 0 ") != std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST_MAIN
