// ---------------------------------------------------------------------------
// test_strike.cpp -- ixw-strike's search, judgement, inputs and charge
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "char/spice.hpp"
#include "char/strike.hpp"
#include "check.hpp"

using namespace ixw::character;

namespace {

const std::string source = IXW_SOURCE_DIR;

const Table& library()
{
    static const Table table = readTable(source + "/cells/ixw_char.txt");
    return table;
}

const std::string figureLines = "tau_rise_ps 20\ntau_fall_ps 200\nceiling_fc 1200\nfloor_fc 5\nresolution 0.05\nwindow_ns 20\nband 0.1\nhold_us 800\n";

StrikeStudy study(const std::string& text, const Table& table = library())
{
    std::istringstream in(text);
    return parseStrikes(in, "case.txt", table);
}

StrikeStudy standard() { return study(figureLines + "strike qn_0 ixw_dff_fb qn 0\n"); }

// The bit is lost at and above the threshold
ChargeAnswer against(double threshold, const StrikeStudy& strikes = standard())
{
    return searchCharge(strikes, [&](double charge) { return charge >= threshold; });
}

void answersThreshold(double threshold)
{
    const StrikeStudy strikes = standard();
    const ChargeAnswer answer = against(threshold, strikes);
    EXPECT(answer.upset && !answer.floorLost);
    EXPECT(answer.charge >= threshold && answer.charge <= threshold * 1.05);
    EXPECT(static_cast<int>(answer.trials.size()) <= trialBound(strikes));
    for (const ChargeTrial& trial : answer.trials) EXPECT(trial.lost == (trial.charge >= threshold));
}

}  // namespace

// ---------------------------------------------------------------------------
// Search
// ---------------------------------------------------------------------------
CASE(bound_is_within_the_limit)
{
    // A trial at the ceiling, 8 doublings from 5 fC, 4 halvings of ln 2
    EXPECT(trialBound(standard()) == 13);
    EXPECT(trialBound(standard()) <= StrikeTrialLimit);
}

CASE(threshold_just_below_the_ceiling)
{
    answersThreshold(1190);
    EXPECT(against(1190).trials.front().charge == 1200);
}

CASE(threshold_at_the_ceiling)
{
    const ChargeAnswer answer = against(1200);
    EXPECT(answer.upset && answer.charge == 1200);
}

CASE(threshold_just_above_the_ceiling)
{
    const ChargeAnswer answer = against(1210);
    EXPECT(!answer.upset && !answer.floorLost);
    EXPECT(answer.charge == 1200);
    EXPECT(answer.trials.size() == 1 && !answer.trials.front().lost);
}

CASE(threshold_below_the_floor)
{
    for (double threshold : {3.0, 5.0}) {
        const ChargeAnswer answer = against(threshold);
        EXPECT(answer.upset && answer.floorLost);
        EXPECT(answer.charge == 5);
        EXPECT(answer.trials.size() == 2);
    }
}

CASE(thresholds_between)
{
    for (double threshold : {5.1, 7.3, 37.0, 250.1, 640.0, 641.0}) answersThreshold(threshold);
}

CASE(search_stops_at_the_trial_limit)
{
    StrikeStudy fine = standard();
    fine.floor = 1e-9;
    fine.resolution = 1e-9;
    int trials = 0;
    EXPECT_THROW(searchCharge(fine, [&](double charge) { return ++trials, charge >= 400; }), InputError, "within 24 trials");
    EXPECT(trials == StrikeTrialLimit);
}

// A seed at, below and above the threshold, and past the ceiling
CASE(seeded_search_brackets_in_two_trials)
{
    const StrikeStudy strikes = standard();
    const ChargeAnswer answer = searchCharge(strikes, [](double charge) { return charge >= 100; }, 102);
    EXPECT(answer.upset && answer.charge == 102 && answer.trials.size() == 2);
    EXPECT(answer.trials[0].lost && !answer.trials[1].lost);
}

