// ---------------------------------------------------------------------------
// test_retention.cpp -- ixw-hold's sweeps, end points and drift times
// ---------------------------------------------------------------------------
#include <cmath>
#include <sstream>

#include "char/retention.hpp"
#include "char/sequential.hpp"
#include "check.hpp"

using namespace ixw::character;

namespace {

// A sweep from 0 to 3 V in 10 mV steps with a current that is a line through
// zero at 'zero', and one driven node whose restoring current falls as the
// forced level rises
Sweep lineSweep(double slope, double zero)
{
    Sweep sweep;
    for (int k = 0; k <= 300; ++k) {
        const double v = k * 0.01;
        sweep.volts.push_back(v);
        sweep.current.push_back(slope * (zero - v));
    }
    return sweep;
}

std::vector<double> falling(const Sweep& sweep, double at, double top)
{
    // top at 0 V, zero at 'at', a straight line between
    std::vector<double> values;
    for (double v : sweep.volts) values.push_back(top * (1 - v / at));
    return values;
}

Ramp flatRamp(double farads)
{
    return {{-1.0, 4.0}, {farads, farads}};
}

std::string liberty(bool fallFirst = false)
{
    const std::string rise = "        rise_constraint (pulse_template) {\n          index_1 (\"0.05, 0.25, 1\") ;\n"
                             "          values (\"1.54819, 1.60571, 1.76172\") ;\n        }\n";
    const std::string fall = "        fall_constraint (pulse_template) {\n          index_1 (\"0.05, 0.25, 1\") ;\n"
                             "          values (\"1.5105, 1.52515, 1.75\") ;\n        }\n";
    return "library (case) {\n"
           "  cell (ixw_case_other) {\n    pin (CLK) {\n      timing () {\n        timing_type : min_pulse_width ;\n"
           "        rise_constraint (pulse_template) {\n          values (\"9.9, 9.9, 9.9\") ;\n        }\n"
           "        fall_constraint (pulse_template) {\n          values (\"9.8, 9.8, 9.8\") ;\n        }\n      }\n    }\n  }\n"
           "  cell (ixw_case_flop) {\n    pin (D) {\n      timing () {\n        timing_type : setup_rising ;\n"
           "        rise_constraint (constraint_template) {\n          values (\"0.4, 0.4\", \"0.4, 0.4\") ;\n        }\n      }\n    }\n"
           "    pin (CLK) {\n      timing () {\n        timing_type : min_pulse_width ;\n" +
           (fallFirst ? fall + rise : rise + fall) + "      }\n    }\n  }\n}\n";
}

const std::string flop =
    "slews_ns 0.04 0.1 0.25 0.6 1.5\n"
    "cell ixw_case_flop\n  ports D CLK Q VDD VSS\n  input D\n  input CLK\n  output Q IQ\n  flop IQ D CLK\n"
    "  loads_pf 0.005 0.02 0.05 0.1 0.2\n  constraint_slews_ns 0.05 0.25 1.0\n  dynamic\n"
    "  keep mA m\n  keep sA !q\n  keep sB q\n  keep sBL q\n  keep clkn !CLK\n  keep Q q\n"
    "  written low mA\n  written high sA sB\n  passed high sBL\n";

}  // namespace

CASE(columns_read_and_garbled_ones_fail)
{
    const Columns columns = readColumns(" v-sweep  i(vforce)\n 0 1e-12\n 0.01 2e-12\n\n 0.02 3e-12\n", "case");
    EXPECT(columns.names.size() == 2 && columns.rows.size() == 3);
    EXPECT(columns.column("I(VFORCE)")[2] == 3e-12);
    EXPECT_THROW(columns.column("v(sa)"), InputError, "no column v(sa)");
    EXPECT_THROW(readColumns("v-sweep i(vforce)\n0 1e-12\n0.01\n0.02 3e-12\n", "case"), InputError, "case:3: expected 2 columns");
    EXPECT_THROW(readColumns("v-sweep i(vforce)\n0 1e-12\n0.01 2e-1x\n0.02 3e-12\n", "case"), InputError, "'2e-1x' is not a number");
    EXPECT_THROW(readColumns("v-sweep i(vforce)\n0 1e-12\n", "case"), InputError, "fewer than three rows");
    EXPECT_THROW(readColumns("", "case"), InputError, "fewer than three rows");
}

