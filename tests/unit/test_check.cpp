// ---------------------------------------------------------------------------
// test_check.cpp -- ixw-check's reader, nets and pair spacing
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>

#include "check.hpp"
#include "check/netlist.hpp"
#include "check/pairs.hpp"

using namespace ixw::check;

namespace {

// ---------------------------------------------------------------------------
// A small GDS writer for the cases
// ---------------------------------------------------------------------------
std::uint64_t encodeReal(double value)
{
    if (value == 0) return 0;
    std::uint64_t sign = 0;
    if (value < 0) {
        sign = 1ULL << 63;
        value = -value;
    }
    int exponent = 64;
    while (value >= 1) {
        value /= 16;
        ++exponent;
    }
    while (value < 1.0 / 16) {
        value *= 16;
        --exponent;
    }
    return sign | (static_cast<std::uint64_t>(exponent) << 56) | static_cast<std::uint64_t>(std::llround(std::ldexp(value, 56)));
}

struct Shape {
    LayerKey layer;
    long x0, y0, x1, y1;
};

struct Tag {
    std::string net;
    long x, y;
};

class Gds {
public:
    Gds()
    {
        shorts(0x0002, {600});
        shorts(0x0102, stamp);
        text(0x0206, "cases");
        reals(0x0305, {1e-3, 1e-9});
    }

    void begin(const std::string& name)
    {
        shorts(0x0502, stamp);
        text(0x0606, name);
    }
    void end() { record(0x0700); }

    void polygon(const LayerKey& layer, const std::vector<long>& xy)
    {
        record(0x0800);
        shorts(0x0D02, {layer.first});
        shorts(0x0E02, {layer.second});
        std::vector<long> ring = xy;
        ring.push_back(xy[0]);
        ring.push_back(xy[1]);
        longs(0x1003, ring);
        record(0x1100);
    }

    void box(const Shape& s) { polygon(s.layer, {s.x0, s.y0, s.x1, s.y0, s.x1, s.y1, s.x0, s.y1}); }

    void path(const LayerKey& layer, int type, long width, const std::vector<long>& xy)
    {
        record(0x0900);
        shorts(0x0D02, {layer.first});
        shorts(0x0E02, {layer.second});
        shorts(0x2102, {type});
        longs(0x0F03, {width});
        longs(0x1003, xy);
        record(0x1100);
    }

    void label(const Tag& tag)
    {
        record(0x0C00);
        shorts(0x0D02, {Metal1Label.first});
        shorts(0x1602, {Metal1Label.second});
        longs(0x1003, {tag.x, tag.y});
        text(0x1906, tag.net);
        record(0x1100);
    }

    void sref(const std::string& name, long x, long y, double angle = 0, bool reflect = false, double mag = 1)
    {
        record(0x0A00);
        text(0x1206, name);
        transform(angle, reflect, mag);
        longs(0x1003, {x, y});
        record(0x1100);
    }

    void aref(const std::string& name, long x, long y, int columns, int rows, long across, long up)
    {
        record(0x0B00);
        text(0x1206, name);
        shorts(0x1302, {columns, rows});
        longs(0x1003, {x, y, x + columns * across, y, x, y + rows * up});
        record(0x1100);
    }

    void boxElement(const LayerKey& layer)
    {
        record(0x2D00);
        shorts(0x0D02, {layer.first});
        shorts(0x2E02, {0});
        longs(0x1003, {0, 0, 100, 0, 100, 100, 0, 100, 0, 0});
        record(0x1100);
    }

    std::vector<std::uint8_t> bytes()
    {
        std::vector<std::uint8_t> all = bytes_;
        const std::uint8_t endlib[] = {0, 4, 0x04, 0};
        all.insert(all.end(), std::begin(endlib), std::end(endlib));
        return all;
    }

private:
    void record(std::uint16_t type, const std::vector<std::uint8_t>& body = {})
    {
        const std::size_t length = body.size() + 4;
        put({static_cast<std::uint8_t>(length >> 8), static_cast<std::uint8_t>(length), static_cast<std::uint8_t>(type >> 8), static_cast<std::uint8_t>(type)});
        put(body);
    }
    void shorts(std::uint16_t type, const std::vector<int>& values)
    {
        std::vector<std::uint8_t> body;
        for (int v : values) body.insert(body.end(), {static_cast<std::uint8_t>(v >> 8), static_cast<std::uint8_t>(v)});
        record(type, body);
    }
    void longs(std::uint16_t type, const std::vector<long>& values)
    {
        std::vector<std::uint8_t> body;
        for (long v : values)
            for (int shift = 24; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(v >> shift));
        record(type, body);
    }
    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        std::vector<std::uint8_t> body;
        for (double v : values) {
            const std::uint64_t bits = encodeReal(v);
            for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, body);
    }
    void text(std::uint16_t type, const std::string& value)
    {
        std::vector<std::uint8_t> body(value.begin(), value.end());
        if (body.size() % 2) body.push_back(0);
        record(type, body);
    }
    void transform(double angle, bool reflect, double mag)
    {
        if (!reflect && angle == 0 && mag == 1) return;
        shorts(0x1A01, {reflect ? 0x8000 : 0});
        if (mag != 1) reals(0x1B05, {mag});
        if (angle != 0) reals(0x1C05, {angle});
    }
    void put(const std::vector<std::uint8_t>& more) { bytes_.insert(bytes_.end(), more.begin(), more.end()); }

