// ---------------------------------------------------------------------------
// kit.cpp -- devices and wiring on the row template
// ---------------------------------------------------------------------------
#include "kit.hpp"

#include <algorithm>

#include "rules.hpp"

namespace ixw {

using namespace rule;

Rect centred(Coord x, Coord y, Coord width, Coord height)
{
    return Rect(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2);
}

void Kit::frame(Cell& cell, int sites, bool psdOverPmos, bool filler) const
{
    const Coord width = tpl_.siteWidth * sites;
    const Coord height = tpl_.height();
    if (width < ThickOxWidth && !filler) throw GeometryError(cell.name() + ": narrower than TGO.f allows");
    cell.setSize(width, height);
    cell.setSite(tpl_.siteName);

    cell.add(layer::prBoundary, Rect(0, 0, width, height));
    cell.add(layer::ThickGateOx, Rect(0, 0, width, height));
    cell.add(layer::NWell, Rect(0, tpl_.nwellBottom, width, height));
    if (psdOverPmos) cell.add(layer::pSD, Rect(0, tpl_.psdBottom, width, height));

    const Coord half = tpl_.railWidth / 2;
    cell.pin("VDD", Direction::Inout, Use::Power);
    cell.pin("VSS", Direction::Inout, Use::Ground);
    cell.pinShape("VDD", layer::Metal1, Rect(0, height - half, width, height + half));
    cell.pinShape("VSS", layer::Metal1, Rect(0, -half, width, half));
    cell.label(layer::Metal1Text, "VDD", width / 2, height);
    cell.label(layer::Metal1Text, "VSS", width / 2, 0);
}

DrawnMos Kit::mos(Cell& cell, const Mos& device) const
{
    const bool n = device.polarity == Polarity::N;
    const int fingers = static_cast<int>(device.gates.size());
    if (fingers < 1 || device.nets.size() != device.gates.size() + 1)
        throw GeometryError(cell.name() + ": a device needs one more column than gates");
    const Coord regionBottom = n ? tpl_.nmosBottom : tpl_.pmosBottom;
    const Coord regionTop = n ? tpl_.nmosTop : tpl_.pmosTop;
    if (device.width > regionTop - regionBottom)
        throw GeometryError(cell.name() + ": device wider than its row region, so it must be folded");
    if (device.width < ContSize + 2 * ActivOverCont) throw GeometryError(cell.name() + ": device too narrow for a contact");
    const Coord minimum = n ? NmosLengthMin : PmosLengthMin;
    if (device.length < minimum) throw GeometryError(cell.name() + ": gate shorter than Gat.a3 or Gat.a4");

    // Diffusion sits against its rail's side of the region
    const Coord bottom = n ? regionBottom : regionTop - device.width;
    const Coord top = bottom + device.width;
    const Coord pitch = tpl_.gatePitch;
    const Coord reach = ContSize / 2 + ActivOverCont;
    DrawnMos drawn;
    drawn.activ = Rect(device.x - reach, bottom, device.x + fingers * pitch + reach, top);
    if (pitch - device.length < ContSize + 2 * ActivContToGate)
        throw GeometryError(cell.name() + ": gate pitch too small for a contact between gates");
    cell.add(layer::Activ, drawn.activ);

    // Gates reach into the gap so that they can be contacted or joined there
    const Coord gapEdge = n ? tpl_.nmosTop + PolyToActiv : tpl_.pmosBottom - PolyToActiv;
    for (int g = 0; g < fingers; ++g) {
        const Coord centre = device.x + pitch * g + pitch / 2;
        const Coord half = device.length / 2;
        const Rect poly = n ? Rect(centre - half, bottom - PolyEndCap, centre + device.length - half, std::max(top + PolyEndCap, gapEdge))
                            : Rect(centre - half, std::min(bottom - PolyEndCap, gapEdge), centre + device.length - half, top + PolyEndCap);
        cell.add(layer::GatPoly, poly);
        drawn.gates.push_back(poly);
    }

    // Columns off the rail keep their Metal1 clear of it
    const Coord railClear = tpl_.railInner() + Metal1WideSpace + Metal1OverContEnd;
    const Coord height = tpl_.height();
    for (std::size_t k = 0; k < device.nets.size(); ++k) {
        const Coord x = device.x + pitch * static_cast<Coord>(k);
        Coord low = bottom + ActivOverCont;
        Coord high = top - ActivOverCont;
        if (device.nets[k] != device.rail) {
            low = std::max(low, railClear);
            high = std::min(high, height - railClear);
        }
        if (high - low < ContSize) throw GeometryError(cell.name() + ": no room for a contact in column " + std::to_string(k));
        Rect metal = diffContacts(cell, Rect(x - ContSize / 2, low, x + ContSize / 2, high));

        // A short column grows towards the gap to meet M1.d
        const Coord least = (Metal1Area + metal.width() - 1) / metal.width();
        if (metal.height() < least) {
            const Coord more = ((least - metal.height() + GRID - 1) / GRID) * GRID;
            metal = n ? Rect(metal.x0, metal.y0, metal.x1, metal.y1 + more) : Rect(metal.x0, metal.y0 - more, metal.x1, metal.y1);
        }
        drawn.columns.push_back(metal);
    }
    return drawn;
}

Rect Kit::diffContacts(Cell& cell, const Rect& area) const
{
    const Coord step = ContSize + ContSpace;
    const int across = static_cast<int>((area.width() - ContSize) / step) + 1;
    const int along = static_cast<int>((area.height() - ContSize) / step) + 1;
    const Coord spanX = ContSize + (across - 1) * step;
    const Coord spanY = ContSize + (along - 1) * step;
    const Coord startX = area.x0 + ((area.width() - spanX) / 2 / GRID) * GRID;
    const Coord startY = area.y0 + ((area.height() - spanY) / 2 / GRID) * GRID;
    for (int i = 0; i < across; ++i)
        for (int j = 0; j < along; ++j)
            cell.add(layer::Cont, Rect(startX + i * step, startY + j * step, startX + i * step + ContSize, startY + j * step + ContSize));
    const Coord side = (Metal1Width + 40 - ContSize) / 2;
    return Rect(startX - side, startY - Metal1OverContEnd, startX + spanX + side, startY + spanY + Metal1OverContEnd);
}

Rect Kit::polyContact(Cell& cell, Coord x, Coord y) const
{
    const Coord pad = ContSize + 2 * PolyOverCont;
    cell.add(layer::GatPoly, centred(x, y, pad, pad));
    cell.add(layer::Cont, centred(x, y, ContSize, ContSize));
    return centred(x, y, ContSize + 2 * Metal1OverContEnd, ContSize + 2 * Metal1OverContEnd);
}

void Kit::wire(Cell& cell, const Rect& rect, const std::string& pin) const
{
    if (pin.empty())
        cell.add(layer::Metal1, rect);
    else
        cell.pinShape(pin, layer::Metal1, rect);
}

void Kit::strapToRail(Cell& cell, const Rect& column, const std::string& rail) const
{
    const Coord height = tpl_.height();
    const Rect strap = rail == "VSS" ? Rect(column.x0, 0, column.x1, column.y1) : Rect(column.x0, column.y0, column.x1, height);
    cell.pinShape(rail, layer::Metal1, strap);
}

void Kit::pinLabel(Cell& cell, const std::string& name, const Rect& where) const
{
    cell.label(layer::Metal1Text, name, (where.x0 + where.x1) / 2, (where.y0 + where.y1) / 2);
}

}  // namespace ixw