CASE(pulses_come_from_the_cell_and_pin_named)
{
    const Pulses pulses = libertyPulses(liberty(), "ixw_case_flop", "CLK", "case.lib");
    EXPECT(pulses.high == 1.54819 && pulses.low == 1.5105);
    const Pulses again = libertyPulses(liberty(true), "ixw_case_flop", "CLK", "case.lib");
    EXPECT(again.high == 1.54819 && again.low == 1.5105);
    EXPECT_THROW(libertyPulses(liberty(), "ixw_case_none", "CLK", "case.lib"), InputError, "no cell ixw_case_none");
    EXPECT_THROW(libertyPulses(liberty(), "ixw_case_flop", "CK", "case.lib"), InputError, "has no pin CK");
    std::string garbled = liberty();
    garbled.replace(garbled.find("1.54819"), 7, "1.5x819");
    EXPECT_THROW(libertyPulses(garbled, "ixw_case_flop", "CLK", "case.lib"), InputError, "not a number");
    std::string cut = liberty();
    cut.erase(cut.find("        fall_constraint (pulse_template) {\n          index_1"));
    EXPECT_THROW(libertyPulses(cut, "ixw_case_flop", "CLK", "case.lib"), InputError, "lacks a rise or fall constraint");
    std::string zero = liberty();
    zero.replace(zero.find("1.5105"), 6, "0.0000");
    EXPECT_THROW(libertyPulses(zero, "ixw_case_flop", "CLK", "case.lib"), InputError, "is not positive");
}

CASE(devices_give_driven_nodes_and_pull_gates)
{
    const std::string body =
        "X1 sa sbl VDD VDD sg13_hv_pmos w=0.5u l=0.4u\n"
        "X2 sa sqr VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n"
        "X3 sb clkn sbl VDD sg13_hv_pmos w=0.5u l=0.4u\n"
        "X4 VDD sa sb VDD sg13_hv_pmos w=0.5u l=0.4u\n"
        "X5 sq sa VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n"
        "Cw1 sa sbl 1.5e-16\n";
    const std::vector<Device> devices = readDevices(body);
    EXPECT(devices.size() == 5);
    EXPECT((drivenBy(devices, "sBL") == std::set<std::string>{"sa"}));
    EXPECT((drivenBy(devices, "sa") == std::set<std::string>{"sb", "sq"}));
    EXPECT((pullGates(devices, "sa") == std::set<std::string>{"sbl", "sqr"}));
    EXPECT((pullGates(devices, "sb") == std::set<std::string>{"sa"}));
    EXPECT(drivenBy(devices, "nothing").empty());
    EXPECT_THROW(readDevices("Cw1 sa sbl 1e-16\n"), InputError, "no MOS device");
}

CASE(rest_level_in_both_directions)
{
    const Sweep sweep = lineSweep(1e-12, 2.0);
    EXPECT_NEAR(restLevel(sweep, 1.0), 2.0, 1e-9);
    EXPECT_NEAR(restLevel(sweep, 2.5), 2.0, 1e-9);
    EXPECT_NEAR(restLevel(sweep, 2.0), 2.0, 1e-9);
    // A node that never meets a zero rests at the end of the sweep
    EXPECT_NEAR(restLevel(lineSweep(1e-12, 5.0), 1.0), 3.0, 1e-9);
    EXPECT_NEAR(restLevel(lineSweep(1e-12, -1.0), 1.0), 0.0, 1e-9);
    EXPECT_THROW(restLevel(sweep, 3.5), InputError, "outside the sweep");
}

CASE(end_point_just_inside_and_just_past_the_hold_current)
{
    Sweep sweep = lineSweep(1e-12, 2.8);
    // 1 uA at 0 V falling to nothing at 2.5 V: 100 nA at 2.25 V
    sweep.restore["sa"] = falling(sweep, 2.5, 1e-6);
    EXPECT_NEAR(endPoint(sweep, 1.0, 2.8), 2.25, 1e-9);
    EXPECT_NEAR(endPoint(sweep, 1.0, 2.8, 99e-9), 2.2525, 1e-9);
    // A rest just short of the end point is never reached, one just past is
    EXPECT(std::isnan(endPoint(sweep, 1.0, 2.249)));
    EXPECT_NEAR(endPoint(sweep, 1.0, 2.251), 2.25, 1e-9);
    // Already below at the start
    EXPECT_NEAR(endPoint(sweep, 2.3, 2.8), 2.3, 1e-12);
    // Drifting away from it
    EXPECT(std::isnan(endPoint(sweep, 1.0, 0.2)));
    sweep.restore.clear();
    EXPECT_THROW(endPoint(sweep, 1.0, 2.8), InputError, "no restoring current");
}