    const std::vector<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    std::vector<std::uint8_t> bytes_;
};

// ---------------------------------------------------------------------------
// Layouts
// ---------------------------------------------------------------------------
constexpr long Height = 5460;

struct Drawing {
    std::vector<Shape> shapes;
    std::vector<Tag> tags;

    // An NMOS with its gate on the left and its drain, contacted, on the
    // right. The drain is x+630 to x+1500 and y to y+740.
    void nmos(long x, long y, const std::string& net, bool labelled = true)
    {
        shapes.push_back({Activ, x, y, x + 1500, y + 740});
        shapes.push_back({GatPoly, x + 500, y - 180, x + 630, y + 920});
        shapes.push_back({Cont, x + 1000, y + 290, x + 1160, y + 450});
        shapes.push_back({Metal1, x + 930, y + 220, x + 1230, y + 520});
        if (labelled) tags.push_back({net, x + 1080, y + 370});
    }

    void pmos(long x, long y, const std::string& net)
    {
        nmos(x, y, net);
        shapes.push_back({NWell, x - 300, y - 300, x + 1800, y + 1040});
    }

    // The same drawing mirrored about the diagonal, which is what a
    // reflection followed by a quarter turn does, then moved
    Drawing transposed(long dx, long dy) const
    {
        Drawing turned;
        for (const Shape& s : shapes) turned.shapes.push_back({s.layer, s.y0 + dx, s.x0 + dy, s.y1 + dx, s.x1 + dy});
        for (const Tag& t : tags) turned.tags.push_back({t.net, t.y + dx, t.x + dy});
        return turned;
    }

    void draw(Gds& gds) const
    {
        for (const Shape& s : shapes) gds.box(s);
        for (const Tag& t : tags) gds.label(t);
    }
};

Gds flatCell(const std::string& cell, const Drawing& drawing, long width = 20000)
{
    Gds gds;
    gds.begin(cell);
    gds.box({PrBoundary, 0, 0, width, Height});
    drawing.draw(gds);
    gds.end();
    return gds;
}

std::string folderFor(const std::string& cell)
{
    const std::string folder = std::string(CHECK_WORK) + "/" + cell;
    std::filesystem::create_directories(folder);
    return folder;
}

void save(const std::vector<std::uint8_t>& bytes, const std::string& path)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
}

// Writes the cell into its own folder and measures the pairs listed
Measurement run(const std::string& cell, Gds gds, const std::string& pairs)
{
    const std::string folder = folderFor(cell);
    save(gds.bytes(), folder + "/" + cell + ".gds");
    return measure(parsePairs(pairs, cell + "_pairs"), folder);
}

// Two NMOS drains with the gap between them along x
Drawing apart(long gap)
{
    Drawing drawing;
    drawing.nmos(0, 1000, "a");
    drawing.nmos(gap + 870, 1000, "b");
    return drawing;
}

// b's NMOS, and a transistor t whose 0.4 um gate rises past its Activ to a
// poly contact. The drain of y, 13.13 um to the right of b's, drives that
// gate through Metal1.
Drawing drivenGate(bool labelled = true)
{
    Drawing drawing;
    drawing.nmos(0, 1000, "b");
    drawing.shapes.push_back({Activ, 3500, 1000, 5000, 1740});
    drawing.shapes.push_back({GatPoly, 4000, 820, 4400, 3200});
    drawing.shapes.push_back({Cont, 4120, 2900, 4280, 3060});
    drawing.shapes.push_back({Metal1, 4050, 2830, 15230, 3130});
    drawing.nmos(14000, 1000, "y", labelled);
    drawing.shapes.push_back({Metal1, 14930, 1220, 15230, 3130});
    return drawing;
}

// A contact and its Metal1 pad, named net unless that is empty, with the
// contact's lower left corner at x, y
void pad(Drawing& drawing, const std::string& net, long x, long y)
{
    drawing.shapes.push_back({Cont, x, y, x + 160, y + 160});
    drawing.shapes.push_back({Metal1, x - 70, y - 70, x + 230, y + 230});
    if (!net.empty()) drawing.tags.push_back({net, x + 80, y + 80});
}

// a and b 2.8 um apart, and at x = 10 um an NMOS with a 0.4 um gate and an
// unlabelled contact with its lower left corner at x, y
Drawing spareGate(long x, long y)
{
    Drawing drawing = apart(2800);
    drawing.shapes.push_back({Activ, 10000, 1000, 11500, 1740});
    drawing.shapes.push_back({GatPoly, 10500, 820, 10900, 2400});
    pad(drawing, "", x, y);
    return drawing;
}

