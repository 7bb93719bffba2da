// ---------------------------------------------------------------------------
// pairs.hpp -- listed net pairs, their drain spacing and the report
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include "shapes.hpp"

namespace ixw::check {

struct Pair {
    std::string cell, first, second;
    Well firstWell = Well::P, secondWell = Well::P;
    std::string source;
    int line = 0;
};

std::vector<Pair> parsePairs(const std::string& text, const std::string& where);
std::vector<Pair> readPairs(const std::string& path);

// Nets and wells in file order (mqr_pwell_ma_nwell), in lower case as
// signoff reads figure names
std::string pairName(const Pair& pair);

// Names given with --own must each name a listed pair
void confirmOwn(const std::vector<Pair>& pairs, const std::set<std::string>& own);

// A rectangle in micrometres
struct Box {
    double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};

struct Spacing {
    Pair pair;
    double microns = 0;
    Box first, second;  // the closest drain rectangles
};

// A drain of a listed net and its distance from the cell's edges
struct Sensitive {
    std::string cell, net;
    Well well = Well::P;
    Box box;
    double fromBottom = 0, fromTop = 0;
};

struct Measurement {
    std::vector<Spacing> spacings;  // in pairs-file order
    std::vector<Sensitive> drains;
    double railDistance = 0;
};

Measurement measure(const std::vector<Pair>& pairs, const std::string& gdsFolder);

// pair_spacing_um for each pair not named in own, spacing_NAME_um for
// every pair, then rail_distance_um
std::string figures(const Measurement& measurement, const std::set<std::string>& own = {});
std::string report(const Measurement& measurement);
// Pairs closer than the limit, one line each
std::vector<std::string> closerThan(const Measurement& measurement, double limit);

}  // namespace ixw::check
