// ---------------------------------------------------------------------------
// lef.cpp -- LEF abstracts of cells and of the row site
// ---------------------------------------------------------------------------
#include "lef.hpp"

#include <fstream>
#include <sstream>

namespace ixw {

namespace {

const char* directionWord(Direction direction)
{
    switch (direction) {
    case Direction::Input: return "INPUT";
    case Direction::Output: return "OUTPUT";
    case Direction::Inout: return "INOUT";
    }
    return "INOUT";
}

const char* useWord(Use use)
{
    switch (use) {
    case Use::Signal: return "SIGNAL";
    case Use::Clock: return "CLOCK";
    case Use::Power: return "POWER";
    case Use::Ground: return "GROUND";
    }
    return "SIGNAL";
}

std::string rectLine(const Rect& r)
{
    return "        RECT " + lefNumber(r.x0) + " " + lefNumber(r.y0) + " " + lefNumber(r.x1) + " " + lefNumber(r.y1) + " ;\n";
}

const char* header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

}  // namespace

std::string lefNumber(Coord nanometres)
{
    std::ostringstream text;
    if (nanometres < 0) {
        text << "-";
        nanometres = -nanometres;
    }
    text << nanometres / 1000;
    Coord fraction = nanometres % 1000;
    if (fraction) {
        std::string digits = std::to_string(fraction + 1000).substr(1);
        while (!digits.empty() && digits.back() == '0') digits.pop_back();
        text << "." << digits;
    }
    return text.str();
}

std::string lefMacro(const Cell& cell, const std::string& macroClass)
{
    std::ostringstream out;
    out << "# " << cell.name() << ".lef, written by ixw-cells; do not edit\n" << header;
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS " << macroClass << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << lefNumber(cell.width()) << " BY " << lefNumber(cell.height()) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << cell.site() << " ;\n";

    for (const Pin& pin : cell.pins()) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << directionWord(pin.direction) << " ;\n";
        out << "    USE " << useWord(pin.use) << " ;\n";
        if (pin.use == Use::Power || pin.use == Use::Ground) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        std::string current;
        for (const Shape& shape : pin.shapes) {
            const std::string name = shape.layer.name.substr(0, shape.layer.name.find('.'));
            if (name != current) out << "      LAYER " << name << " ;\n";
            current = name;
            out << rectLine(shape.rect);
        }
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }

    std::ostringstream obstructions;
    for (const Layer* metal : {&layer::Metal1, &layer::Metal2, &layer::Metal3}) {
        const auto rects = cell.unpinned(*metal);
        if (rects.empty()) continue;
        obstructions << "    LAYER " << metal->name << " ;\n";
        for (const Rect& r : rects) obstructions << "  " << rectLine(r);
    }
    if (!obstructions.str().empty()) out << "  OBS\n" << obstructions.str() << "  END\n";

    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string lefSite(const Site& site)
{
    std::ostringstream out;
    out << "# ixw_site.lef, written by ixw-cells; do not edit\n" << header;
    out << "SITE " << site.name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY Y ;\n";
    out << "  SIZE " << lefNumber(site.width) << " BY " << lefNumber(site.height) << " ;\n";
    out << "END " << site.name << "\n\nEND LIBRARY\n";
    return out.str();
}

void writeText(const std::string& text, const std::string& path)
{
    std::ofstream file(path, std::ios::trunc);
    if (!file) throw GeometryError("cannot write " + path);
    file << text;
    if (!file) throw GeometryError("write failed on " + path);
}

}  // namespace ixw
