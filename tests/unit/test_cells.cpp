// ---------------------------------------------------------------------------
// test_cells.cpp -- generators, device kit and tap pitch
// ---------------------------------------------------------------------------
#include <cmath>

#include "cells/cells.hpp"
#include "cells/kit.hpp"
#include "cells/stack.hpp"
#include "check.hpp"

using namespace ixw;

namespace {

Template committed() { return readTemplate(IXW_SOURCE_DIR "/cells/ixw_template.txt"); }

}  // namespace

CASE(tap_pitch_by_hand)
{
    // Hand figure: PMOS region starts 4.20 - 2.58 = 1.62 um below the well
    // tie, so each tie reaches sqrt(20^2 - 1.62^2) = 19.934 um along the
    // row. Ties 0.68 um wide then allow 2 * 19.934 + 0.68 = 40.549 um from
    // tap edge to tap edge, 40.32 um in whole sites.
    const Template tpl = committed();
    const Rect ntap(620, 4200, 1300, 4840), ptap(620, 340, 1300, 980);
    EXPECT(largestTapPitch(tpl, ntap, ptap) == 40320);
    const double exact = 2 * std::sqrt(20.0 * 20.0 - 1.62 * 1.62) + 0.68;
    EXPECT_NEAR(exact, 40.549, 0.001);
}

CASE(tap_pitch_takes_the_tighter_side_in_both_orders)
{
    const Template tpl = committed();
    // PMOS side far from its tie: it binds
    const Rect lowWellTie(620, 2580 + 6000, 1300, 2580 + 6640), ptap(620, 340, 1300, 980);
    const double pmosSide = 2 * std::sqrt(400.0 - 36.0) + 0.68;
    EXPECT(largestTapPitch(tpl, lowWellTie, ptap) == static_cast<Coord>(std::floor(pmosSide * 1000 / 480)) * 480);
    // NMOS side far from its tie: it binds instead
    const Rect ntap(620, 4200, 1300, 4840), lowSubTie(620, -7000, 1300, 1340 - 7000);
    const double nmosSide = 2 * std::sqrt(400.0 - 49.0) + 0.68;
    EXPECT(largestTapPitch(tpl, ntap, lowSubTie) == static_cast<Coord>(std::floor(nmosSide * 1000 / 480)) * 480);
    // A tie beyond reach allows no pitch at all
    EXPECT(largestTapPitch(tpl, Rect(620, 2580 + 20000, 1300, 2580 + 20640), ptap) == 0);
}

CASE(tap_pitch_just_past_fails)
{
    Template tpl = committed();
    tpl.tapPitch = 40320;
    drawTap(tpl);
    tpl.tapPitch = 40800;
    EXPECT_THROW(drawTap(tpl), GeometryError, "exceeds the largest pitch");
}

CASE(tap_psd_opens_only_over_the_well_tie)
{
    // pSD must reach both sides of the well half, as in every other cell,
    // so that flipped rows never meet at a single pSD corner.
    const Template tpl = committed();
    const Cell tap = drawTap(tpl);
    Coord covered = 0;
    for (const Rect& r : tap.on(layer::pSD))
        if (r.y0 >= tpl.psdBottom) covered += r.area2();
    const Rect window = Rect(620, 4200, 1300, 4840).grown(30);
    EXPECT(covered == tap.width() * (tpl.height() - tpl.psdBottom) - window.area2());
    for (const Rect& r : tap.on(layer::pSD)) EXPECT(!r.overlaps(Rect(620, 4200, 1300, 4840)));
}

CASE(library_cells_draw_on_the_site)
{
    const Template tpl = committed();
    for (const Generator& one : generators()) {
        const Cell cell = one.draw(tpl);
        EXPECT(cell.height() == 5460);
        EXPECT(cell.width() % tpl.siteWidth == 0);
        for (const Shape& shape : cell.shapes()) EXPECT(shape.rect.onGrid());
        if (one.library) EXPECT(!cell.pins().empty());
    }
    EXPECT(drawClkdrvX4(tpl).width() == 5760);
    EXPECT(drawTap(tpl).width() == tpl.tapWidth);
    EXPECT_THROW(generator("ixw_nand9"), GeometryError, "no generator");
}

