// ---------------------------------------------------------------------------
// pairs.cpp -- listed net pairs, their drain spacing and the report
// ---------------------------------------------------------------------------
#include "pairs.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace ixw::check {

// ---------------------------------------------------------------------------
// Pairs file
// ---------------------------------------------------------------------------
std::vector<Pair> parsePairs(const std::string& text, const std::string& where)
{
    std::vector<Pair> pairs;
    std::map<std::pair<std::string, std::string>, int> lines;
    std::istringstream rows(text);
    std::string line;
    int number = 0;
    while (std::getline(rows, line)) {
        ++number;
        const std::string content = line.substr(0, line.find('#'));
        std::istringstream words(content);
        std::string first;
        if (!(words >> first)) continue;

        const std::string here = where + ":" + std::to_string(number) + ": ";
        Pair pair;
        pair.cell = first;
        pair.line = number;
        std::string firstWell, secondWell;
        if (!(words >> pair.first >> firstWell >> pair.second >> secondWell))
            throw InputError(here + "expected 'CELL FIRST_NET FIRST_WELL SECOND_NET SECOND_WELL SOURCE'");
        std::getline(words, pair.source);
        const auto start = pair.source.find_first_not_of(" \t\r");
        pair.source = start == std::string::npos ? "" : pair.source.substr(start, pair.source.find_last_not_of(" \t\r") + 1 - start);
        if (pair.source.empty()) throw InputError(here + "expected a SOURCE after the second well, giving where the pair came from");

        auto well = [&](const std::string& word) {
            if (word == "nwell") return Well::N;
            if (word == "pwell") return Well::P;
            throw InputError(here + "expected nwell or pwell, not '" + word + "'");
        };
        pair.firstWell = well(firstWell);
        pair.secondWell = well(secondWell);

        // Two rows of one name would print one figure twice
        const auto [earlier, added] = lines.emplace(std::make_pair(pair.cell, pairName(pair)), number);
        if (!added) throw InputError(here + "repeats the pair " + pairName(pair) + " of " + pair.cell + " from line " + std::to_string(earlier->second));
        pairs.push_back(pair);
    }
    if (pairs.empty()) throw InputError(where + " lists no pairs");
    return pairs;
}

std::vector<Pair> readPairs(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw InputError("cannot read " + path);
    return parsePairs(text.str(), path);
}

std::string pairName(const Pair& pair)
{
    std::string name = pair.first + "_" + wellName(pair.firstWell) + "_" + pair.second + "_" + wellName(pair.secondWell);
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    return name;
}

void confirmOwn(const std::vector<Pair>& pairs, const std::set<std::string>& own)
{
    for (const std::string& name : own) {
        const bool listed = std::any_of(pairs.begin(), pairs.end(), [&](const Pair& pair) { return pairName(pair) == name; });
        if (!listed)
            throw InputError("--own " + name + " names no listed pair; a pair is named by its nets and wells in file order, in lower case" +
                             (pairs.empty() ? std::string() : ", as " + pairName(pairs.front())));
    }
}

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------
namespace {

Box microns(const Rect& r, double scale)
{
    return {r.x0 * scale, r.y0 * scale, r.x1 * scale, r.y1 * scale};
}

std::size_t netOf(const Extraction& cell, const std::string& net)
{
    const auto named = cell.nets.find(net);
    if (named == cell.nets.end()) throw InputError("unknown label " + net + " in " + cell.cell);
    return named->second;
}

std::vector<const Drain*> drainsOf(const Extraction& cell, const std::string& net, Well well)
{
    const std::size_t id = netOf(cell, net);
    std::vector<const Drain*> found;
    for (const Drain& drain : cell.drains)
        if (drain.net == id && drain.well == well) found.push_back(&drain);
    if (found.empty()) throw InputError(net + " has no drain in " + wellName(well) + " in " + cell.cell);
    return found;
}

}  // namespace

