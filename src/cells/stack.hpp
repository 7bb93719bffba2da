// ---------------------------------------------------------------------------
// stack.hpp -- rows of CMOS pairs, placed and wired on Metal1 and Metal2
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "template.hpp"

namespace ixw {

// One transistor: the nets of its left column, gate and right column
struct Half {
    std::string left, gate, right;
    Coord width = 0;
    Coord length = 0;  // 0 takes the template's
};

// An NMOS below a PMOS on one gate column
struct Pair {
    std::string name;
    Half n, p;
};

struct Stack {
    std::vector<Pair> pairs;                 // left to right; a pair shares a column with its neighbour where both nets match
    std::vector<std::string> pins;           // nets that are cell pins, as in the schematic's order
    std::set<std::string> storage;           // nets whose drains go into the side file
    std::set<std::string> labelled;          // nets labelled on Metal1 besides the pins
    std::set<std::string> upper;             // nets wired on Metal3 over the same tracks, to spare Metal2
};

// Draws the stack into a framed cell of the given width in sites, and
// throws where a net cannot be wired on the tracks.
void drawStack(Cell& cell, const Template& tpl, const Stack& stack, int sites);

// Sites needed by a stack
int stackSites(const Template& tpl, const Stack& stack);

}  // namespace ixw