// Where each record starts
std::vector<std::size_t> recordStarts(const std::vector<std::uint8_t>& bytes)
{
    std::vector<std::size_t> starts;
    for (std::size_t at = 0; at + 4 <= bytes.size(); at += (bytes[at] << 8) | bytes[at + 1]) starts.push_back(at);
    return starts;
}

}  // namespace

// ---------------------------------------------------------------------------
// Spacing
// ---------------------------------------------------------------------------
CASE(spacing_at_the_limit_passes_and_below_it_fails)
{
    const Measurement edge = run("spacing_edge", flatCell("spacing_edge", apart(2800)), "spacing_edge a pwell b pwell drawn 2.8 apart\n");
    EXPECT(edge.spacings.size() == 1);
    EXPECT_NEAR(edge.spacings[0].microns, 2.8, 1e-9);
    EXPECT(figures(edge) == "pair_spacing_um = 2.8000\nspacing_a_pwell_b_pwell_um = 2.8000\nrail_distance_um = 1.0000\n");
    EXPECT(closerThan(edge, 2.8).empty());
    EXPECT(closerThan(edge, 2.805).size() == 1);

    // One grid step either side of 2.8 um
    const Measurement inside = run("spacing_inside", flatCell("spacing_inside", apart(2799)), "spacing_inside a pwell b pwell x\n");
    const Measurement outside = run("spacing_outside", flatCell("spacing_outside", apart(2801)), "spacing_outside a pwell b pwell x\n");
    EXPECT(closerThan(inside, 2.8).size() == 1);
    EXPECT(closerThan(outside, 2.8).empty());
    EXPECT(closerThan(inside, 2.8)[0].find("spacing_inside a (pwell) to b (pwell) is 2.7990 um") != std::string::npos);
}