CASE(end_point_of_the_nearer_node_in_both_orders)
{
    Sweep sweep = lineSweep(1e-12, 2.8);
    sweep.restore["sb"] = falling(sweep, 2.5, 1e-6);  // 100 nA at 2.25 V
    sweep.restore["sq"] = falling(sweep, 2.0, 1e-6);  // 100 nA at 1.80 V
    EXPECT_NEAR(endPoint(sweep, 1.0, 2.8), 1.8, 1e-9);
    std::swap(sweep.restore["sb"], sweep.restore["sq"]);
    EXPECT_NEAR(endPoint(sweep, 1.0, 2.8), 1.8, 1e-9);
    // Drifting down, the node whose current falls first as the level drops
    Sweep down = lineSweep(1e-12, 0.2);
    std::vector<double> early, late;
    for (double v : down.volts) {
        early.push_back(1e-6 * (v - 0.5) / 2.5);  // 100 nA at 0.75 V
        late.push_back(1e-6 * v / 3.0);           // 100 nA at 0.30 V
    }
    down.restore["sa"] = late;
    down.restore["sc"] = early;
    EXPECT_NEAR(endPoint(down, 2.0, 0.2), 0.75, 1e-9);
    std::swap(down.restore["sa"], down.restore["sc"]);
    EXPECT_NEAR(endPoint(down, 2.0, 0.2), 0.75, 1e-9);
}

CASE(drift_time_against_a_hand_calculation)
{
    // Constant current: t = C dV / I = 2 fF x 0.5 V / 1 pA = 1 ms
    Sweep flat = lineSweep(0, 0);
    for (double& value : flat.current) value = 1e-12;
    EXPECT_NEAR(driftTime(flat, flatRamp(2e-15), 1.0, 1.5), 1000.0, 1e-6);
    // The wrong way, the node never gets there
    EXPECT(std::isinf(driftTime(flat, flatRamp(2e-15), 1.5, 1.0)));
    // A current that falls toward a rest level: t = C / g ln((Vr - V0) / (Vr - V1))
    const Sweep line = lineSweep(1e-12, 2.0);
    const double hand = 2e-15 / 1e-12 * std::log((2.0 - 1.0) / (2.0 - 1.8)) * 1e6;
    EXPECT_NEAR(driftTime(line, flatRamp(2e-15), 1.0, 1.8), hand, 0.002 * hand);
    // Downward, the same from above the rest level
    const double handDown = 2e-15 / 1e-12 * std::log((2.9 - 2.0) / (2.2 - 2.0)) * 1e6;
    EXPECT_NEAR(driftTime(line, flatRamp(2e-15), 2.9, 2.2), handDown, 0.002 * handDown);
    EXPECT(driftTime(line, flatRamp(2e-15), 1.0, 1.0) == 0);
    // Twice the capacitance takes twice as long
    EXPECT_NEAR(driftTime(line, flatRamp(4e-15), 1.0, 1.8), 2 * hand, 0.004 * hand);
}

CASE(hold_reaches_its_end_point_or_prints_the_ceiling)
{
    Sweep sweep = lineSweep(1e-12, 2.8);
    sweep.restore["sa"] = falling(sweep, 2.5, 1e-6);
    const Hold reached = holdOf(sweep, flatRamp(2e-15), 1.0);
    EXPECT(reached.reached && std::fabs(reached.end - 2.25) < 1e-9 && std::fabs(reached.rest - 2.8) < 1e-9);
    const double hand = 2e-15 / 1e-12 * std::log((2.8 - 1.0) / (2.8 - 2.25)) * 1e6;
    EXPECT_NEAR(reached.micros, hand, 0.002 * hand);
    // Resting short of the end point
    EXPECT_THROW(holdOf(lineSweep(1e-12, 2.2), flatRamp(2e-15), 1.0), InputError, "no restoring current");
    Sweep shortRest = lineSweep(1e-12, 2.2);
    shortRest.restore["sa"] = falling(shortRest, 2.5, 1e-6);
    const Hold kept = holdOf(shortRest, flatRamp(2e-15), 1.0);
    EXPECT(!kept.reached && kept.micros == RetentionCeiling && std::isnan(kept.end));
    // Just past the ceiling: 1 pA over 2.25 V needs 1e6 us at 0.444 fF
    Sweep slow = lineSweep(0, 0);
    for (double& value : slow.current) value = 1e-12;
    slow.restore["sa"] = falling(slow, 2.5, 1e-6);
    const double farads = RetentionCeiling * 1e-6 * 1e-12 / 2.25;
    const Hold under = holdOf(slow, flatRamp(0.999 * farads), 0.0);
    EXPECT(under.reached && under.micros < RetentionCeiling);
    const Hold over = holdOf(slow, flatRamp(1.001 * farads), 0.0);
    EXPECT(!over.reached && over.micros == RetentionCeiling);
}

