// ---------------------------------------------------------------------------
// shapes.hpp -- rectangles, nets and drain diffusions of a flat cell
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "gdsin.hpp"

namespace ixw::check {

// ---------------------------------------------------------------------------
// SG13G2 layers read
// ---------------------------------------------------------------------------
const LayerKey Activ{1, 0};
const LayerKey GatPoly{5, 0};
const LayerKey Cont{6, 0};
const LayerKey Metal1{8, 0};
const LayerKey Metal1Label{8, 25};
const LayerKey Metal2{10, 0};
const LayerKey Via1{19, 0};
const LayerKey Via2{29, 0};
const LayerKey Metal3{30, 0};
const LayerKey NWell{31, 0};
const LayerKey PrBoundary{189, 4};

const LayerNames& kitLayers();

// ---------------------------------------------------------------------------
// Rectangles
// ---------------------------------------------------------------------------
struct Rect {
    std::int64_t x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

inline bool operator==(const Rect& a, const Rect& b)
{
    return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
}

bool overlaps(const Rect& a, const Rect& b);  // positive area in common
bool joins(const Rect& a, const Rect& b);     // overlap, or an edge of positive length in common
bool contains(const Rect& r, Point p);        // inside or on the edge
double gap(const Rect& a, const Rect& b);     // Euclidean, zero where they touch
Rect bounds(const std::vector<Rect>& rects);

bool manhattan(const std::vector<Point>& ring);
// Horizontal slabs of a Manhattan ring, filled by the even-odd rule
std::vector<Rect> decompose(const std::vector<Point>& ring);
std::vector<Rect> subtract(const Rect& from, const std::vector<Rect>& cuts);

class UnionFind {
public:
    explicit UnionFind(std::size_t size);
    std::size_t find(std::size_t item);
    void join(std::size_t a, std::size_t b);

private:
    std::vector<std::size_t> parent_;
};

// ---------------------------------------------------------------------------
// Extraction
// ---------------------------------------------------------------------------
enum class Well { N, P };
const char* wellName(Well well);

// A connected piece of Activ outside GatPoly
struct Drain {
    std::vector<Rect> rects;
    Rect bounds;
    Well well = Well::P;
    std::size_t net = 0;
};

struct Extraction {
    std::string cell;
    double micronsPerUnit = 0;
    Rect boundary;                            // prBoundary
    std::map<std::string, std::size_t> nets;  // label, net
    std::vector<Drain> drains;                // in the order drawn
};

// Refuses a Cont on a gate, and first any listed net that reaches another
// net's drains only through such a contact
Extraction extract(const Layout& layout, const std::string& cell, const std::set<std::string>& listed);

}  // namespace ixw::check