CASE(nearest_of_two_drains_nearer_drawn_first)
{
    // b at 2.0 um to the right of a's drain and 3.0 um to its left
    Drawing drawing;
    drawing.nmos(5000, 1000, "a");
    drawing.nmos(7870, 1000, "b");
    drawing.nmos(1130, 1000, "b");
    const Measurement m = run("nearer_first", flatCell("nearer_first", drawing), "nearer_first a pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 2.0, 1e-9);
    EXPECT_NEAR(m.spacings[0].first.x1, 6.5, 1e-9);
    EXPECT_NEAR(m.spacings[0].second.x0, 8.5, 1e-9);
    EXPECT(m.drains.size() == 3);
}

CASE(nearest_of_two_drains_nearer_drawn_last)
{
    Drawing drawing;
    drawing.nmos(1130, 1000, "b");
    drawing.nmos(5000, 1000, "a");
    drawing.nmos(7870, 1000, "b");
    const Measurement m = run("nearer_last", flatCell("nearer_last", drawing), "nearer_last a pwell b pwell x\nnearer_last b pwell a pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 2.0, 1e-9);
    EXPECT_NEAR(m.spacings[1].microns, 2.0, 1e-9);
    EXPECT_NEAR(m.spacings[1].first.x0, 8.5, 1e-9);
}

CASE(diagonal_offset_gives_the_hypotenuse)
{
    // 0.3 um across and 0.4 um up between the drains
    Drawing drawing;
    drawing.nmos(0, 1000, "a");
    drawing.nmos(1170, 2140, "b");
    const Measurement m = run("diagonal", flatCell("diagonal", drawing), "diagonal a pwell b pwell 3-4-5\n");
    EXPECT_NEAR(m.spacings[0].microns, 0.5, 1e-12);
    EXPECT(figures(m).rfind("pair_spacing_um = 0.5000\n", 0) == 0);
}

CASE(own_pair_leaves_pair_spacing_in_either_order)
{
    // b 2.0 um and c 3.0 um from a's drain
    Drawing drawing;
    drawing.nmos(5000, 1000, "a");
    drawing.nmos(7870, 1000, "b");
    drawing.nmos(1130, 1000, "c");
    const std::string near = "own a pwell b pwell x\n", far = "own a pwell c pwell x\n";
    const Measurement nearFirst = run("own", flatCell("own", drawing), near + far);
    const Measurement farFirst = run("own", flatCell("own", drawing), far + near);
    const std::string nearLine = "spacing_a_pwell_b_pwell_um = 2.0000\n", farLine = "spacing_a_pwell_c_pwell_um = 3.0000\n";
    const std::string rail = "rail_distance_um = 1.0000\n";

    EXPECT(figures(nearFirst) == "pair_spacing_um = 2.0000\npair_spacing_um = 3.0000\n" + nearLine + farLine + rail);
    EXPECT(figures(nearFirst, {"a_pwell_b_pwell"}) == "pair_spacing_um = 3.0000\n" + nearLine + farLine + rail);
    EXPECT(figures(nearFirst, {"a_pwell_c_pwell"}) == "pair_spacing_um = 2.0000\n" + nearLine + farLine + rail);
    EXPECT(figures(farFirst, {"a_pwell_b_pwell"}) == "pair_spacing_um = 3.0000\n" + farLine + nearLine + rail);
    EXPECT(figures(farFirst, {"a_pwell_c_pwell"}) == "pair_spacing_um = 2.0000\n" + farLine + nearLine + rail);
    EXPECT(figures(farFirst, {"a_pwell_b_pwell", "a_pwell_c_pwell"}) == farLine + nearLine + rail);

    // The limit check still sees every pair
    EXPECT(closerThan(nearFirst, 2.8).size() == 1);
    EXPECT(closerThan(farFirst, 2.8).size() == 1);
}

CASE(wells_are_kept_apart)
{
    Drawing drawing;
    drawing.pmos(0, 3000, "a");
    drawing.nmos(0, 1000, "a");
    drawing.nmos(4000, 1000, "b");
    drawing.pmos(4000, 3000, "b");
    const Measurement m = run("wells", flatCell("wells", drawing), "wells a nwell b nwell x\nwells a pwell b nwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 3.13, 1e-9);
    EXPECT_NEAR(m.spacings[1].microns, std::hypot(3.13, 1.26), 1e-9);
    EXPECT(m.drains.size() == 4);
    EXPECT_NEAR(m.railDistance, 1.0, 1e-9);
    EXPECT_NEAR(m.drains[0].fromTop, Height * 1e-3 - 3.74, 1e-9);
    const std::string text = report(m);
    EXPECT(text.find("wells a nwell b nwell 3.1300 0.6300 3.0000 1.5000 3.7400 4.6300 3.0000 5.5000 3.7400 x\n") != std::string::npos);
    EXPECT(text.find("wells a nwell 0.6300 3.0000 1.5000 3.7400 3.0000 1.7200\n") != std::string::npos);
}

// ---------------------------------------------------------------------------
// Hierarchy and connectivity
// ---------------------------------------------------------------------------
CASE(reflected_quarter_turn_matches_the_flat_drawing)
{
    Drawing drawing;
    drawing.nmos(0, 1000, "a");
    drawing.nmos(1170, 2140, "b");
    drawing.nmos(3000, 1000, "b");
    const std::string pairs = "a pwell b pwell x\n";

    Gds placed;
    placed.begin("turned_child");
    drawing.draw(placed);
    placed.end();
    placed.begin("turned");
    placed.box({PrBoundary, 0, 0, 20000, Height});
    placed.sref("turned_child", 500, 200, 90, true);
    placed.end();
    const Measurement viaReference = run("turned", placed, "turned " + pairs);
    const Measurement flat = run("turned_flat", flatCell("turned_flat", drawing.transposed(500, 200)), "turned_flat " + pairs);

    EXPECT_NEAR(viaReference.spacings[0].microns, 0.5, 1e-12);
    EXPECT_NEAR(viaReference.spacings[0].microns, flat.spacings[0].microns, 1e-12);
    EXPECT_NEAR(viaReference.railDistance, flat.railDistance, 1e-12);
    EXPECT_NEAR(viaReference.railDistance, 0.76, 1e-12);

    // Distances alone do not show a lost reflection, the corners do
    auto same = [](const Box& a, const Box& b) {
        return std::fabs(a.x0 - b.x0) + std::fabs(a.y0 - b.y0) + std::fabs(a.x1 - b.x1) + std::fabs(a.y1 - b.y1) < 1e-12;
    };
    EXPECT(same(viaReference.spacings[0].first, flat.spacings[0].first));
    EXPECT(same(viaReference.spacings[0].second, flat.spacings[0].second));
    EXPECT(viaReference.drains.size() == 3 && flat.drains.size() == 3);
    for (std::size_t k = 0; k < 3 && k < viaReference.drains.size() && k < flat.drains.size(); ++k) EXPECT(same(viaReference.drains[k].box, flat.drains[k].box));
}

CASE(array_reference_places_every_column)
{
    Drawing unit;
    unit.nmos(0, 0, "a");
    Gds gds;
    gds.begin("array_unit");
    unit.draw(gds);
    gds.end();
    gds.begin("array");
    gds.box({PrBoundary, 0, 0, 20000, Height});
    gds.aref("array_unit", 0, 1000, 3, 1, 3000, 2000);
    Drawing right;
    right.nmos(7870, 1000, "b");
    right.draw(gds);
    gds.end();
    const Measurement m = run("array", gds, "array a pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 1.0, 1e-9);
    EXPECT_NEAR(m.spacings[0].first.x0, 6.63, 1e-9);
    EXPECT(m.drains.size() == 4);
}

CASE(drain_reached_through_metal2)
{
    // a's device carries no label; its name sits on a Metal1 pad joined by a
    // bent Metal2 path through Via1 at both ends
    Drawing drawing;
    drawing.nmos(0, 1000, "a", false);
    drawing.nmos(8000, 1000, "b");
    drawing.shapes.push_back({Metal1, 5000, 3000, 5400, 3400});
    drawing.tags.push_back({"a", 5200, 3200});
    drawing.shapes.push_back({Via1, 1000, 1290, 1160, 1450});

    Gds linked;
    linked.begin("through_metal2");
    linked.box({PrBoundary, 0, 0, 20000, Height});
    drawing.draw(linked);
    linked.box({Via1, 5120, 3120, 5280, 3280});
    linked.path(Metal2, 2, 200, {1080, 1370, 1080, 3200, 5200, 3200});
    linked.end();
    const Measurement m = run("through_metal2", linked, "through_metal2 a pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 7.13, 1e-9);

    // Without the far via the pad is a net of its own
    Gds open;
    open.begin("through_metal2_open");
    open.box({PrBoundary, 0, 0, 20000, Height});
    drawing.draw(open);
    open.path(Metal2, 2, 200, {1080, 1370, 1080, 3200, 5200, 3200});
    open.end();
    EXPECT_THROW(run("through_metal2_open", open, "through_metal2_open a pwell b pwell x\n"), InputError, "a has no drain in pwell in through_metal2_open");
}

CASE(drain_reached_through_metal3)
{
    Drawing drawing;
    drawing.nmos(0, 1000, "a", false);
    drawing.nmos(8000, 1000, "b");
    drawing.shapes.push_back({Metal1, 5000, 3000, 5400, 3400});
    drawing.tags.push_back({"a", 5200, 3200});
    for (long x : {1000L, 5120L}) {
        const long y = x == 1000 ? 1290 : 3120;
        drawing.shapes.push_back({Via1, x, y, x + 160, y + 160});
        drawing.shapes.push_back({Metal2, x - 100, y - 100, x + 260, y + 260});
        drawing.shapes.push_back({Via2, x, y, x + 160, y + 160});
    }
    drawing.shapes.push_back({Metal3, 900, 1190, 1260, 3380});
    drawing.shapes.push_back({Metal3, 1260, 3020, 5380, 3380});
    const Measurement m = run("through_metal3", flatCell("through_metal3", drawing), "through_metal3 a pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 7.13, 1e-9);
}

// ---------------------------------------------------------------------------
// Stream faults
// ---------------------------------------------------------------------------
CASE(missing_truncated_and_garbled_streams_fail)
{
    EXPECT_THROW(measure(parsePairs("no_such_cell a pwell b pwell x\n", "case"), folderFor("missing")), InputError, "cannot read");

    const std::vector<std::uint8_t> whole = flatCell("faults", apart(2800)).bytes();
    const std::vector<std::size_t> starts = recordStarts(whole);
    EXPECT(starts.size() > 20);
    auto parse = [](const std::vector<std::uint8_t>& bytes) { return parseGds(bytes, "faults", kitLayers(), "faults.gds"); };
    EXPECT(parse(whole).polygons.size() == 9);

    // Cut inside the XY record of the first boundary
    std::size_t xy = 0;
    for (std::size_t at : starts)
        if (whole[at + 2] == 0x10) {
            xy = at;
            break;
        }
    EXPECT_THROW(parse(std::vector<std::uint8_t>(whole.begin(), whole.begin() + static_cast<long>(xy) + 9)), InputError, "truncated in the XY record");
    EXPECT_THROW(parse(std::vector<std::uint8_t>(whole.begin(), whole.end() - 4)), InputError, "truncated");
    EXPECT_THROW(parse(std::vector<std::uint8_t>(whole.begin(), whole.begin() + 3)), InputError, "truncated");
    EXPECT_THROW(parse({}), InputError, "truncated");

    // No HEADER first, an odd length, a length too short for a header
    EXPECT_THROW(parse(std::vector<std::uint8_t>(whole.begin() + static_cast<long>(starts[1]), whole.end())), InputError,
                 "garbled, the file does not start with a HEADER record");
    std::vector<std::uint8_t> odd = whole;
    odd[starts[1] + 1] += 1;
    EXPECT_THROW(parse(odd), InputError, "garbled, record length 29 at byte 6");
    std::vector<std::uint8_t> tiny = whole;
    tiny[starts[2]] = 0;
    tiny[starts[2] + 1] = 2;
    EXPECT_THROW(parse(tiny), InputError, "garbled, record length 2");
    std::vector<std::uint8_t> wrongType = whole;
    wrongType[starts[3] + 3] = 2;
    EXPECT_THROW(parse(wrongType), InputError, "garbled, UNITS at byte");

    // A file of the right cell holding nothing named so
    EXPECT_THROW(parseGds(whole, "other", kitLayers(), "faults.gds"), InputError, "no structure named other");
}

CASE(references_that_cannot_be_read_fail)
{
    Drawing unit;
    unit.nmos(0, 0, "a");
    auto placedWith = [&](double angle, double mag) {
        Gds gds;
        gds.begin("unit");
        unit.draw(gds);
        gds.end();
        gds.begin("top");
        gds.box({PrBoundary, 0, 0, 20000, Height});
        gds.sref("unit", 0, 1000, angle, false, mag);
        gds.end();
        return gds.bytes();
    };
    EXPECT(parseGds(placedWith(270, 1), "top", kitLayers(), "case").polygons.size() == 5);
    EXPECT_THROW(parseGds(placedWith(45, 1), "top", kitLayers(), "case"), InputError, "turned by 45 degrees, only multiples of 90");
    EXPECT_THROW(parseGds(placedWith(0, 2), "top", kitLayers(), "case"), InputError, "magnification 2");

    Gds dangling;
    dangling.begin("top");
    dangling.sref("nowhere", 0, 0);
    dangling.end();
    EXPECT_THROW(parseGds(dangling.bytes(), "top", kitLayers(), "case"), InputError, "places nowhere, which is not in the file");
}

// ---------------------------------------------------------------------------
// Layout faults
// ---------------------------------------------------------------------------
CASE(unknown_label_fails)
{
    EXPECT_THROW(run("unknown", flatCell("unknown", apart(2800)), "unknown a pwell c pwell x\n"), InputError, "unknown label c in unknown");
}

CASE(net_without_a_drain_in_its_well_fails)
{
    EXPECT_THROW(run("no_drain", flatCell("no_drain", apart(2800)), "no_drain a nwell b pwell x\n"), InputError, "a has no drain in nwell in no_drain");
}

CASE(label_on_no_metal1_fails)
{
    Drawing drawing = apart(2800);
    drawing.tags.push_back({"c", 15000, 3000});
    EXPECT_THROW(run("bare_label", flatCell("bare_label", drawing), "bare_label a pwell b pwell x\n"), InputError,
                 "label c at (15, 3) um is on no Metal1 in bare_label");
}

CASE(shorted_labels_fail)
{
    Drawing drawing = apart(2800);
    drawing.tags.push_back({"c", 1000, 1300});
    EXPECT_THROW(run("shorted", flatCell("shorted", drawing), "shorted a pwell b pwell x\n"), InputError, "labels a and c are shorted in shorted");

    // One name on two pieces joins them, and a second name on either is a short
    Drawing joined = apart(2800);
    joined.tags.push_back({"a", 4700, 1300});
    EXPECT_THROW(run("shorted_by_name", flatCell("shorted_by_name", joined), "shorted_by_name a pwell b pwell x\n"), InputError, "are shorted");
}

CASE(drain_half_in_nwell_fails)
{
    Drawing drawing = apart(2800);
    drawing.shapes.push_back({NWell, -300, 700, 1000, 2000});
    EXPECT_THROW(run("half_well", flatCell("half_well", drawing), "half_well a pwell b pwell x\n"), InputError,
                 "drain diffusion at (0.63, 1)-(1.5, 1.74) um is partly in NWell in half_well");
}

CASE(non_manhattan_polygon_fails)
{
    Gds gds;
    gds.begin("slanted");
    gds.box({PrBoundary, 0, 0, 20000, Height});
    apart(2800).draw(gds);
    gds.polygon(Metal1, {10000, 1000, 11000, 1000, 10000, 2000});
    gds.end();
    EXPECT_THROW(run("slanted", gds, "slanted a pwell b pwell x\n"), InputError, "non-Manhattan polygon on Metal1 (8/0) at (10, 1) um in slanted");

    // On a layer that is not read it does no harm
    Gds ignored;
    ignored.begin("slanted_elsewhere");
    ignored.box({PrBoundary, 0, 0, 20000, Height});
    apart(2800).draw(ignored);
    ignored.polygon({44, 0}, {10000, 1000, 11000, 1000, 10000, 2000});
    ignored.end();
    EXPECT_NEAR(run("slanted_elsewhere", ignored, "slanted_elsewhere a pwell b pwell x\n").spacings[0].microns, 2.8, 1e-9);
}

CASE(box_element_fails)
{
    Gds gds;
    gds.begin("boxed");
    gds.box({PrBoundary, 0, 0, 20000, Height});
    apart(2800).draw(gds);
    gds.boxElement(Metal1);
    gds.end();
    EXPECT_THROW(run("boxed", gds, "boxed a pwell b pwell x\n"), InputError, "unsupported element BOX in structure boxed");
}

CASE(missing_prboundary_fails)
{
    Gds gds;
    gds.begin("unbounded");
    apart(2800).draw(gds);
    gds.end();
    EXPECT_THROW(run("unbounded", gds, "unbounded a pwell b pwell x\n"), InputError, "unbounded has no prBoundary");
}

// ---------------------------------------------------------------------------
// Contacts on gates
// ---------------------------------------------------------------------------
CASE(contact_on_a_gate_fails)
{
    EXPECT_THROW(run("on_gate", flatCell("on_gate", spareGate(10620, 1290)), "on_gate a pwell b pwell x\n"), InputError,
                 "Cont at (10.62, 1.29)-(10.78, 1.45) um is on the gate at (10.5, 1)-(10.9, 1.74) um, where GatPoly crosses Activ, in on_gate");

    Drawing twice = spareGate(10620, 1290);
    pad(twice, "", 10620, 1000);
    EXPECT_THROW(run("on_gate_twice", flatCell("on_gate_twice", twice), "on_gate_twice a pwell b pwell x\n"), InputError,
                 "Cont at (10.62, 1.29)-(10.78, 1.45) um, the first of 2 such contacts, is on the gate");
}

CASE(contact_beside_a_gate_passes_and_one_step_in_fails)
{
    // On the GatPoly above the Activ, then on the drain right of the gate
    const std::string pairs = " a pwell b pwell x\n";
    EXPECT_NEAR(run("above_gate", flatCell("above_gate", spareGate(10620, 1740)), "above_gate" + pairs).spacings[0].microns, 2.8, 1e-9);
    EXPECT_THROW(run("above_gate_in", flatCell("above_gate_in", spareGate(10620, 1739)), "above_gate_in" + pairs), InputError,
                 "Cont at (10.62, 1.739)-(10.78, 1.899) um is on the gate at (10.5, 1)-(10.9, 1.74) um");
    EXPECT_NEAR(run("right_of_gate", flatCell("right_of_gate", spareGate(10900, 1290)), "right_of_gate" + pairs).spacings[0].microns, 2.8, 1e-9);
    EXPECT_THROW(run("right_of_gate_in", flatCell("right_of_gate_in", spareGate(10899, 1290)), "right_of_gate_in" + pairs), InputError,
                 "Cont at (10.899, 1.29)-(11.059, 1.45) um is on the gate at (10.5, 1)-(10.9, 1.74) um");
}

CASE(gate_driven_through_a_poly_contact_passes)
{
    const Measurement m = run("driven_gate", flatCell("driven_gate", drivenGate()), "driven_gate y pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 13.13, 1e-9);
    EXPECT(m.drains.size() == 2);
}

CASE(listed_net_reaching_drains_through_a_gate_fails)
{
    // a's only pad sits on t's gate, whose nearer edge is 2.5 um from b's
    // drain. Joined to the gate, a would be measured to y's drain at 13.13 um.
    Drawing onGate = drivenGate(false);
    pad(onGate, "a", 4120, 1290);
    EXPECT_THROW(run("reach", flatCell("reach", onGate), "reach a pwell b pwell x\n"), InputError,
                 "a reaches the drain at (14.63, 1)-(15.5, 1.74) um of another net only through the Cont at (4.12, 1.29)-(4.28, 1.45) um "
                 "on the gate at (4, 1)-(4.4, 1.74) um in reach");

    // From the gate's side, y reaches a's drain, named on both pieces
    Drawing fromGate = drivenGate();
    pad(fromGate, "a", 4120, 1290);
    fromGate.nmos(7000, 1000, "a");
    EXPECT_THROW(run("reach_back", flatCell("reach_back", fromGate), "reach_back y pwell b pwell x\n"), InputError,
                 "y reaches the drain at (7.63, 1)-(8.5, 1.74) um of another net only through the Cont at (4.12, 1.29)-(4.28, 1.45) um");

    // Where y reaches a pad with no drain, the contact itself is refused
    Drawing noDrain = drivenGate();
    pad(noDrain, "a", 4120, 1290);
    EXPECT_THROW(run("reach_none", flatCell("reach_none", noDrain), "reach_none y pwell b pwell x\n"), InputError,
                 "Cont at (4.12, 1.29)-(4.28, 1.45) um is on the gate at (4, 1)-(4.4, 1.74) um, where GatPoly crosses Activ, in reach_none");
}

CASE(pad_beside_a_gate_passes_and_one_step_in_fails)
{
    // On t's drain the pad makes it a's, 2.9 um from b's
    Drawing beside = drivenGate(false);
    pad(beside, "a", 4400, 1290);
    const Measurement m = run("pad_beside", flatCell("pad_beside", beside), "pad_beside a pwell b pwell x\n");
    EXPECT_NEAR(m.spacings[0].microns, 2.9, 1e-9);
    EXPECT_NEAR(m.spacings[0].first.x0, 4.4, 1e-9);

    Drawing into = drivenGate(false);
    pad(into, "a", 4399, 1290);
    EXPECT_THROW(run("pad_into", flatCell("pad_into", into), "pad_into a pwell b pwell x\n"), InputError,
                 "a reaches the drain at (14.63, 1)-(15.5, 1.74) um of another net only through the Cont at (4.399, 1.29)-(4.559, 1.45) um");
}

// ---------------------------------------------------------------------------
// Extracted netlist
// ---------------------------------------------------------------------------
const char* extracted = R"(* a latch, extracted
.subckt latch D Q VDD VSS
X0 a b VDD VDD sg13_hv_pmos w=0.5u l=0.4u
X1 VSS q a VSS sg13_hv_nmos w=0.3u l=0.45u
Cw0 a c 1e-16
.ends latch
)";

std::string netlistFile(const std::string& name, const std::string& text)
{
    std::filesystem::create_directories(CHECK_WORK);
    const std::string path = std::string(CHECK_WORK) + "/" + name + ".spice";
    std::ofstream(path) << text;
    return path;
}

CASE(netlist_confirms_the_drains_of_each_well)
{
    const std::string path = netlistFile("latch", extracted);
    confirmDrains(parsePairs("latch A nwell A pwell x\n", "pairs.txt"), path);
    EXPECT_THROW(confirmDrains(parsePairs("latch a nwell c pwell x\n", "pairs.txt"), path), InputError,
                 "c of latch is the drain of no NMOS device in " + path);
    EXPECT_THROW(confirmDrains(parsePairs("latch b nwell a pwell x\n", "pairs.txt"), path), InputError,
                 "b of latch is the drain of no PMOS device in " + path);
    EXPECT_THROW(confirmDrains(parsePairs("other a nwell a pwell x\n", "pairs.txt"), path), InputError, "holds no whole subcircuit other");
}

CASE(garbled_netlists_fail)
{
    const std::vector<Pair> pairs = parsePairs("latch a nwell a pwell x\n", "pairs.txt");
    EXPECT_THROW(confirmDrains(pairs, netlistFile("open", ".subckt latch a\nX0 a b VDD VDD sg13_hv_pmos\n")), InputError, "holds no whole subcircuit latch");
    EXPECT_THROW(confirmDrains(pairs, netlistFile("empty", ".subckt latch a\nCw0 a b 1e-16\n.ends\n")), InputError, "holds no MOS device");
    EXPECT_THROW(confirmDrains(pairs, std::string(CHECK_WORK) + "/no_such_netlist.spice"), InputError, "cannot read");
}

CASE(garbled_pairs_lines_fail)
{
    EXPECT_THROW(parsePairs("# header\n\ncell a pwell b\n", "pairs.txt"), InputError, "pairs.txt:3: expected 'CELL FIRST_NET FIRST_WELL SECOND_NET SECOND_WELL SOURCE'");
    EXPECT_THROW(parsePairs("cell a pwell b xwell source\n", "pairs.txt"), InputError, "pairs.txt:1: expected nwell or pwell, not 'xwell'");
    EXPECT_THROW(parsePairs("cell a pwell b nwell   # no source\n", "pairs.txt"), InputError, "pairs.txt:1: expected a SOURCE");
    EXPECT_THROW(parsePairs("# only comments\n\n", "pairs.txt"), InputError, "pairs.txt lists no pairs");
    EXPECT_THROW(readPairs(std::string(CHECK_WORK) + "/no_such_pairs.txt"), InputError, "cannot read");

    const std::vector<Pair> pairs = parsePairs("  # listed\ncell a nwell b pwell  SEU note, rev 2  \n", "pairs.txt");
    EXPECT(pairs.size() == 1 && pairs[0].line == 2 && pairs[0].source == "SEU note, rev 2");
    EXPECT(pairs[0].firstWell == Well::N && pairs[0].secondWell == Well::P);

    // A repeated row, also in other case, would print one figure twice
    EXPECT_THROW(parsePairs("cell a pwell b pwell x\n\ncell A pwell B pwell y\n", "pairs.txt"), InputError,
                 "pairs.txt:3: repeats the pair a_pwell_b_pwell of cell from line 1");
    EXPECT(parsePairs("cell a pwell b pwell x\ncell a nwell b nwell x\ncell b pwell a pwell x\nother a pwell b pwell x\n", "pairs.txt").size() == 4);
}

CASE(pairs_are_named_by_nets_and_wells)
{
    const std::vector<Pair> pairs = parsePairs("ixw_dff_fb mQR pwell mA nwell x\nixw_dff_fb mA nwell mQR pwell x\n", "pairs.txt");
    EXPECT(pairName(pairs[0]) == "mqr_pwell_ma_nwell");
    EXPECT(pairName(pairs[1]) == "ma_nwell_mqr_pwell");
    confirmOwn(pairs, {});
    confirmOwn(pairs, {"mqr_pwell_ma_nwell", "ma_nwell_mqr_pwell"});
    EXPECT_THROW(confirmOwn(pairs, {"mqr_ma"}), InputError,
                 "--own mqr_ma names no listed pair; a pair is named by its nets and wells in file order, in lower case, as mqr_pwell_ma_nwell");
    EXPECT_THROW(confirmOwn(pairs, {"mqr_pwell_ma_nwell", "mqr_pwell_ma_pwell"}), InputError, "--own mqr_pwell_ma_pwell names no listed pair");
    EXPECT_THROW(confirmOwn({}, {"mqr_pwell_ma_nwell"}), InputError, "--own mqr_pwell_ma_nwell names no listed pair; a pair is named by its nets and wells in file order, in lower case");
}

// The command-line tests measure cells written here: drains 2.8 um apart, a
// listed net's pad on a gate, and a lone contact on a gate
int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "--write") {
        const std::string folder = argv[2];
        std::filesystem::create_directories(folder);
        Drawing onGate = drivenGate(false);
        pad(onGate, "a", 4120, 1290);
        save(flatCell("ixw_case", apart(2800)).bytes(), folder + "/ixw_case.gds");
        save(flatCell("ixw_case_gate", onGate).bytes(), folder + "/ixw_case_gate.gds");
        save(flatCell("ixw_case_on_gate", spareGate(10620, 1290)).bytes(), folder + "/ixw_case_on_gate.gds");
        return 0;
    }
    return check::run();
}
