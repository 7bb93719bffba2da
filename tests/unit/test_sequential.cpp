// ---------------------------------------------------------------------------
// test_sequential.cpp -- ixw-char's flip-flop decks and searches
// ---------------------------------------------------------------------------
#include <filesystem>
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
    "  keep mA m\n  keep mB !m\n  keep sB q\n  keep clkn !CLK\n  keep Q q\n";

Table parsed(const std::string& text)
{
    std::istringstream in(text);
    return parseTable(in, "case");
}

const Corner typical{"typ_3p30V_25C", "tt", 3.3, 25};

}  // namespace

CASE(flop_entries_read_and_garbled_ones_fail)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    EXPECT(cell.hasFlop && cell.flop.clock == "CLK" && cell.flop.data == "D");
    EXPECT(cell.constraints.size() == 3 && cell.keeps.size() == 5);
    EXPECT_THROW(parsed(flop + "  keep mC x\n"), InputError, "expected 'keep NODE LEVEL'");
    EXPECT_THROW(parsed(flop + "  arc D Q positive_unate\n"), InputError, "follow from its flop line");
    EXPECT_THROW(parsed(flop + "  constraint_slews_ns 0.05\n"), InputError, "at least 2 points");
    EXPECT_THROW(parsed(flop + "  flop IQ D\n"), InputError, "expected 'flop STATE DATA CLOCK'");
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
    Search search{"setup", 1, 0, 0, 2.0, -0.5, 0.5, false};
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
    // The stand-in stores from 0.3 ns on, but pushes clock-to-Q out by
    // 20 % below 0.4 ns, so the limit at 10 % push-out is 0.4 ns.
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_char_search";
    std::vector<Search> searches = {{"setup", 1, 0, 0, 2.0, -0.5, 0, false}};
    runSearches(searches, cell, typical, cell.constraints, 0.005, "/n.spice", folder, "/pdk", 2, IXW_SOURCE_DIR "/tests/unit/fake_ngspice.sh");
    EXPECT_NEAR(searches[0].reference, 0.5, 1e-12);
    EXPECT(searches[0].pass > 0.4 && searches[0].pass <= 0.4 + 2.5 / 256 + 1e-9);
    EXPECT(searches[0].fail <= 0.4);
    std::filesystem::remove_all(folder);
}

CASE(trial_decks_measure_the_stored_level)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const Search setup{"setup", 0, 1, 2, 2.0, -0.5, 0, false};
    const std::string deck = trialDeck(cell, typical, setup, 0.3, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(deck.find("setup trial at 0.3 ns") != std::string::npos);
    EXPECT(deck.find("targ v(q) val=1.65 fall=1") != std::string::npos);
    EXPECT(deck.find(".meas tran stored param='final/3.3'") != std::string::npos);
    // The data edge sits the setup before the second clock edge
    const std::string hold = trialDeck(cell, typical, {"hold", 1, 0, 0, 1.0, -1.0, 0, false}, -0.2, cell.constraints, 0.005, "/n.spice", "/pdk");
    EXPECT(hold.find("targ v(q) val=1.65 rise=1") != std::string::npos);
    EXPECT_THROW(trialDeck(cell, typical, {"recovery", 1, 0, 0, 1.0, -1.0, 0, false}, 0, cell.constraints, 0.005, "/n", "/pdk"), InputError,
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

CASE(dynamic_flops_and_their_lost_states)
{
    EXPECT(parsed(flop + "  dynamic\n").cell("ixw_case_flop").dynamic);
    EXPECT_THROW(parsed(flop + "  dynamic yes\n"), InputError, "takes no value");
    EXPECT_THROW(parsed("slews_ns 0.04 0.1 0.25 0.6 1.5\ncell ixw_case_tie\n  ports HI VDD VSS\n  output HI 1\n  dynamic\n"), InputError,
                 "only a flop can be dynamic");

    // A state whose operating point lost the bit is named, not given a figure
    const Table table = parsed(flop + "  dynamic\n");
    CellFigures figures;
    figures.cell = &table.cell("ixw_case_flop");
    figures.area = 172.97;
    figures.capRise = {{"D", 0.006}, {"CLK", 0.006}};
    figures.capFall = figures.capRise;
    figures.leakage = {{"D & CLK & Q", 700.0}};
    figures.lost = {"!D & !CLK & !Q", "D & !CLK & Q"};
    const std::string text = libertyText("ixw_slow", typical, table.slews, {figures});
    EXPECT(text.find("No leakage is given for !D & !CLK & !Q, D & !CLK & Q:") != std::string::npos);
    EXPECT(text.find("cell_leakage_power : 700 ;") != std::string::npos);
    EXPECT(text.find("when : \"!D & !CLK & !Q\"") == std::string::npos);
}

CASE(only_dynamic_flops_get_the_shunt)
{
    const Table plain = parsed(flop);
    const Table dynamic = parsed(flop + "  dynamic\n");
    const std::string without = clockDeck(plain.cell("ixw_case_flop"), typical, 0.25, 0.02, "/n.spice", "/pdk");
    const std::string with = clockDeck(dynamic.cell("ixw_case_flop"), typical, 0.25, 0.02, "/n.spice", "/pdk");
    EXPECT(without.find("rshunt") == std::string::npos);
    EXPECT(with.find(".option rshunt=1e15") != std::string::npos);
}

CASE(nodesets_start_the_transients_in_a_state)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string lines = nodesets(cell, 3.3, 0, 0, 1);
    EXPECT(lines.find(".nodeset v(xdut.ma)=0") != std::string::npos);
    EXPECT(lines.find(".nodeset v(xdut.sb)=3.3") != std::string::npos);
    EXPECT(clockDeck(cell, typical, 0.25, 0.02, "/n.spice", "/pdk").find(".nodeset v(xdut.sb)=0") != std::string::npos);
}

CASE(clock_deck_measures_each_edge)
{
    const Table table = parsed(flop);
    const CellEntry& cell = table.cell("ixw_case_flop");
    const std::string deck = clockDeck(cell, typical, 0.25, 0.02, "/n.spice", "/pdk");
    for (const auto& name : clockMeasures()) EXPECT(deck.find(".meas tran " + name + " ") != std::string::npos);
    EXPECT(deck.find("delay_rise trig v(clk) val=1.65 rise=3 targ v(q) val=1.65 rise=1") != std::string::npos);
    EXPECT(deck.find("delay_fall trig v(clk) val=1.65 rise=4 targ v(q) val=1.65 fall=last") != std::string::npos);
}

TEST_MAIN