CASE(device_too_wide_must_fold)
{
    const Template tpl = committed();
    Kit kit(tpl);
    Cell cell("fold");
    kit.frame(cell, 4);
    kit.mos(cell, {Polarity::N, kit.column(0), 1000, 450, {"g"}, {"VSS", "d"}, "VSS"});
    EXPECT_THROW(kit.mos(cell, {Polarity::N, kit.column(0), 1005, 450, {"g"}, {"VSS", "d"}, "VSS"}), GeometryError, "must be folded");
    kit.mos(cell, {Polarity::P, kit.column(0), 2260, 400, {"g"}, {"VDD", "d"}, "VDD"});
    EXPECT_THROW(kit.mos(cell, {Polarity::P, kit.column(0), 2265, 400, {"g"}, {"VDD", "d"}, "VDD"}), GeometryError, "must be folded");
    EXPECT_THROW(kit.mos(cell, {Polarity::N, kit.column(0), 1000, 445, {"g"}, {"VSS", "d"}, "VSS"}), GeometryError, "Gat.a3");
    EXPECT_THROW(kit.mos(cell, {Polarity::N, kit.column(0), 1000, 450, {"g"}, {"VSS"}, "VSS"}), GeometryError, "one more column");
}

CASE(drains_keep_clear_of_the_rails)
{
    const Template tpl = committed();
    Kit kit(tpl);
    Cell cell("clear");
    kit.frame(cell, 4);
    const DrawnMos n = kit.mos(cell, {Polarity::N, kit.column(0), 1000, 450, {"g"}, {"VSS", "d"}, "VSS"});
    const DrawnMos p = kit.mos(cell, {Polarity::P, kit.column(0), 2260, 400, {"g"}, {"VDD", "d"}, "VDD"});
    // M1.e: 0.22 um from the 0.44 um rails
    EXPECT(n.columns[1].y0 >= tpl.railWidth / 2 + 220);
    EXPECT(p.columns[1].y1 <= tpl.height() - tpl.railWidth / 2 - 220);
    EXPECT(n.columns[0].y0 < n.columns[1].y0);
}

CASE(dice_core_fits_the_row)
{
    const Cell cell = drawDiceFbCore(committed());
    EXPECT(cell.drains().size() == 12);
    for (const Drain& drain : cell.drains()) {
        const bool n = drain.well == "pwell";
        EXPECT(n ? drain.rect.y1 <= 1340 : drain.rect.y0 >= 2580);
    }
}

CASE(flip_flop_routes_and_lists_its_storage_drains)
{
    const Template tpl = committed();
    const Cell cell = drawDffDice(tpl);
    EXPECT(cell.drains().size() == 16);
    for (const Drain& drain : cell.drains()) {
        EXPECT(drain.rect.y0 >= tpl.nmosBottom && drain.rect.y1 <= tpl.pmosTop);
        EXPECT((drain.well == "pwell") == (drain.rect.y1 <= tpl.nmosTop));
    }
    EXPECT(!cell.on(layer::Metal2).empty() && !cell.on(layer::Via1).empty());
}

CASE(feedback_flip_flop_runs_its_clocks_on_metal3)
{
    const Template tpl = committed();
    const Cell cell = drawDffFb(tpl);
    EXPECT(cell.drains().size() == 32);
    EXPECT(!cell.on(layer::Metal3).empty() && !cell.on(layer::Via2).empty());
    // Every Metal3 wire lies inside the cell, and every Via2 sits on one
    for (const Rect& r : cell.on(layer::Metal3)) EXPECT(r.x0 >= 0 && r.x1 <= cell.width() && r.y0 >= 0 && r.y1 <= cell.height());
    for (const Rect& via : cell.on(layer::Via2)) {
        bool covered = false;
        for (const Rect& wire : cell.on(layer::Metal3)) covered = covered || wire.contains(via);
        EXPECT(covered);
    }
}

CASE(stack_refuses_a_net_it_cannot_join)
{
    // n1 reaches only an NMOS drain and a PMOS drain in different columns,
    // with no full-height pin to join the two track groups.
    const Template tpl = committed();
    Stack stack;
    stack.pairs = {{"left", {"VSS", "a", "n1", 500}, {"VDD", "a", "p1", 1000}}, {"right", {"VSS", "b", "p1", 500}, {"VDD", "b", "n1", 1000}}};
    Cell cell("refused");
    EXPECT_THROW(drawStack(cell, tpl, stack, stackSites(tpl, stack)), GeometryError, "no full-height pin");
}

CASE(side_file_lists_pins_and_drains)
{
    const Template tpl = committed();
    const std::string text = sideFile(drawClkdrvX4(tpl), "CORE");
    EXPECT(text.find("\"cell\": \"ixw_clkdrv_x4\"") != std::string::npos);
    EXPECT(text.find("{\"name\": \"A\"") != std::string::npos);
    EXPECT(text.find("\"sensitive_drains\": []") != std::string::npos);
    EXPECT(sideFile(drawDiceFbCore(tpl), "CORE").find("\"from_supply_rail_um\": 0.62") != std::string::npos);
}

TEST_MAIN