CASE(cut_sweeps_must_show_the_end_point_first)
{
    const Columns columns = readColumns("v-sweep i(vforce)\n0 1e-12\n0.01 1e-12\n0.02 1e-12\n0.03 1e-12\n", "case");
    EXPECT(!readSweep(columns, "sbl", -0.1, 0.034, "case").cut);
    EXPECT(readSweep(columns, "sbl", -0.1, 0.045, "case").cut);
    EXPECT_THROW(readSweep(readColumns("v-sweep i(vforce)\n0 1\n0.02 1\n0.01 1\n", "case"), "sbl", -0.1, 0.02, "case"), InputError,
                 "does not run one way");
    // A sweep down from the start is kept rising, and cut short of its low end
    const Sweep down = readSweep(readColumns("v-sweep i(vforce)\n2.1 -3\n2.09 -2\n2.08 -1\n", "case"), "sbl", 2.075, 3.4, "case");
    EXPECT(down.volts.front() == 2.08 && down.current.front() == -1 && !down.cut);
    EXPECT(readSweep(readColumns("v-sweep i(vforce)\n2.1 -3\n2.09 -2\n2.08 -1\n", "case"), "sbl", -0.1, 3.4, "case").cut);
    // The sweep cut at 3 V past its end point at 2.25 V, and short of it
    Sweep sweep = lineSweep(1e-12, 5.0);
    sweep.restore["sa"] = falling(sweep, 2.5, 1e-6);
    sweep.cut = true;
    EXPECT(holdOf(sweep, flatRamp(2e-15), 1.0).reached);
    sweep.restore["sa"] = falling(sweep, 3.5, 1e-6);
    EXPECT_THROW(holdOf(sweep, flatRamp(2e-15), 1.0), InputError, "the sweep stops at 3 V");
    // unless the node needs longer than the ceiling to reach the cut
    const Hold slowToCut = holdOf(sweep, flatRamp(1e-9), 1.0);
    EXPECT(!slowToCut.reached && slowToCut.micros == RetentionCeiling);
    // A restore sweep cut shorter cuts the leakage sweep with it
    Sweep longer;
    longer.volts = {0.0, 0.5, 1.0, 1.5};
    longer.current = {1, 1, 1, 1};
    readRestore(longer, readColumns("v-sweep i(vpin_sa)\n0 2e-7\n0.5 1e-7\n1.0 5e-8\n", "case"), {{"sa", 1}}, "case");
    EXPECT(longer.cut && longer.volts.size() == 3 && longer.current.size() == 3);
}

CASE(a_sweep_ends_where_ngspice_needed_its_fallback)
{
    const std::string clean = " Reference value : -1.00000e-01\n Reference value :  2.61000e+00\nNo. of Data Rows : 351\n";
    EXPECT(std::isinf(fallbackLevel(clean)) && fallbackLevel(clean) > 0);
    const std::string late = " Reference value :  0.00000e+00\n Reference value :  2.61000e+00Note: Starting dynamic gmin stepping\n"
                             "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
                             " Reference value :  3.17000e+00\n";
    EXPECT(fallbackLevel(late) == 2.61);
    // A fallback in the op that decides the direction, before the sweep
    const std::string op = " Reference value :  0.00000e+00Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
                           "Note: Transient op finished successfully\n\nNo. of Data Rows : 1\n";
    EXPECT(std::isinf(fallbackLevel(op + clean)) && fallbackLevel(op + clean) > 0);
    EXPECT(fallbackLevel(op + late) == 2.61);
    const std::string first = "Note: Transient op started\n Reference value :  3.17000e+00\n";
    EXPECT(std::isinf(fallbackLevel(first)) && fallbackLevel(first) < 0);
    const Columns columns = readColumns("v-sweep i(vforce)\n2.59 1\n2.60 1\n2.61 1\n2.62 1\n", "case");
    EXPECT_THROW(cutAt(columns, 2.61), InputError, "fewer than three levels");
    EXPECT(cutAt(columns, 2.62).rows.size() == 3);
    EXPECT_THROW(cutAt(columns, 2.635), InputError, "is not one of the sweep's");
    EXPECT(cutAt(columns, fallbackLevel(clean)).rows.size() == 4);
    EXPECT_THROW(cutAt(columns, fallbackLevel(first)), InputError, "before any level of the sweep");
    // A sweep down keeps its rows down to the fallback
    const Columns falling = readColumns("v-sweep i(vforce)\n2.62 1\n2.61 1\n2.60 1\n2.59 1\n", "case");
    EXPECT(cutAt(falling, 2.59).rows.size() == 3);
}

