// ---------------------------------------------------------------------------
// gds.hpp -- GDSII stream writer for one flat cell
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace ixw {

// Database unit 1 nm, user unit 1 um, as the kit's libraries use.
std::vector<std::uint8_t> gdsBytes(const Cell& cell);
void writeGds(const Cell& cell, const std::string& path);

// Excess-64 eight-byte real of the stream format
std::uint64_t gdsReal8(double value);
double gdsReal8Value(std::uint64_t bits);

}  // namespace ixw
