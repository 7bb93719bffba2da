// ---------------------------------------------------------------------------
// gdsin.hpp -- GDSII stream reader and flattener for ixw-check
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ixw::check {

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Coordinates are held on a grid of half a database unit, so that a path of
// odd width still has exact edges.
struct Point {
    std::int64_t x = 0;
    std::int64_t y = 0;
};

using LayerKey = std::pair<int, int>;  // layer, datatype

struct Polygon {
    LayerKey layer;
    std::vector<Point> points;  // open ring, the closing point dropped
};

struct Text {
    LayerKey layer;
    Point at;
    std::string value;
};

// The top structure with every reference expanded, kept layers only
struct Layout {
    double micronsPerUnit = 0;
    std::vector<Polygon> polygons;
    std::vector<Text> texts;
};

// Kept layers with their names, used in messages
using LayerNames = std::map<LayerKey, std::string>;

std::vector<std::uint8_t> readBytes(const std::string& path);
Layout parseGds(const std::vector<std::uint8_t>& bytes, const std::string& top, const LayerNames& layers, const std::string& where);
Layout readGds(const std::string& path, const std::string& top, const LayerNames& layers);

// Eight-byte excess-64 base-16 real of the stream format
double real8(std::uint64_t bits);

}  // namespace ixw::check
