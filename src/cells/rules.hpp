// ---------------------------------------------------------------------------
// rules.hpp -- SG13G2 layout rules that the generators draw to
// ---------------------------------------------------------------------------
#pragma once

#include "geom/geom.hpp"

namespace ixw::rule {

// Values in nm, named after the kit's layout rules
constexpr Coord ContSize = 160;             // Cnt.a
constexpr Coord ContSpace = 180;            // Cnt.b
constexpr Coord ActivOverCont = 70;         // Cnt.c
constexpr Coord PolyOverCont = 70;          // Cnt.d
constexpr Coord PolyContToActiv = 140;      // Cnt.e
constexpr Coord ActivContToGate = 110;      // Cnt.f
constexpr Coord Metal1Width = 160;          // M1.a
constexpr Coord Metal1Space = 180;          // M1.b
constexpr Coord Metal1OverContEnd = 50;     // M1.c1
constexpr Coord Metal1Area = 90000;         // M1.d, in nm2
constexpr Coord Metal1WideSpace = 220;      // M1.e
constexpr Coord PolyEndCap = 180;           // Gat.c
constexpr Coord PolySpace = 180;            // Gat.b
constexpr Coord PolyToActiv = 70;           // Gat.d
constexpr Coord NmosLengthMin = 450;        // Gat.a3
constexpr Coord PmosLengthMin = 400;        // Gat.a4
constexpr Coord ThickOxOverActiv = 270;     // TGO.a
constexpr Coord ThickOxOverGate = 340;      // TGO.c
constexpr Coord ThickOxWidth = 860;         // TGO.e, TGO.f
constexpr Coord NWellOverPActiv = 620;      // NW.c1
constexpr Coord NWellToNActiv = 620;        // NW.d1
constexpr Coord NWellOverTie = 620;         // NW.e1
constexpr Coord NWellToSubTie = 620;        // NW.f1
constexpr Coord PsdOverTieInPWell = 30;     // pSD.c1
constexpr Coord PsdToNActivInNWell = 30;    // pSD.d1
constexpr Coord PsdOverGate = 400;          // pSD.i1
constexpr Coord PsdToNGate = 400;           // pSD.j1
constexpr Coord LatchupReach = 20000;       // LU.a, LU.b

}  // namespace ixw::rule