Measurement measure(const std::vector<Pair>& pairs, const std::string& gdsFolder)
{
    std::map<std::string, std::set<std::string>> listedIn;
    for (const Pair& pair : pairs) listedIn[pair.cell].insert({pair.first, pair.second});
    std::map<std::string, Extraction> cells;
    for (const Pair& pair : pairs)
        if (!cells.count(pair.cell))
            cells[pair.cell] = extract(readGds(gdsFolder + "/" + pair.cell + ".gds", pair.cell, kitLayers()), pair.cell, listedIn.at(pair.cell));

    Measurement result;
    for (const Pair& pair : pairs) {
        const Extraction& cell = cells.at(pair.cell);
        const std::vector<const Drain*> firsts = drainsOf(cell, pair.first, pair.firstWell);
        const std::vector<const Drain*> seconds = drainsOf(cell, pair.second, pair.secondWell);
        double least = std::numeric_limits<double>::infinity();
        const Rect *nearFirst = nullptr, *nearSecond = nullptr;
        for (const Drain* a : firsts)
            for (const Rect& ra : a->rects)
                for (const Drain* b : seconds)
                    for (const Rect& rb : b->rects) {
                        const double distance = gap(ra, rb);
                        if (distance >= least) continue;
                        least = distance;
                        nearFirst = &ra;
                        nearSecond = &rb;
                    }
        const double scale = cell.micronsPerUnit;
        result.spacings.push_back({pair, least * scale, microns(*nearFirst, scale), microns(*nearSecond, scale)});
    }

    // Every drain of every listed net, in either well
    result.railDistance = std::numeric_limits<double>::infinity();
    std::set<std::pair<std::string, std::string>> listed;
    for (const Pair& pair : pairs)
        for (const std::string& net : {pair.first, pair.second}) {
            if (!listed.insert({pair.cell, net}).second) continue;
            const Extraction& cell = cells.at(pair.cell);
            const std::size_t id = netOf(cell, net);
            const double scale = cell.micronsPerUnit;
            for (const Drain& drain : cell.drains) {
                if (drain.net != id) continue;
                Sensitive one{pair.cell, net, drain.well, microns(drain.bounds, scale), (drain.bounds.y0 - cell.boundary.y0) * scale,
                              (cell.boundary.y1 - drain.bounds.y1) * scale};
                result.railDistance = std::min({result.railDistance, one.fromBottom, one.fromTop});
                result.drains.push_back(one);
            }
        }
    return result;
}

// ---------------------------------------------------------------------------
// Output
// ---------------------------------------------------------------------------
namespace {

std::string fixed(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", value);
    return text;
}

std::string corners(const Box& box)
{
    return fixed(box.x0) + " " + fixed(box.y0) + " " + fixed(box.x1) + " " + fixed(box.y1);
}

}  // namespace

std::string figures(const Measurement& measurement, const std::set<std::string>& own)
{
    std::string text;
    for (const Spacing& spacing : measurement.spacings)
        if (!own.count(pairName(spacing.pair))) text += "pair_spacing_um = " + fixed(spacing.microns) + "\n";
    for (const Spacing& spacing : measurement.spacings) text += "spacing_" + pairName(spacing.pair) + "_um = " + fixed(spacing.microns) + "\n";
    text += "rail_distance_um = " + fixed(measurement.railDistance) + "\n";
    return text;
}

std::string report(const Measurement& measurement)
{
    std::ostringstream text;
    text << "# cell first_net first_well second_net second_well spacing_um first_x0 first_y0 first_x1 first_y1 second_x0 second_y0 second_x1 second_y1 source\n";
    for (const Spacing& spacing : measurement.spacings) {
        const Pair& pair = spacing.pair;
        text << pair.cell << " " << pair.first << " " << wellName(pair.firstWell) << " " << pair.second << " " << wellName(pair.secondWell) << " "
             << fixed(spacing.microns) << " " << corners(spacing.first) << " " << corners(spacing.second) << " " << pair.source << "\n";
    }
    text << "\n# cell net well x0_um y0_um x1_um y1_um from_bottom_um from_top_um\n";
    for (const Sensitive& drain : measurement.drains)
        text << drain.cell << " " << drain.net << " " << wellName(drain.well) << " " << corners(drain.box) << " " << fixed(drain.fromBottom) << " "
             << fixed(drain.fromTop) << "\n";
    return text.str();
}

std::vector<std::string> closerThan(const Measurement& measurement, double limit)
{
    // Allow a millionth of a nanometre so that a pair exactly at the limit,
    // held as a product of grid steps and the unit, is not flagged.
    constexpr double slack = 1e-9;
    std::vector<std::string> lines;
    for (const Spacing& spacing : measurement.spacings) {
        if (spacing.microns >= limit - slack) continue;
        const Pair& pair = spacing.pair;
        lines.push_back(pair.cell + " " + pair.first + " (" + wellName(pair.firstWell) + ") to " + pair.second + " (" + wellName(pair.secondWell) + ") is " +
                        fixed(spacing.microns) + " um, closer than " + fixed(limit) + " um (line " + std::to_string(pair.line) + ")");
    }
    return lines;
}

}  // namespace ixw::check