CASE(shortest_hold_in_both_orders)
{
    Hold longer, shorter;
    longer.micros = 1311.9;
    shorter.micros = 1181.9;
    EXPECT(shortestHold({longer, shorter}) == 1);
    EXPECT(shortestHold({shorter, longer}) == 0);
    EXPECT(shortestHold({longer, longer}) == 0);
    EXPECT_THROW(shortestHold({}), InputError, "no hold time");
}

CASE(ramp_gives_the_capacitance_and_rejects_a_turn)
{
    // 1 uA into 3 fF from 2.0 V: 1/3 V per ns from 1 ns on
    std::ostringstream text;
    text << "time v(sbl)\n0 2.0\n1e-9 2.0\n";
    for (int k = 1; k <= 6; ++k) text << 1e-9 + k * 0.5e-9 << " " << 2.0 + k * 0.5 / 3 << "\n";
    const Ramp ramp = readRamp(readColumns(text.str(), "case"), "sbl", 1e-6, "case");
    EXPECT(ramp.volts.size() == 5);
    for (double farads : ramp.farads) EXPECT_NEAR(farads, 3e-15, 3e-18);
    // The steps cover from the start of the first to the end of the last,
    // to the six digits that the text carries
    EXPECT_NEAR(ramp.from, 2.0 + 0.5 / 3, 1e-5);
    EXPECT_NEAR(ramp.to, 3.0, 1e-12);
    // Driven down, the same capacitance and rising levels
    std::ostringstream down;
    down << "time v(sbl)\n0 2.0\n1e-9 2.0\n";
    for (int k = 1; k <= 6; ++k) down << 1e-9 + k * 0.5e-9 << " " << 2.0 - k * 0.5 / 3 << "\n";
    const Ramp again = readRamp(readColumns(down.str(), "case"), "sbl", -1e-6, "case");
    EXPECT(again.volts.front() < again.volts.back());
    EXPECT_NEAR(again.farads.front(), 3e-15, 3e-18);
    EXPECT_NEAR(again.from, 1.0, 1e-12);
    EXPECT_NEAR(again.to, 2.0 - 0.5 / 3, 1e-5);
    // A current into the node that lowers it gives nothing
    EXPECT_THROW(readRamp(readColumns(down.str(), "case"), "sbl", 1e-6, "case"), InputError, "fewer than three positive capacitances");
    // A node that turns back is read up to the turn
    std::ostringstream turn;
    turn << "time v(sbl)\n0 2.0\n1e-9 2.0\n";
    for (int k = 1; k <= 6; ++k) turn << 1e-9 + k * 0.5e-9 << " " << 2.0 + (k <= 4 ? k : 8 - k) * 0.5 / 3 << "\n";
    EXPECT(readRamp(readColumns(turn.str(), "case"), "sbl", 1e-6, "case").volts.size() == 3);
    EXPECT_THROW(readRamp(readColumns("time v(sa)\n0 1\n1 2\n2 3\n", "case"), "sbl", 1e-6, "case"), InputError, "no column v(sbl)");
}

CASE(restoring_current_takes_the_rail_sign)
{
    Sweep sweep;
    sweep.volts = {0.0, 0.5, 1.0};
    sweep.current = {0, 0, 0};
    const Columns columns = readColumns("v-sweep i(vpin_sa) i(vpin_sb)\n0 2e-7 -3e-7\n0.5 1e-7 -2e-7\n1.0 5e-8 -1e-7\n", "case");
    readRestore(sweep, columns, {{"sa", 1}, {"sb", 0}}, "case");
    EXPECT(sweep.restore["sa"][0] == 2e-7 && sweep.restore["sb"][0] == 3e-7);
    Sweep other;
    other.volts = {0.0, 0.5, 2.0};
    other.current = {0, 0, 0};
    EXPECT_THROW(readRestore(other, columns, {{"sa", 1}}, "case"), InputError, "differ from the leakage sweep");
    EXPECT_THROW(readRestore(sweep, columns, {{"sq", 1}}, "case"), InputError, "no column i(vpin_sq)");
    EXPECT_THROW(readRestore(sweep, columns, {}, "case"), InputError, "no driven storage node");
    // Swept down and cut sooner, the restore sweep keeps the levels nearest the start
    Sweep fromTop;
    fromTop.volts = {1.0, 1.5, 2.0, 2.5};
    fromTop.current = {4, 3, 2, 1};
    readRestore(fromTop, readColumns("v-sweep i(vpin_sa)\n2.5 1e-7\n2.0 2e-7\n1.5 3e-7\n", "case"), {{"sa", 1}}, "case");
    EXPECT(fromTop.cut && fromTop.volts.front() == 1.5 && fromTop.current.front() == 3 && fromTop.restore["sa"].front() == 3e-7);
}

