// ---------------------------------------------------------------------------
// kit.hpp -- devices and wiring on the row template
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "template.hpp"

namespace ixw {

enum class Polarity { N, P };

// A row of gates on one diffusion. Source and drain columns sit on
// gate_pitch, the first at x; column k carries nets[k].
struct Mos {
    Polarity polarity = Polarity::N;
    Coord x = 0;
    Coord width = 0;
    Coord length = 0;
    std::vector<std::string> gates;
    std::vector<std::string> nets;
    std::string rail;  // columns on this net are strapped to the rail
};

struct DrawnMos {
    Rect activ;
    std::vector<Rect> columns;  // Metal1 over each column's contacts
    std::vector<Rect> gates;    // poly of each gate, from end cap to the gap
};

class Kit {
public:
    explicit Kit(const Template& tpl) : tpl_(tpl) {}

    const Template& tpl() const { return tpl_; }
    Coord column(int index) const { return tpl_.siteWidth * (2 * index + 1); }

    // Cell outline, wells, implants, thick oxide and rails
    // A filler may be narrower than TGO.f, as it only ever stands between cells.
    void frame(Cell& cell, int sites, bool psdOverPmos = true, bool filler = false) const;

    DrawnMos mos(Cell& cell, const Mos& device) const;

    // Gate contact on a poly gate or bar, with its Metal1 pad
    Rect polyContact(Cell& cell, Coord x, Coord y) const;

    // Contacts in a rectangle of diffusion, with Metal1 over them
    Rect diffContacts(Cell& cell, const Rect& area) const;

    void wire(Cell& cell, const Rect& rect, const std::string& pin = "") const;
    void strapToRail(Cell& cell, const Rect& column, const std::string& rail) const;
    void pinLabel(Cell& cell, const std::string& name, const Rect& where) const;

private:
    const Template& tpl_;
};

Rect centred(Coord x, Coord y, Coord width, Coord height);

}  // namespace ixw
