// ---------------------------------------------------------------------------
// shapes.cpp -- rectangles, nets and drain diffusions of a flat cell
// ---------------------------------------------------------------------------
#include "shapes.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <numeric>
#include <sstream>

namespace ixw::check {

const LayerNames& kitLayers()
{
    static const LayerNames names = {
        {Activ, "Activ"},   {GatPoly, "GatPoly"}, {Cont, "Cont"},   {Metal1, "Metal1"}, {Metal1Label, "Metal1 label"}, {Metal2, "Metal2"},
        {Via1, "Via1"},     {Via2, "Via2"},       {Metal3, "Metal3"}, {NWell, "NWell"},  {PrBoundary, "prBoundary"},
    };
    return names;
}

// ---------------------------------------------------------------------------
// Rectangles
// ---------------------------------------------------------------------------
bool overlaps(const Rect& a, const Rect& b)
{
    return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
}

bool joins(const Rect& a, const Rect& b)
{
    const std::int64_t across = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    const std::int64_t up = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return across >= 0 && up >= 0 && (across > 0 || up > 0);
}

bool contains(const Rect& r, Point p)
{
    return p.x >= r.x0 && p.x <= r.x1 && p.y >= r.y0 && p.y <= r.y1;
}

double gap(const Rect& a, const Rect& b)
{
    const std::int64_t dx = std::max<std::int64_t>({0, a.x0 - b.x1, b.x0 - a.x1});
    const std::int64_t dy = std::max<std::int64_t>({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::hypot(static_cast<double>(dx), static_cast<double>(dy));
}

Rect bounds(const std::vector<Rect>& rects)
{
    Rect all = rects.front();
    for (const Rect& r : rects) {
        all.x0 = std::min(all.x0, r.x0);
        all.y0 = std::min(all.y0, r.y0);
        all.x1 = std::max(all.x1, r.x1);
        all.y1 = std::max(all.y1, r.y1);
    }
    return all;
}

bool manhattan(const std::vector<Point>& ring)
{
    for (std::size_t k = 0; k < ring.size(); ++k) {
        const Point a = ring[k], b = ring[(k + 1) % ring.size()];
        if (a.x != b.x && a.y != b.y) return false;
    }
    return true;
}

std::vector<Rect> decompose(const std::vector<Point>& ring)
{
    struct Edge {
        std::int64_t x, low, high;
    };
    std::vector<Edge> edges;
    std::vector<std::int64_t> levels;
    for (std::size_t k = 0; k < ring.size(); ++k) {
        const Point a = ring[k], b = ring[(k + 1) % ring.size()];
        levels.push_back(a.y);
        if (a.x == b.x && a.y != b.y) edges.push_back({a.x, std::min(a.y, b.y), std::max(a.y, b.y)});
    }
    std::sort(levels.begin(), levels.end());
    levels.erase(std::unique(levels.begin(), levels.end()), levels.end());

    // Slabs with the same span as the one below extend it
    std::vector<Rect> rects;
    std::map<std::pair<std::int64_t, std::int64_t>, std::size_t> open;
    for (std::size_t k = 0; k + 1 < levels.size(); ++k) {
        const std::int64_t low = levels[k], high = levels[k + 1];
        std::vector<std::int64_t> crossings;
        for (const Edge& edge : edges)
            if (edge.low <= low && edge.high >= high) crossings.push_back(edge.x);
        std::sort(crossings.begin(), crossings.end());

        std::map<std::pair<std::int64_t, std::int64_t>, std::size_t> still;
        for (std::size_t c = 0; c + 1 < crossings.size(); c += 2) {
            const std::int64_t x0 = crossings[c], x1 = crossings[c + 1];
            if (x0 == x1) continue;
            const auto below = open.find({x0, x1});
            if (below != open.end() && rects[below->second].y1 == low) {
                rects[below->second].y1 = high;
                still[{x0, x1}] = below->second;
            } else {
                still[{x0, x1}] = rects.size();
                rects.push_back({x0, low, x1, high});
            }
        }
        open = std::move(still);
    }
    return rects;
}

std::vector<Rect> subtract(const Rect& from, const std::vector<Rect>& cuts)
{
    std::vector<Rect> pieces = {from};
    for (const Rect& cut : cuts) {
        std::vector<Rect> left;
        for (const Rect& piece : pieces) {
            if (!overlaps(piece, cut)) {
                left.push_back(piece);
                continue;
            }
            const std::int64_t low = std::max(piece.y0, cut.y0), high = std::min(piece.y1, cut.y1);
            if (piece.y0 < low) left.push_back({piece.x0, piece.y0, piece.x1, low});
            if (high < piece.y1) left.push_back({piece.x0, high, piece.x1, piece.y1});
            if (piece.x0 < cut.x0) left.push_back({piece.x0, low, cut.x0, high});
            if (cut.x1 < piece.x1) left.push_back({cut.x1, low, piece.x1, high});
        }
        pieces = std::move(left);
    }
    return pieces;
}

UnionFind::UnionFind(std::size_t size) : parent_(size)
{
    std::iota(parent_.begin(), parent_.end(), std::size_t{0});
}

std::size_t UnionFind::find(std::size_t item)
{
    while (parent_[item] != item) {
        parent_[item] = parent_[parent_[item]];
        item = parent_[item];
    }
    return item;
}

void UnionFind::join(std::size_t a, std::size_t b)
{
    a = find(a);
    b = find(b);
    if (a != b) parent_[std::max(a, b)] = std::min(a, b);
}

const char* wellName(Well well)
{
    return well == Well::N ? "nwell" : "pwell";
}

// ---------------------------------------------------------------------------
// Extraction
// ---------------------------------------------------------------------------
namespace {

// Rectangles of one layer that touch, joined by a sweep along x
void joinTouching(UnionFind& sets, const std::vector<Rect>& rects, std::size_t base)
{
    std::vector<std::size_t> order(rects.size());
    std::iota(order.begin(), order.end(), std::size_t{0});
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return rects[a].x0 < rects[b].x0; });
    for (std::size_t i = 0; i < order.size(); ++i)
        for (std::size_t j = i + 1; j < order.size() && rects[order[j]].x0 <= rects[order[i]].x1; ++j)
            if (joins(rects[order[i]], rects[order[j]])) sets.join(base + order[i], base + order[j]);
}

struct Span {
    std::size_t base;
    const std::vector<Rect>* rects;
};

// Every conductor rectangle a cut overlaps, below or above, is one net
void joinThrough(UnionFind& sets, const std::vector<Rect>& cuts, const std::vector<Span>& spans)
{
    for (const Rect& cut : cuts) {
        std::size_t first = SIZE_MAX;
        for (const Span& span : spans)
            for (std::size_t k = 0; k < span.rects->size(); ++k) {
                if (!overlaps(cut, (*span.rects)[k])) continue;
                if (first == SIZE_MAX) first = span.base + k;
                else sets.join(first, span.base + k);
            }
    }
}

Rect common(const Rect& a, const Rect& b)
{
    return {std::max(a.x0, b.x0), std::max(a.y0, b.y0), std::min(a.x1, b.x1), std::min(a.y1, b.y1)};
}

// Where GatPoly crosses Activ, with the GatPoly rectangle of each
struct Gate {
    Rect area;
    std::size_t poly;
};

}  // namespace

Extraction extract(const Layout& layout, const std::string& cell, const std::set<std::string>& listed)
{
    Extraction result;
    result.cell = cell;
    result.micronsPerUnit = layout.micronsPerUnit;
    auto microns = [&](std::int64_t value) { return value * layout.micronsPerUnit; };
    auto where = [&](const Rect& r) {
        std::ostringstream text;
        text << "(" << microns(r.x0) << ", " << microns(r.y0) << ")-(" << microns(r.x1) << ", " << microns(r.y1) << ") um";
        return text.str();
    };

    // Rectangles by layer
    std::map<LayerKey, std::vector<Rect>> layers;
    for (const Polygon& polygon : layout.polygons) {
        if (polygon.layer == Metal1Label || !kitLayers().count(polygon.layer)) continue;
        if (!manhattan(polygon.points)) {
            const Point at = polygon.points.front();
            std::ostringstream text;
            text << "non-Manhattan polygon on " << kitLayers().at(polygon.layer) << " (" << polygon.layer.first << "/" << polygon.layer.second << ") at ("
                 << microns(at.x) << ", " << microns(at.y) << ") um in " << cell;
            throw InputError(text.str());
        }
        std::vector<Rect>& rects = layers[polygon.layer];
        for (const Rect& r : decompose(polygon.points)) rects.push_back(r);
    }

    // Cell outline
    std::vector<Rect> outline;
    for (const Rect& r : layers[PrBoundary])
        if (std::find(outline.begin(), outline.end(), r) == outline.end()) outline.push_back(r);
    if (outline.empty()) throw InputError(cell + " has no prBoundary");
    if (outline.size() > 1) throw InputError(cell + " has " + std::to_string(outline.size()) + " prBoundary rectangles, expected one");
    result.boundary = outline.front();

    // Diffusion outside the gates, in connected pieces
    const std::vector<Rect>& poly = layers[GatPoly];
    std::vector<Rect> diffusion;
    for (const Rect& active : layers[Activ])
        for (const Rect& r : subtract(active, poly)) diffusion.push_back(r);
    UnionFind pieces(diffusion.size());
    joinTouching(pieces, diffusion, 0);
    std::map<std::size_t, std::size_t> pieceOf;
    std::vector<std::size_t> firstRect;
    for (std::size_t k = 0; k < diffusion.size(); ++k) {
        const std::size_t root = pieces.find(k);
        if (!pieceOf.count(root)) {
            pieceOf[root] = result.drains.size();
            result.drains.emplace_back();
            firstRect.push_back(k);
        }
        result.drains[pieceOf[root]].rects.push_back(diffusion[k]);
    }

    // Wells
    const std::vector<Rect>& wells = layers[NWell];
    for (Drain& drain : result.drains) {
        drain.bounds = bounds(drain.rects);
        bool inside = false, outside = false;
        for (const Rect& r : drain.rects) {
            std::vector<Rect> near;
            for (const Rect& well : wells)
                if (overlaps(r, well)) near.push_back(well);
            if (near.empty()) outside = true;
            else if (subtract(r, near).empty()) inside = true;
            else inside = outside = true;
        }
        if (inside && outside) throw InputError("drain diffusion at " + where(drain.bounds) + " is partly in NWell in " + cell);
        drain.well = inside ? Well::N : Well::P;
    }

    // Gates, and the contacts on them
    std::vector<Gate> gates;
    for (const Rect& active : layers[Activ])
        for (std::size_t k = 0; k < poly.size(); ++k)
            if (overlaps(active, poly[k])) gates.push_back({common(active, poly[k]), k});
    std::vector<Rect> contacts, gateContacts;
    std::vector<const Gate*> gateUnder;
    for (const Rect& contact : layers[Cont]) {
        const auto gate = std::find_if(gates.begin(), gates.end(), [&](const Gate& g) { return overlaps(contact, g.area); });
        if (gate == gates.end()) {
            contacts.push_back(contact);
            continue;
        }
        gateContacts.push_back(contact);
        gateUnder.push_back(&*gate);
    }

    // Conductors, numbered in layer order
    const std::vector<Rect>& metal1 = layers[Metal1];
    const std::vector<Rect>& metal2 = layers[Metal2];
    const std::vector<Rect>& metal3 = layers[Metal3];
    const Span diffusionSpan{0, &diffusion};
    const Span polySpan{diffusionSpan.base + diffusion.size(), &poly};
    const Span metal1Span{polySpan.base + poly.size(), &metal1};
    const Span metal2Span{metal1Span.base + metal1.size(), &metal2};
    const Span metal3Span{metal2Span.base + metal2.size(), &metal3};
    UnionFind nets(metal3Span.base + metal3.size());
    for (const Span& span : {diffusionSpan, polySpan, metal1Span, metal2Span, metal3Span}) joinTouching(nets, *span.rects, span.base);
    joinThrough(nets, contacts, {diffusionSpan, polySpan, metal1Span});
    joinThrough(nets, layers[Via1], {metal1Span, metal2Span});
    joinThrough(nets, layers[Via2], {metal2Span, metal3Span});

    // A contact on a gate joins its Metal1 to no gate: a drain moved onto a
    // transistor would otherwise take the gate's net and be measured to its
    // drains. The nets as drawn keep that join, to name a listed net that
    // reaches drains through it.
    joinThrough(nets, gateContacts, {diffusionSpan, metal1Span});
    UnionFind drawn = nets;
    joinThrough(drawn, gateContacts, {diffusionSpan, polySpan, metal1Span});

    // Labels, each on the Metal1 under its point
    std::vector<std::pair<std::string, std::size_t>> labels;
    for (const Text& text : layout.texts) {
        if (text.layer != Metal1Label) continue;
        std::size_t under = SIZE_MAX;
        for (std::size_t k = 0; k < metal1.size() && under == SIZE_MAX; ++k)
            if (contains(metal1[k], text.at)) under = metal1Span.base + k;
        if (under == SIZE_MAX) {
            std::ostringstream message;
            message << "label " << text.value << " at (" << microns(text.at.x) << ", " << microns(text.at.y) << ") um is on no Metal1 in " << cell;
            throw InputError(message.str());
        }
        labels.emplace_back(text.value, under);
    }
    std::map<std::string, std::size_t> firstNamed;
    for (const auto& [name, node] : labels) {
        const auto seen = firstNamed.emplace(name, node);
        if (seen.second) continue;
        nets.join(seen.first->second, node);
        drawn.join(seen.first->second, node);
    }
    std::map<std::size_t, std::string> names;
    for (const auto& [name, node] : labels) {
        const auto named = names.emplace(nets.find(node), name);
        if (named.first->second != name) throw InputError("labels " + named.first->second + " and " + name + " are shorted in " + cell);
        result.nets[name] = nets.find(node);
    }

    for (std::size_t k = 0; k < result.drains.size(); ++k) result.drains[k].net = nets.find(diffusionSpan.base + firstRect[k]);

    // Listed nets that reach drains only through a gate
    for (const std::string& name : listed) {
        const auto named = firstNamed.find(name);
        if (named == firstNamed.end()) continue;
        const std::size_t own = nets.find(named->second), reach = drawn.find(named->second);
        std::size_t bridge = 0;
        while (bridge < gateContacts.size() && drawn.find(polySpan.base + gateUnder[bridge]->poly) != reach) ++bridge;
        if (bridge == gateContacts.size()) continue;
        for (std::size_t k = 0; k < result.drains.size(); ++k) {
            const std::size_t node = diffusionSpan.base + firstRect[k];
            if (drawn.find(node) != reach || nets.find(node) == own) continue;
            throw InputError(name + " reaches the drain at " + where(result.drains[k].bounds) + " of another net only through the Cont at " +
                             where(gateContacts[bridge]) + " on the gate at " + where(gateUnder[bridge]->area) + " in " + cell);
        }
    }

    // Contacts on gates
    if (!gateContacts.empty()) {
        const std::string more = gateContacts.size() > 1 ? ", the first of " + std::to_string(gateContacts.size()) + " such contacts," : "";
        throw InputError("Cont at " + where(gateContacts.front()) + more + " is on the gate at " + where(gateUnder.front()->area) +
                         ", where GatPoly crosses Activ, in " + cell);
    }
    return result;
}

}  // namespace ixw::check