CASE(seeded_search_from_stale_seeds)
{
    const StrikeStudy strikes = standard();
    for (double seed : {20.0, 99.0, 101.0, 400.0, 1100.0}) {
        const ChargeAnswer answer = searchCharge(strikes, [](double charge) { return charge >= 100; }, seed);
        EXPECT(answer.upset && !answer.floorLost);
        EXPECT(answer.charge >= 100 && answer.charge <= 105);
        for (const ChargeTrial& trial : answer.trials) EXPECT(trial.lost == (trial.charge >= 100));
    }
}

CASE(seeded_search_at_the_ends)
{
    const StrikeStudy strikes = standard();
    auto at = [&](double threshold, double seed) { return searchCharge(strikes, [&](double charge) { return charge >= threshold; }, seed); };

    // Kept to the ceiling: a seed below it climbs, one at it takes one trial
    const ChargeAnswer climbed = at(1210, 900);
    EXPECT(!climbed.upset && climbed.charge == 1200 && climbed.trials.back().charge == 1200);
    EXPECT(at(1210, 1200).trials.size() == 1);

    // Lost at the floor, from a seed at it and from one above it
    for (double seed : {5.0, 40.0}) {
        const ChargeAnswer floored = at(4, seed);
        EXPECT(floored.upset && floored.floorLost && floored.charge == 5);
    }

    // Just past the ceiling from a seed just under it
    const ChargeAnswer past = at(1199, 1190);
    EXPECT(past.upset && past.charge == 1200);
}

