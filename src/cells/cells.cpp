// ---------------------------------------------------------------------------
// cells.cpp -- generators of the ixw cells
// ---------------------------------------------------------------------------
#include "cells.hpp"

#include <cmath>
#include <sstream>

#include "kit.hpp"
#include "rules.hpp"
#include "stack.hpp"

namespace ixw {

using namespace rule;

namespace {

// Poly strip across the gap between the two device regions
void joinGates(Cell& cell, const Template& tpl, Coord x)
{
    const Coord half = tpl.pmosLength / 2;
    cell.add(layer::GatPoly, Rect(x - half, tpl.nmosTop + PolyToActiv, x + tpl.pmosLength - half, tpl.pmosBottom - PolyToActiv));
}

// Ties of the tap: substrate tie by the ground rail, well tie by the supply rail
Rect ptapOf(const Template& tpl)
{
    const Coord middle = tpl.tapWidth / 2;
    const Coord half = tpl.tapWidth / 2 - NWellOverTie;
    return Rect(middle - half, tpl.nmosBottom, middle + half, tpl.nmosBottom + 640);
}

Rect ntapOf(const Template& tpl)
{
    const Coord middle = tpl.tapWidth / 2;
    const Coord half = tpl.tapWidth / 2 - NWellOverTie;
    const Coord top = tpl.height() - NWellOverTie;
    return Rect(middle - half, top - 640, middle + half, top);
}

std::string number(Coord value)
{
    std::ostringstream text;
    text << um(value);
    return text.str();
}

std::string rectJson(const Rect& r)
{
    return "[" + number(r.x0) + ", " + number(r.y0) + ", " + number(r.x1) + ", " + number(r.y1) + "]";
}

}  // namespace

Coord largestTapPitch(const Template& tpl, const Rect& ntap, const Rect& ptap)
{
    // The worst diffusion point lies midway between the ties of two taps, at
    // the far edge of its device region. Pitch runs tap edge to tap edge, so
    // the ties are one pitch less their own width apart.
    const double reach = static_cast<double>(LatchupReach);
    const double pmosRise = static_cast<double>(std::max<Coord>(0, ntap.y0 - tpl.pmosBottom));
    const double nmosRise = static_cast<double>(std::max<Coord>(0, tpl.nmosTop - ptap.y1));
    double widest = 1e18;
    for (const auto& [rise, tie] : {std::pair<double, Rect>{pmosRise, ntap}, std::pair<double, Rect>{nmosRise, ptap}}) {
        if (rise >= reach) return 0;
        const double across = std::sqrt(reach * reach - rise * rise);
        widest = std::min(widest, 2 * across + static_cast<double>(tie.width()));
    }
    const Coord pitch = static_cast<Coord>(std::floor(widest));
    return pitch - pitch % tpl.siteWidth;
}

Cell drawTap(const Template& tpl)
{
    Kit kit(tpl);
    Cell cell("ixw_tap");
    kit.frame(cell, static_cast<int>(tpl.tapWidth / tpl.siteWidth), false);

    const Rect ptap = ptapOf(tpl), ntap = ntapOf(tpl);
    if (tpl.tapPitch > largestTapPitch(tpl, ntap, ptap))
        throw GeometryError("tap_pitch " + number(tpl.tapPitch) + " um exceeds the largest pitch that LU.a and LU.b allow, " +
                            number(largestTapPitch(tpl, ntap, ptap)) + " um");

    cell.add(layer::Activ, ptap);
    cell.add(layer::pSD, ptap.grown(PsdOverTieInPWell));
    kit.strapToRail(cell, kit.diffContacts(cell, ptap.grown(-ActivOverCont)), "VSS");

    cell.add(layer::Activ, ntap);
    kit.strapToRail(cell, kit.diffContacts(cell, ntap.grown(-ActivOverCont)), "VDD");

    // pSD covers the well half as in every other cell, with a window over
    // the N+ tie. Without it a flipped row's pSD would meet this row's at a
    // single corner across the shared rail (pSD.a, pSD.b).
    const Rect window = ntap.grown(PsdToNActivInNWell);
    const Coord top = tpl.height(), width = cell.width();
    cell.add(layer::pSD, Rect(0, tpl.psdBottom, window.x0, top));
    cell.add(layer::pSD, Rect(window.x1, tpl.psdBottom, width, top));
    cell.add(layer::pSD, Rect(window.x0, tpl.psdBottom, window.x1, window.y0));
    cell.add(layer::pSD, Rect(window.x0, window.y1, window.x1, top));
    return cell;
}

// A diode-connected device holds the shared gate at one rail, and the
// other device drives the output to the opposite rail.
Cell drawTie(const Template& tpl, bool high)
{
    Kit kit(tpl);
    const std::string output = high ? "HI" : "LO";
    Cell cell(high ? "ixw_tiehi" : "ixw_tielo");
    cell.pin(output, Direction::Output, Use::Signal);
    kit.frame(cell, 4);

    const Coord gate = kit.column(0) + tpl.gatePitch / 2;
    const Coord holderWidth = 500, driverWidth = 1000;
    const DrawnMos n = kit.mos(cell, {Polarity::N, kit.column(0), high ? holderWidth : driverWidth, tpl.nmosLength, {"held"},
                                      {"VSS", high ? "held" : output}, "VSS"});
    const DrawnMos p = kit.mos(cell, {Polarity::P, kit.column(0), high ? driverWidth : holderWidth, tpl.pmosLength, {"held"},
                                      {"VDD", high ? output : "held"}, "VDD"});
    joinGates(cell, tpl, gate);
    kit.strapToRail(cell, n.columns[0], "VSS");
    kit.strapToRail(cell, p.columns[0], "VDD");

    const Rect pad = kit.polyContact(cell, gate, high ? tpl.gateContactLow : tpl.gateContactHigh);
    const Rect held = high ? n.columns[1] : p.columns[1];
    kit.wire(cell, held.unionWith(Rect(held.x0, pad.y0, held.x1, pad.y1)));
    kit.wire(cell, Rect(pad.x0, pad.y0, held.x1, pad.y1));

    // The output strip is wider than its contacts, so that a Via1 lands on it
    const Rect column = high ? p.columns[1] : n.columns[1];
    const Rect driven(column.x0 - 30, column.y0, column.x1 + 30, column.y1);
    kit.wire(cell, driven, output);
    kit.pinLabel(cell, output, driven);
    return cell;
}

Cell drawTieHi(const Template& tpl) { return drawTie(tpl, true); }

Cell drawTieLo(const Template& tpl) { return drawTie(tpl, false); }

Cell drawClkdrvX4(const Template& tpl)
{
    Kit kit(tpl);
    Cell cell("ixw_clkdrv_x4");
    // TritonCTS takes a buffer's output only as USE SIGNAL, so X is declared
    // as a signal although it drives clock nets.
    cell.pin("A", Direction::Input, Use::Clock);
    cell.pin("X", Direction::Output, Use::Signal);
    kit.frame(cell, 12);

    // First stage shares its source column with the output stage
    const Coord unitN = 940, unitP = 2260;
    const std::vector<std::string> gates = {"A", "mid", "mid", "mid", "mid"};
    const DrawnMos pull = kit.mos(cell, {Polarity::N, kit.column(0), unitN, tpl.nmosLength, gates, {"mid", "VSS", "X", "VSS", "X", "VSS"}, "VSS"});
    const DrawnMos push = kit.mos(cell, {Polarity::P, kit.column(0), unitP, tpl.pmosLength, gates, {"mid", "VDD", "X", "VDD", "X", "VDD"}, "VDD"});
    for (int g = 0; g < 5; ++g) joinGates(cell, tpl, kit.column(g) + tpl.gatePitch / 2);
    for (int k : {1, 3, 5}) {
        kit.strapToRail(cell, pull.columns[k], "VSS");
        kit.strapToRail(cell, push.columns[k], "VDD");
    }

    // Input pad on the first gate, two tracks long
    const Coord inputGate = kit.column(0) + tpl.gatePitch / 2;
    const Rect inputContact = kit.polyContact(cell, inputGate, tpl.gateContactLow);
    const Rect input(inputContact.x0, tpl.gateContactLow - 460, inputContact.x1, tpl.gateContactLow + 150);
    kit.wire(cell, input, "A");
    kit.pinLabel(cell, "A", input);

    // Output-stage gates joined by a poly bar under the middle wires
    const Coord barLeft = kit.column(1) + tpl.gatePitch / 2 - tpl.nmosLength / 2;
    const Coord barRight = kit.column(4) + tpl.gatePitch / 2 + tpl.nmosLength / 2;
    cell.add(layer::GatPoly, Rect(barLeft, tpl.gateContactHigh - 150, barRight, tpl.gateContactHigh + 150));
    const Rect midContact = kit.polyContact(cell, kit.column(1) + tpl.gatePitch / 2, tpl.gateContactHigh);
    const Rect midLeft = pull.columns[0];
    kit.wire(cell, Rect(midLeft.x0, midLeft.y0, midLeft.x1, push.columns[0].y1));
    kit.wire(cell, Rect(midLeft.x0, midContact.y0, midContact.x1, midContact.y1));

    // Output drains joined through the gap
    for (int k : {2, 4}) kit.wire(cell, Rect(pull.columns[k].x0, pull.columns[k].y0, pull.columns[k].x1, push.columns[k].y1), "X");
    kit.wire(cell, Rect(pull.columns[2].x0, midContact.y0, pull.columns[4].x1, midContact.y1), "X");
    kit.pinLabel(cell, "X", Rect(pull.columns[4].x0, midContact.y0, pull.columns[4].x1, midContact.y1));
    return cell;
}

Cell drawFill(const Template& tpl, int sites)
{
    Kit kit(tpl);
    Cell cell("ixw_fill_" + std::to_string(sites));
    kit.frame(cell, sites, true, true);
    return cell;
}

Cell drawDantennaProbe(const Template& tpl)
{
    // Not a library cell: it shows that a diode under an opening in
    // ThickGateOx extracts as dantenna.
    Kit kit(tpl);
    Cell cell("ixw_probe_dantenna");
    cell.pin("A", Direction::Input, Use::Signal);
    cell.pin("VSS", Direction::Inout, Use::Ground);
    const Coord width = 8 * tpl.siteWidth, height = tpl.height();
    cell.setSize(width, height);
    cell.setSite(tpl.siteName);
    cell.setRowCell(false);
    cell.add(layer::prBoundary, Rect(0, 0, width, height));

    const Rect diode = centred(width / 2, height / 2, 780, 780);
    const Rect opening = diode.grown(ThickOxOverActiv);
    cell.add(layer::ThickGateOx, Rect(0, 0, width, opening.y0));
    cell.add(layer::ThickGateOx, Rect(0, opening.y1, width, height));
    cell.add(layer::ThickGateOx, Rect(0, opening.y0, opening.x0, opening.y1));
    cell.add(layer::ThickGateOx, Rect(opening.x1, opening.y0, width, opening.y1));
    cell.add(layer::Activ, diode);
    cell.add(layer::RecogDiode, diode);
    const Rect anode = kit.diffContacts(cell, diode.grown(-ActivOverCont));
    kit.wire(cell, anode, "A");
    kit.pinLabel(cell, "A", anode);

    const Rect tie(ThickOxOverActiv + 100, ThickOxOverActiv + 100, width - ThickOxOverActiv - 100, ThickOxOverActiv + 740);
    cell.add(layer::Activ, tie);
    cell.add(layer::pSD, tie.grown(PsdOverTieInPWell));
    const Rect ground = kit.diffContacts(cell, tie.grown(-ActivOverCont));
    kit.wire(cell, ground, "VSS");
    kit.pinLabel(cell, "VSS", ground);
    return cell;
}

Cell drawDiceFbCore(const Template& tpl)
{
    // Device columns of one DICE-fb latch at first-cut sizes, unwired.
    // Each device is its own diffusion, as its drains are separate nodes.
    Kit kit(tpl);
    Cell cell("ixw_tpl_dicefb");
    struct Column {
        const char* name;
        Polarity polarity;
        Coord width;
    };
    const std::vector<Column> bottom = {{"N1", Polarity::N, 1000}, {"N2", Polarity::N, 1000}, {"N3", Polarity::N, 1000},
                                        {"N4", Polarity::N, 1000}, {"N23", Polarity::N, 500}, {"N41", Polarity::N, 500}};
    const std::vector<Column> top = {{"P1", Polarity::P, 2100}, {"P2", Polarity::P, 2100}, {"P3", Polarity::P, 2100},
                                     {"P4", Polarity::P, 2100}, {"P12", Polarity::P, 1000}, {"P34", Polarity::P, 1000}};
    kit.frame(cell, static_cast<int>(bottom.size()) * 6 + 2);
    for (const auto* row : {&bottom, &top}) {
        for (std::size_t i = 0; i < row->size(); ++i) {
            const Column& one = (*row)[i];
            const Coord length = one.polarity == Polarity::N ? tpl.nmosLength : tpl.pmosLength;
            const std::string rail = one.polarity == Polarity::N ? "VSS" : "VDD";
            const DrawnMos drawn = kit.mos(cell, {one.polarity, kit.column(static_cast<int>(3 * i)), one.width, length,
                                                  {std::string(one.name) + "_g"}, {rail, std::string(one.name) + "_d"}, rail});
            kit.strapToRail(cell, drawn.columns[0], rail);
            kit.wire(cell, drawn.columns[1]);
            cell.drain(std::string(one.name) + "_d", one.polarity == Polarity::N ? "pwell" : "nwell",
                       Rect(drawn.activ.x0 + tpl.gatePitch / 2 + length / 2, drawn.activ.y0, drawn.activ.x1, drawn.activ.y1));
        }
    }
    return cell;
}

Stack flipFlop(bool feedback)
{
    // Widths in nm: unit drive, the small DICE devices and the feedback devices
    const Coord n = 940, p = 2260, kn = 300, kp = 500, fn = 300, fp = 500;
    auto inverter = [&](const std::string& name, const std::string& in, const std::string& out, bool mirrored) {
        return mirrored ? Pair{name, {out, in, "VSS", n}, {out, in, "VDD", p}} : Pair{name, {"VSS", in, out, n}, {"VDD", in, out, p}};
    };
    auto gate = [&](const std::string& name, const std::string& from, const std::string& to, const std::string& nGate, const std::string& pGate,
                    bool mirrored) {
        return mirrored ? Pair{name, {to, nGate, from, n}, {to, pGate, from, p}} : Pair{name, {from, nGate, to, n}, {from, pGate, to, p}};
    };
    // A DICE node X: its PMOS gated by one neighbour, its NMOS by the other
    auto node = [&](const std::string& name, const std::string& x, const std::string& nGate, const std::string& pGate, bool mirrored) {
        return mirrored ? Pair{name, {x, nGate, "VSS", kn}, {x, pGate, "VDD", kp}} : Pair{name, {"VSS", nGate, x, kn}, {"VDD", pGate, x, kp}};
    };
    // Feedback devices of a write node: the NMOS feeds an NMOS gate, the PMOS a PMOS gate
    auto passes = [&](const std::string& name, const std::string& from, const std::string& toN, const std::string& toP, const std::string& nGate,
                      const std::string& pGate) { return Pair{name, {from, nGate, toN, fn}, {from, pGate, toP, fp}}; };

    Stack stack;
    stack.pins = {"D", "CLK", "Q", "VDD", "VSS"};
    for (const char* latch : {"m", "s"})
        for (const char* node : {"A", "B", "C", "Q"}) stack.storage.insert(std::string(latch) + node);
    if (feedback)
        for (const char* latch : {"m", "s"})
            for (const char* node : {"BL", "BR", "QL", "QR"}) stack.storage.insert(std::string(latch) + node);
    stack.labelled = stack.storage;
    stack.labelled.insert("qn");
    // The feedback devices add a clock gate to each side of every latch, more
    // than Metal2 holds, so the local clocks of ixw_dff_fb run on Metal3.
    if (feedback) stack.upper = {"clkn", "clkp"};

    // One latch: l is m or s, written from two nets while its clocks on and off are high and low.
    // The drains of the DICE pairs and the thesis's pairs lie four gate
    // pitches apart or more, [QR, A] only 1.40 um. In ixw_dff_dice B's devices sit
    // at the left end, then C, Q's devices and A. ixw_dff_fb takes the mirror
    // order with its feedback devices at both ends, which keeps BL and QL
    // short and away from the clock gates: the closing edge then kicks them
    // less, and they hold longer (doc/retention.rst). Each NMOS gate net spans
    // at most two others, which the two free low Metal2 tracks carry.
    auto latch = [&](const std::string& l, const std::string& fromB, const std::string& fromQ, const std::string& on, const std::string& off) {
        const std::string name = l == "m" ? "master" : "slave";
        if (!feedback) {
            stack.pairs.push_back(gate(name + "_write_b", fromB, l + "B", on, off, false));
            stack.pairs.push_back(node(name + "_b", l + "B", l + "C", l + "A", true));
            stack.pairs.push_back(node(name + "_c", l + "C", l + "B", l + "Q", false));
            stack.pairs.push_back(gate(name + "_write_q", fromQ, l + "Q", on, off, false));
            stack.pairs.push_back(node(name + "_q", l + "Q", l + "A", l + "C", true));
            stack.pairs.push_back(node(name + "_a", l + "A", l + "Q", l + "B", false));
            return;
        }
        Pair feedbackB = passes(name + "_feedback_b", l + "B", l + "BR", l + "BL", on, off);
        std::swap(feedbackB.n.left, feedbackB.n.right);
        std::swap(feedbackB.p.left, feedbackB.p.right);
        stack.pairs.push_back(passes(name + "_feedback_q", l + "Q", l + "QR", l + "QL", on, off));
        stack.pairs.push_back(node(name + "_a", l + "A", l + "QR", l + "BL", true));
        stack.pairs.push_back(node(name + "_q", l + "Q", l + "A", l + "C", false));
        stack.pairs.push_back(gate(name + "_write_q", l + "Q", fromQ, on, off, false));
        stack.pairs.push_back(node(name + "_c", l + "C", l + "BR", l + "QL", true));
        stack.pairs.push_back(node(name + "_b", l + "B", l + "C", l + "A", false));
        stack.pairs.push_back(gate(name + "_write_b", l + "B", fromB, on, off, false));
        stack.pairs.push_back(feedbackB);
    };
    stack.pairs.push_back(inverter("data", "D", "dn", false));
    latch("m", "dn", "dn", "clkn", "clkp");
    stack.pairs.push_back(inverter("transfer_q", "mQ", "wQ", true));
    stack.pairs.push_back(inverter("transfer_b", "mB", "wB", false));
    // Clock inverters of two fingers each, on shared output columns
    stack.pairs.push_back(inverter("clock_1a", "CLK", "clkn", false));
    stack.pairs.push_back(inverter("clock_1b", "CLK", "clkn", true));
    stack.pairs.push_back(inverter("clock_2a", "clkn", "clkp", false));
    stack.pairs.push_back(inverter("clock_2b", "clkn", "clkp", true));
    latch("s", "wB", "wQ", "clkp", "clkn");

    // Output C-element of the slave's B and Q, then the output inverter
    stack.pairs.push_back(Pair{"output_q", {"qn", "sQ", "qcn", n}, {"qn", "sQ", "qcp", p}});
    stack.pairs.push_back(Pair{"output_b", {"qcn", "sB", "VSS", n}, {"qcp", "sB", "VDD", p}});
    stack.pairs.push_back(inverter("output", "qn", "Q", false));
    return stack;
}

Cell drawFlipFlop(const Template& tpl, bool feedback)
{
    const Stack stack = flipFlop(feedback);
    Cell cell(feedback ? "ixw_dff_fb" : "ixw_dff_dice");
    cell.pin("D", Direction::Input, Use::Signal);
    cell.pin("CLK", Direction::Input, Use::Clock);
    cell.pin("Q", Direction::Output, Use::Signal);
    drawStack(cell, tpl, stack, stackSites(tpl, stack));
    return cell;
}

Cell drawDffDice(const Template& tpl) { return drawFlipFlop(tpl, false); }

Cell drawDffFb(const Template& tpl) { return drawFlipFlop(tpl, true); }

const std::vector<Generator>& generators()
{
    static const std::vector<Generator> all = {
        {"ixw_tap", "CORE WELLTAP", true, drawTap},
        {"ixw_tiehi", "CORE TIEHIGH", true, drawTieHi},
        {"ixw_tielo", "CORE TIELOW", true, drawTieLo},
        {"ixw_clkdrv_x4", "CORE", true, drawClkdrvX4},
        {"ixw_dff_dice", "CORE", true, drawDffDice},
        {"ixw_dff_fb", "CORE", true, drawDffFb},
        {"ixw_fill_1", "CORE SPACER", true, [](const Template& tpl) { return drawFill(tpl, 1); }},
        {"ixw_fill_2", "CORE SPACER", true, [](const Template& tpl) { return drawFill(tpl, 2); }},
        {"ixw_probe_dantenna", "BLOCK", false, drawDantennaProbe},
        {"ixw_tpl_dicefb", "CORE", false, drawDiceFbCore},
    };
    return all;
}

const Generator& generator(const std::string& name)
{
    for (const Generator& one : generators())
        if (one.name == name) return one;
    throw GeometryError("no generator for a cell named " + name);
}

std::string sideFile(const Cell& cell, const std::string& macroClass)
{
    std::ostringstream out;
    out << "{\n  \"cell\": \"" << cell.name() << "\",\n  \"generator\": \"ixw-cells\",\n";
    out << "  \"class\": \"" << macroClass << "\",\n";
    out << "  \"site\": \"" << cell.site() << "\",\n";
    out << "  \"width_um\": " << number(cell.width()) << ",\n  \"height_um\": " << number(cell.height()) << ",\n";
    out << "  \"pins\": [";
    for (std::size_t p = 0; p < cell.pins().size(); ++p) {
        const Pin& pin = cell.pins()[p];
        out << (p ? ",\n" : "\n") << "    {\"name\": \"" << pin.name << "\", \"rects_um\": [";
        for (std::size_t s = 0; s < pin.shapes.size(); ++s)
            out << (s ? ", " : "") << "{\"layer\": \"" << pin.shapes[s].layer.name << "\", \"rect\": " << rectJson(pin.shapes[s].rect) << "}";
        out << "]}";
    }
    out << "\n  ],\n  \"sensitive_drains\": [";
    for (std::size_t d = 0; d < cell.drains().size(); ++d) {
        const Drain& drain = cell.drains()[d];
        const double fromGround = um(drain.rect.y0), fromSupply = um(cell.height() - drain.rect.y1);
        out << (d ? ",\n" : "\n") << "    {\"net\": \"" << drain.net << "\", \"well\": \"" << drain.well << "\", \"rect\": " << rectJson(drain.rect)
            << ", \"from_ground_rail_um\": " << fromGround << ", \"from_supply_rail_um\": " << fromSupply << "}";
    }
    out << (cell.drains().empty() ? "]\n}\n" : "\n  ]\n}\n");
    return out.str();
}

}  // namespace ixw