CASE(decks_hold_the_state_they_study)
{
    std::istringstream in(flop);
    const Table table = parseTable(in, "case");
    const CellEntry& cell = table.cell("ixw_case_flop");
    const HoldCase slave{1, 0}, master{0, 1};
    EXPECT(caseName(slave) == "slave_holds_0" && caseName(master) == "master_holds_1");
    // The slave closes on the falling edge after its pulse; the master on the rising one
    const double tc = 0.05 / 0.6;
    EXPECT_NEAR(closingEdge(slave, 1.5), 1 + tc + 2 * (3 + 2 * tc) + 3 + 1.5, 1e-12);
    EXPECT_NEAR(closingEdge(master, 1.5), 1 + tc + (3 + 2 * tc) + 3 + 1.5, 1e-12);
    const std::string write = holdWriteDeck(cell, slave, 3.0, 1.5, 0, "h.spice", "n.spice");
    EXPECT(write.find(".meas tran level_sbl find v(xdut.sbl)") != std::string::npos);
    EXPECT(write.find("reach") == std::string::npos);
    const Target target{"sBL", 2.45, true};
    const std::string second = holdWriteDeck(cell, slave, 3.0, 1.5, 5000, "h.spice", "n.spice", &target);
    EXPECT(second.find(".meas tran reach when v(xdut.sbl)=2.45 rise=1") != std::string::npos);

    const std::string sweep = sweepDeck(cell, slave, 3.0, "h.spice", "X1 sa sbl VDD VDD sg13_hv_pmos\n", "sBL", 2.1, {{"sBR", 0.0}}, {{"mBL", 3.0}});
    EXPECT(sweep.find("vclk clk 0 0\n") != std::string::npos && sweep.find("vd d 0 3\n") != std::string::npos);
    EXPECT(sweep.find("vhold_sbr sbr 0 0\n") != std::string::npos && sweep.find("vopen_mbl mbl 0 3\n") != std::string::npos);
    EXPECT(sweep.find("if drift < 0\n  dc vforce 2.1 -0.1 -0.01\nelse\n  dc vforce 2.1 3.1 0.01\nend") != std::string::npos);
    EXPECT(sweep.find("vforce sbl 0 2.1\n") != std::string::npos && sweep.find("wrdata sweep.txt i(vforce)") != std::string::npos);
    EXPECT(sweep.find(".nodeset v(sbl)") == std::string::npos && sweep.find(".nodeset v(sa)=3\n") != std::string::npos);
    const std::string restore = sweepDeck(cell, slave, 3.0, "h.spice", "", "sBL", 2.1, {}, {}, {{"sa", 2.7}}, 0.5);
    EXPECT(restore.find("op\ndc vforce 2.1 -0.1 -0.01\n") != std::string::npos);
    EXPECT(restore.find("vpin_sa sa 0 2.7\n") != std::string::npos && restore.find("wrdata restore.txt i(vpin_sa)") != std::string::npos);
    EXPECT(restore.find(".nodeset v(sa)") == std::string::npos);
    const std::string ramp = rampDeck(cell, master, 3.0, "h.spice", "", "sBL", -1e-6, {{"sBL", 2.1}}, {});
    EXPECT(ramp.find(".ic v(sbl)=2.1\n") != std::string::npos && ramp.find("iforce 0 sbl pwl(0 0 1n 0 1.001n -1e-06)") != std::string::npos);
    EXPECT(ramp.find("tran 50p 4.1e-08") != std::string::npos && ramp.find("vclk clk 0 3\n") != std::string::npos && ramp.find("vd d 0 0\n") != std::string::npos);
}

TEST_MAIN