CASE(least_charge_in_both_orders)
{
    EXPECT(leastCharge({350, 120}) == 1);
    EXPECT(leastCharge({120, 350}) == 0);
    EXPECT(leastCharge({1200, 80, 1200}) == 1);
    EXPECT(leastCharge({80, 80}) == 0);
    EXPECT_THROW(leastCharge({}), InputError, "no charge");
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------
CASE(charge_within_one_percent)
{
    EXPECT(chargeAgrees(1.0099e-12, 1e-12));
    EXPECT(!chargeAgrees(1.0101e-12, 1e-12));
    EXPECT(chargeAgrees(0.9901e-12, 1e-12));
    EXPECT(!chargeAgrees(0.9899e-12, 1e-12));
    EXPECT(chargeAgrees(-1.0099e-12, -1e-12));
    EXPECT(!chargeAgrees(-1.0101e-12, -1e-12));
    EXPECT(!chargeAgrees(-1e-12, 1e-12));
}

CASE(bit_judged_on_the_band)
{
    const std::map<std::string, int> levels = {{"q", 0}, {"sb", 1}};
    EXPECT(!bitLost({{"q", 0.329}, {"sb", 2.971}}, levels, 3.3, 0.1));
    EXPECT(bitLost({{"q", 0.331}, {"sb", 2.971}}, levels, 3.3, 0.1));
    EXPECT(bitLost({{"q", 0.329}, {"sb", 2.969}}, levels, 3.3, 0.1));
    // Past its own rail a node is on its side
    EXPECT(!bitLost({{"q", -0.331}, {"sb", 3.631}}, levels, 3.3, 0.1));
    EXPECT_THROW(bitLost({{"q", 0.0}}, levels, 3.3, 0.1), InputError, "no level of node sb");
    EXPECT_THROW(bitLost({{"q", 0.0}, {"sb", NAN}}, levels, 3.3, 0.1), InputError, "no level of node sb");
}

CASE(trial_judged_kept_moved_or_flipped)
{
    const std::map<std::string, int> levels = {{"q", 0}, {"sa", 1}};
    EXPECT(judge({{"q", 0.329}, {"sa", 2.971}}, levels, 3.3, 0.1) == Verdict::Kept);
    EXPECT(judge({{"q", 0.329}, {"sa", 2.969}}, levels, 3.3, 0.1) == Verdict::Moved);
    EXPECT(judge({{"q", 1.649}, {"sa", 1.651}}, levels, 3.3, 0.1) == Verdict::Moved);
    EXPECT(judge({{"q", 1.651}, {"sa", 3.3}}, levels, 3.3, 0.1) == Verdict::Flipped);
    EXPECT(judge({{"q", 0.0}, {"sa", 1.649}}, levels, 3.3, 0.1) == Verdict::Flipped);
}

CASE(return_time_of_a_struck_node)
{
    StrikeRun run;
    run.after["qn"] = 3.29;
    run.lowest["qn"] = -6.9;
    run.highest["qn"] = 3.3;
    run.back["qn"] = 0.98;
    EXPECT_NEAR(returnTime(run, "qn", 1, 3.3, 0.1), 0.98, 1e-12);
    run.after["qn"] = 2.96;
    EXPECT(std::isnan(returnTime(run, "qn", 1, 3.3, 0.1)));
    run.after["qn"] = 3.3;
    run.back.clear();
    EXPECT(std::isnan(returnTime(run, "qn", 1, 3.3, 0.1)));
    run.lowest["qn"] = 2.98;
    EXPECT(returnTime(run, "qn", 1, 3.3, 0.1) == 0);
    EXPECT_THROW(returnTime(run, "sb", 1, 3.3, 0.1), InputError, "no levels of node sb");
}

CASE(polarity_needs_its_drain)
{
    const std::vector<Device> devices = readDevices(subcircuitBody(source + "/tests/cases/strike_flop.spice", "ixw_dff_fb"));
    // qn: a PMOS diffusion, listed as the source, and NMOS gates only
    EXPECT(collects(devices, "qn", 0));
    EXPECT(!collects(devices, "qn", 1));
    EXPECT(collects(devices, "sb", 1));
    EXPECT(!collects(devices, "sb", 0));
    EXPECT(!collects(devices, "sa", 0) && !collects(devices, "sa", 1));
    EXPECT(collects(devices, "SB", 1));
}

// ---------------------------------------------------------------------------
// Strikes file
// ---------------------------------------------------------------------------
CASE(library_strikes_read)
{
    const StrikeStudy read = readStrikes(source + "/cells/ixw_strikes.txt", library());
    EXPECT(read.tauRise == 20 && read.tauFall == 200);
    EXPECT(read.ceiling == 1200 && read.floor == 5);
    EXPECT(read.resolution == 0.05 && read.window == 20 && read.band == 0.1);
    EXPECT(read.of("ixw_dff_fb").size() == 98 && read.of("ixw_dff_dice").size() == 34);
    EXPECT(read.of("ixw_clkdrv_x4").empty());
    const Strike& first = read.strikes.front();
    EXPECT(first.name == "ma_0" && first.cell == "ixw_dff_dice" && first.nodes == std::vector<std::string>{"mA"} && first.bit == 0);
}

CASE(pair_row_read)
{
    const StrikeStudy pair = study(figureLines + "strike sbl_sa_1 ixw_dff_fb sBL 1 sA\n");
    EXPECT((pair.strikes.front().nodes == std::vector<std::string>{"sBL", "sA"}));
    EXPECT_THROW(study(figureLines + "strike twice ixw_dff_fb sA 1 sa\n"), InputError, "case.txt:9: a pair needs two nodes");
}

CASE(strikes_file_faults)
{
    const std::string cases = source + "/tests/cases/";
    EXPECT_THROW(readStrikes(cases + "strike_garbled.txt", library()), InputError, "strike_garbled.txt:4: '1.2k' is not a positive number");
    EXPECT_THROW(readStrikes(cases + "strike_unknown_key.txt", library()), InputError, "strike_unknown_key.txt:4: unknown key ceiling_pc");
    EXPECT_THROW(readStrikes(cases + "strike_unknown_cell.txt", library()), InputError, "strike_unknown_cell.txt:11: the cell table has no cell ixw_dff_sr");
    EXPECT_THROW(readStrikes(cases + "no_such_strikes.txt", library()), InputError, "cannot read the strikes file");
}

CASE(strikes_rows_and_figures_checked)
{
    const std::string row = "strike qn_0 ixw_dff_fb qn 0\n";
    EXPECT_THROW(study(row), InputError, "case.txt: no ");
    EXPECT_THROW(study(figureLines + "band 0.2\n" + row), InputError, "case.txt:9: band is given twice");
    EXPECT_THROW(study(figureLines + "strike qn_0 ixw_dff_fb qn 2\n"), InputError, "the bit is '2', not 0 or 1");
    EXPECT_THROW(study(figureLines + "strike qn_0 ixw_dff_fb qn\n"), InputError, "expected 'strike NAME CELL NODE BIT [NODE2]'");
    EXPECT_THROW(study(figureLines + row + row), InputError, "case.txt:10: qn_0 of ixw_dff_fb is given twice");
    EXPECT_THROW(study(figureLines + "strike Qn-0 ixw_dff_fb qn 0\n"), InputError, "is not a lower-case word");
    EXPECT_THROW(study(figureLines + "strike x_1 ixw_dff_fb nowhere 1\n"), InputError, "node nowhere of ixw_dff_fb has no keep line");
    EXPECT_THROW(study(figureLines + "strike x_1 ixw_clkdrv_x4 A 1\n"), InputError, "ixw_clkdrv_x4 is no flip-flop");
    EXPECT_THROW(study(figureLines + "floor_fc_extra 1\n" + row), InputError, "unknown key floor_fc_extra");
    EXPECT_THROW(study(figureLines), InputError, "no strike rows");
    EXPECT(study(figureLines + "strike qn_0 ixw_dff_fb qn 0\nstrike qn_0 ixw_dff_dice qn 0\n").strikes.size() == 2);
}

CASE(strikes_figures_in_order)
{
    const std::string row = "strike qn_0 ixw_dff_fb qn 0\n";
    auto with = [&](const std::string& key, const std::string& value) {
        std::string text = figureLines;
        const auto at = text.find(key + " ");
        text.replace(at, text.find('\n', at) - at, key + " " + value);
        return text + row;
    };
    EXPECT_THROW(study(with("tau_rise_ps", "200")), InputError, "tau_rise_ps must be shorter than tau_fall_ps");
    EXPECT_THROW(study(with("floor_fc", "1200")), InputError, "floor_fc must be below ceiling_fc");
    EXPECT_THROW(study(with("band", "0.5")), InputError, "band must be under half the supply");
    EXPECT_THROW(study(with("band", "-0.1")), InputError, "'-0.1' is not a positive number");
    EXPECT_THROW(study(with("resolution", "0.00001")), InputError, "more than 24");
    EXPECT(study(with("resolution", "0.001")).resolution == 0.001);
}

// ---------------------------------------------------------------------------
// Trials
// ---------------------------------------------------------------------------
CASE(plan_levels_from_keep_lines)
{
    const CellEntry& cell = library().cell("ixw_dff_fb");
    const StrikePlan zero = strikePlan(cell, {"qn_0", "ixw_dff_fb", {"qn"}, 0});
    EXPECT((zero.struck == std::map<std::string, int>{{"qn", 1}}));
    EXPECT((zero.judged == std::map<std::string, int>{{"q", 0}, {"sa", 1}, {"sb", 0}, {"sc", 1}, {"sq", 0}}));
    EXPECT(zero.phase == 1);
    const StrikePlan one = strikePlan(cell, {"pair_1", "ixw_dff_fb", {"sBL", "sA"}, 1});
    EXPECT((one.struck == std::map<std::string, int>{{"sbl", 1}, {"sa", 0}}));
    EXPECT((one.judged == std::map<std::string, int>{{"q", 1}, {"sa", 0}, {"sb", 1}, {"sc", 0}, {"sq", 1}}));

    // The master holds the bit with CLK high, and Q shows it through the open slave
    const StrikePlan master = strikePlan(cell, {"ma_1", "ixw_dff_fb", {"mA", "mC"}, 1});
    EXPECT(master.phase == 0);
    EXPECT((master.struck == std::map<std::string, int>{{"ma", 1}, {"mc", 1}}));
    EXPECT((master.judged == std::map<std::string, int>{{"q", 1}, {"ma", 1}, {"mb", 0}, {"mc", 1}, {"mq", 0}}));
    EXPECT_THROW(strikePlan(cell, {"split_1", "ixw_dff_fb", {"sBL", "mA"}, 1}), InputError, "joins nodes of two latches");
    EXPECT_THROW(strikePlan(cell, {"clock_1", "ixw_dff_fb", {"clkn"}, 1}), InputError, "belongs to no latch");
}

CASE(timeline_of_a_trial)
{
    for (int bit : {0, 1}) {
        // Slave: written at the rising edge, struck after the falling one
        const StrikeTimeline slave = strikeTimeline(bit, 1, 20);
        EXPECT(slave.clock.start == 0 && slave.clock.edges.size() == 2);
        EXPECT(slave.data.start == bit && slave.data.edges.size() == 1);
        const double fall = slave.clock.edges[1];
        EXPECT(slave.data.edges[0] > fall && slave.strike > slave.data.edges[0] + slave.ramp);
        EXPECT_NEAR(slave.end - slave.strike, 20, 1e-12);

        // Master: struck after the rising edge, judged before the falling one
        const StrikeTimeline master = strikeTimeline(bit, 0, 20);
        const double rise = master.clock.edges[0];
        EXPECT(master.data.edges[0] > rise && master.strike > master.data.edges[0] + master.ramp);
        EXPECT(master.clock.edges[1] > master.end + StopMargin);
        EXPECT_NEAR(master.end - master.strike, 20, 1e-12);
    }
}

CASE(amplitude_of_the_double_exponential)
{
    EXPECT_NEAR(strikeAmplitude(standard(), 1200), 1.2e-12 / 180e-12, 1e-12);
}

CASE(circuit_holds_sources_and_pacer)
{
    const CellEntry& cell = library().cell("ixw_dff_fb");
    const std::string circuit = strikeCircuit(cell, standard(), "header.spice", "X0 qn sb vdd vdd sg13_hv_pmos\n", 3.3, {"qn", "sb"});
    for (const char* line : {"istrike_qn 0 strike_qn exp(0 0 1.5e-08 2e-11 1.5e-08 2e-10)\n", "vsense_qn strike_qn qn 0\n", "vsense_sb strike_sb sb 0\n",
                             "vd d 0 pwl(", "vclk clk 0 pwl(", "X0 qn sb vdd vdd sg13_hv_pmos\n", " 1.62e-08 0"})
        EXPECT(circuit.find(line) != std::string::npos);
    EXPECT(circuit.find("1.624e-08") == std::string::npos);
    EXPECT(circuit.find("bforce") == std::string::npos);

    // An end-point source that carries nothing until a trial enables it
    const std::string held = strikeCircuit(cell, standard(), "header.spice", "X0 qn sbl vdd vdd sg13_hv_pmos\n", 3.3, {"qn"}, {"sbl"});
    for (const char* line : {"vforce_sbl force_sbl 0 pwl(0 0 1 0)\n", "vtarget_sbl target_sbl 0 0\n", "bforce_sbl sbl 0 i=(v(sbl)-v(target_sbl))*0.001*v(force_sbl)\n"})
        EXPECT(held.find(line) != std::string::npos);
}

// ---------------------------------------------------------------------------
// One trial in ngspice against the closed form
// ---------------------------------------------------------------------------
namespace {

const std::string caseTable =
    "slews_ns 0.04 0.1 0.25 0.6 1.5\n"
    "cell ixw_case_flop\n  ports D CLK Q VDD VSS\n  input D\n  input CLK\n  output Q IQ\n  flop IQ D CLK\n"
    "  loads_pf 0.005 0.02 0.05 0.1 0.2\n  constraint_slews_ns 0.05 0.25 1.0\n"
    "  keep mA m\n  keep sA !q\n  keep sB q\n  keep sC !q\n  keep sQ q\n  keep qn !q\n  keep Q q\n"
    "  written low mA\n  written high sA sB sC sQ\n";

// The integral of I0 (exp(-t/tf) - exp(-t/tr)) over the window
double closedCharge(double charge, const StrikeStudy& strikes)
{
    const double rise = strikes.tauRise * 1e-12, fall = strikes.tauFall * 1e-12, window = strikes.window * 1e-9;
    const double amplitude = charge * 1e-15 / (fall - rise);
    return amplitude * (fall * (1 - std::exp(-window / fall)) - rise * (1 - std::exp(-window / rise)));
}

// Return time of the stand-in's qn, a resistor R to its rail and C to
// ground: the deviation is the double exponential through a low pass of
// RC, and the node is back once the deviation stays under the band
double closedReturn(double charge, const StrikeStudy& strikes, double resistance, double capacitance, double band)
{
    const double rise = strikes.tauRise * 1e-12, fall = strikes.tauFall * 1e-12, rc = resistance * capacitance;
    const double amplitude = charge * 1e-15 / (fall - rise);
    auto deviation = [&](double t) {
        auto term = [&](double tau) { return (std::exp(-t / tau) - std::exp(-t / rc)) / (1 / rc - 1 / tau); };
        return amplitude / capacitance * (term(fall) - term(rise));
    };
    const double window = strikes.window * 1e-9, step = 1e-13;
    double last = NAN;
    bool outside = std::fabs(deviation(0)) > band;
    for (double t = step; t <= window; t += step) {
        const bool now = std::fabs(deviation(t)) > band;
        if (outside && !now) last = t;
        outside = now;
    }
    return last * 1e9;
}

int ngspiceTrial(const std::string& root, const std::string& work)
{
    const char* pdkRoot = std::getenv("PDK_ROOT");
    if (!pdkRoot || !*pdkRoot) {
        std::cerr << "test_strike: PDK_ROOT is not set\n";
        return 1;
    }
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    std::ofstream(work + "/header.spice") << "* resistors and capacitors only\n.temp 25\n";

    std::istringstream tableText(caseTable);
    const Table table = parseTable(tableText, "case table");
    const CellEntry& cell = table.cell("ixw_case_flop");
    const StrikeStudy strikes = study(figureLines + "strike qn_0 ixw_case_flop qn 0\nstrike qn_1 ixw_case_flop qn 1\n", table);
    const std::string body = subcircuitBody(root + "/tests/cases/strike_rc.spice", cell.name);
    Session session(work + "/session", strikeCircuit(cell, strikes, work + "/header.spice", body, 3.3, {"qn"}), spiceInit(pdkRoot));

    // Discharged from high, then charged, in one session
    int misses = 0;
    for (const auto& [row, charge] : {std::pair<std::size_t, double>{0, 50}, {1, 500}}) {
        const StrikePlan plan = strikePlan(cell, strikes.strikes[row]);
        const StrikeRun run = runStrike(session, cell, strikes, 3.3, {"qn"}, {}, plan, charge, plan.name + " at " + number(charge) + " fC");
        const double closed = (plan.struck.at("qn") ? -1 : 1) * closedCharge(charge, strikes), injected = run.injected.at("qn");
        std::cout << plan.name << ": " << number(charge) << " fC stated, " << number(closed * 1e15) << " fC from the closed form, " << number(injected * 1e15)
                  << " fC injected\n";
        if (!chargeAgrees(injected, closed)) {
            std::cerr << "FAIL " << plan.name << ": the injected charge is not the closed form's within 1 %\n";
            ++misses;
        }
        // The stand-in ties qn high, so only the row that stores 0 returns
        if (row == 0) {
            const double closedBack = closedReturn(charge, strikes, 20e3, 20e-15, strikes.band * 3.3);
            const double back = returnTime(run, "qn", plan.struck.at("qn"), 3.3, strikes.band);
            std::cout << plan.name << ": qn back after " << number(back) << " ns, " << number(closedBack) << " ns from the closed form\n";
            if (!(std::fabs(back - closedBack) <= 0.02 * closedBack)) {
                std::cerr << "FAIL " << plan.name << ": the return time is not the closed form's within 2 %\n";
                ++misses;
            }
        }
        if (row == 0 && bitLost(run.before, plan.judged, 3.3, strikes.band)) {
            std::cerr << "FAIL the resistive flop does not hold its levels before the strike\n";
            ++misses;
        }
    }
    std::cout << (misses ? "FAILED\n" : "passed\n");
    return misses ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 4 && std::string(argv[1]) == "--ngspice") {
        try {
            return ngspiceTrial(argv[2], argv[3]);
        } catch (const std::exception& error) {
            std::cerr << "test_strike: " << error.what() << "\n";
            return 1;
        }
    }
    if (argc != 1) {
        std::cerr << "usage: test_strike [--ngspice SOURCE_DIR WORK_DIR]\n";
        return 2;
    }
    return check::run();
}

// ---------------------------------------------------------------------------
// Seeds, end points and the rows of the end of the hold and the clock
// ---------------------------------------------------------------------------
CASE(seeds_read)
{
    std::istringstream in("# last run\nseed ixw_dff_fb sa_0 typ_3p30V_25C 167 5\nseed ixw_dff_dice sa_0 typ_3p30V_25C 80\n");
    const Seeds seeds = parseSeeds(in, "seeds.txt");
    EXPECT(seeds.size() == 2);
    EXPECT(seeds.at(seedKey("ixw_dff_fb", "sa_0", "typ_3p30V_25C")).hardening == 5);
    EXPECT(seeds.at(seedKey("ixw_dff_dice", "sa_0", "typ_3p30V_25C")).charge == 80);
}

CASE(seeds_garbled)
{
    auto read = [](const std::string& text) {
        std::istringstream in(text);
        return parseSeeds(in, "seeds.txt");
    };
    EXPECT_THROW(read("seed ixw_dff_fb sa_0 typ_3p30V_25C\n"), InputError, "seeds.txt:1: expected");
    EXPECT_THROW(read("seed ixw_dff_fb sa_0 typ_3p30V_25C 1.6e\n"), InputError, "is not a positive number");
    EXPECT_THROW(read("seed ixw_dff_fb sa_0 typ_3p30V_25C -3\n"), InputError, "is not a positive number");
    EXPECT_THROW(read("seed a b c 1\nseed a b c 2\n"), InputError, "seeds.txt:2: b of a at c is given twice");
    EXPECT_THROW(read("sede a b c 1\n"), InputError, "expected");
    EXPECT_THROW(readSeeds(source + "/tests/cases/no_such_seeds.txt"), InputError, "cannot read the seeds file");
}

CASE(end_points_read)
{
    const StrikeStudy strikes = study(figureLines + "end_point typ_3p30V_25C 0.466 0.521\nstrike qn_0 ixw_dff_fb qn 0\n");
    EXPECT(strikes.endPoints.at("typ_3p30V_25C").pmosGate == 0.466 && strikes.endPoints.at("typ_3p30V_25C").nmosGate == 0.521);
    EXPECT_THROW(study(figureLines + "end_point typ_3p30V_25C 0.466\nstrike qn_0 ixw_dff_fb qn 0\n"), InputError, "expected 'end_point");
    EXPECT_THROW(study(figureLines + "end_point typ_3p30V_25C 0.466 0\nstrike qn_0 ixw_dff_fb qn 0\n"), InputError, "not a positive number");
    EXPECT_THROW(study(figureLines + "end_point t 1 1\nend_point t 1 1\nstrike qn_0 ixw_dff_fb qn 0\n"), InputError, "given twice");
    EXPECT_THROW(study(figureLines + "check ixw_dff_fb sa_9\nstrike qn_0 ixw_dff_fb qn 0\n"), InputError, "the checked row ixw_dff_fb/sa_9 is no strike row");
}

CASE(end_level_by_the_gated_device)
{
    const std::vector<Device> devices = {{"sa", "sbl", "vdd", "sg13_hv_pmos"}, {"sc", "sbr", "vss", "sg13_hv_nmos"},
                                         {"x", "both", "vdd", "sg13_hv_pmos"}, {"y", "both", "vss", "sg13_hv_nmos"}};
    const EndPoint end{0.466, 0.521};
    EXPECT(std::fabs(endLevel(devices, "sBL", 0, end, 3.3) - 2.834) < 1e-9);
    EXPECT(std::isnan(endLevel(devices, "sBL", 1, end, 3.3)));
    EXPECT(endLevel(devices, "sBR", 1, end, 3.3) == 0.521);
    EXPECT(std::isnan(endLevel(devices, "sBR", 0, end, 3.3)));
    EXPECT_THROW(endLevel(devices, "both", 0, end, 3.3), InputError, "one kind");
    EXPECT_THROW(endLevel(devices, "none", 0, end, 3.3), InputError, "one kind");
}

CASE(past_the_end_point_just_either_side)
{
    EXPECT(pastEnd(2.835, 0, 2.834) && !pastEnd(2.833, 0, 2.834));
    EXPECT(pastEnd(0.520, 1, 0.521) && !pastEnd(0.522, 1, 0.521));
    EXPECT(!pastEnd(3.3, 0, NAN) && !pastEnd(0, 1, NAN));
}

CASE(held_and_clock_rows_planned)
{
    const StrikeStudy strikes = study(figureLines + "end_point typ_3p30V_25C 0.466 0.521\n"
                                                    "held sa_1_held ixw_dff_fb sA 1\nclock clkn_0_clk1 ixw_dff_fb clkn 0 1\nclock clkp_1_clk0 ixw_dff_fb clkp 1 0\n");
    const CellEntry& cell = library().cell("ixw_dff_fb");
    const std::vector<Device> devices = {{"sa", "sbl", "vdd", "sg13_hv_pmos"}, {"sc", "sql", "vdd", "sg13_hv_pmos"},
                                         {"sb", "sbr", "vss", "sg13_hv_nmos"}, {"sq", "sqr", "vss", "sg13_hv_nmos"},
                                         {"ma", "mbl", "vdd", "sg13_hv_pmos"}, {"mc", "mql", "vdd", "sg13_hv_pmos"},
                                         {"mb", "mbr", "vss", "sg13_hv_nmos"}, {"mq", "mqr", "vss", "sg13_hv_nmos"}};
    const EndPoint& end = strikes.endPoints.at("typ_3p30V_25C");

    // Slave holding 1: B and Q high, so BR and QR high on NMOS gates drift
    StrikePlan held = strikePlan(cell, strikes.strikes[0]);
    addEndPoints(held, cell, devices, end, 3.3);
    EXPECT(held.phase == 1 && held.start == Start::Held);
    EXPECT(held.forced.size() == 2 && held.forced.at("sbr") == 0.521 && held.forced.at("sqr") == 0.521);
    EXPECT(held.ends.size() == 4 && held.ends.at("sbr").level == 1 && std::isnan(held.ends.at("sbl").at));

    // CLK high: the master holds, clkn low is raised
    StrikePlan high = strikePlan(cell, strikes.strikes[1]);
    addEndPoints(high, cell, devices, end, 3.3);
    EXPECT(high.phase == 0 && high.struck.at("clkn") == 0 && high.forced.empty() && high.ends.size() == 4);
    const StrikePlan low = strikePlan(cell, strikes.strikes[2]);
    EXPECT(low.phase == 1 && low.struck.at("clkp") == 0);

    EXPECT_THROW(study(figureLines + "clock c ixw_dff_fb clkn 0\n"), InputError, "expected 'clock NAME CELL NODE BIT CLK'");
    EXPECT_THROW(study(figureLines + "clock c ixw_dff_fb clkn 0 2\n"), InputError, "the clock level is '2'");
}

// A simulator that answers none of a trial's measures
CASE(trial_without_its_measures_fails)
{
    const std::string folder = std::filesystem::temp_directory_path() / "ixw_strike_silent";
    std::filesystem::remove_all(folder);
    const CellEntry& cell = library().cell("ixw_dff_dice");
    const StrikeStudy strikes = study(figureLines + "strike qn_0 ixw_dff_dice qn 0\n");
    Session session(folder, strikeCircuit(cell, strikes, "header.spice", "X0 qn sb vdd vdd sg13_hv_pmos\n", 3.3, {"qn"}), "",
                    source + "/tests/unit/fake_session.sh");
    const StrikePlan plan = strikePlan(cell, strikes.strikes[0]);
    EXPECT_THROW(runStrike(session, cell, strikes, 3.3, {"qn"}, {}, plan, 100, "qn_0 at 100 fC"), InputError, "the measure injected_qn is missing or failed");
}

CASE(clock_row_followed_through_the_next_edge)
{
    const StrikeStudy strikes = standard();
    Strike clock;
    clock.start = Start::Clock;
    const double hold = followedHold(strikes, clock);
    const StrikeTimeline line = strikeTimeline(0, 1, strikes.window, hold);
    EXPECT(std::fabs(line.edge - (line.end + StopMargin)) < 1e-9);
    EXPECT(followedHold(strikes, Strike{}) == 800);
}
