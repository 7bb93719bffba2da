// ---------------------------------------------------------------------------
// template.cpp -- row template read from ixw_template.txt
// ---------------------------------------------------------------------------
#include "template.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "rules.hpp"

namespace ixw {

namespace {

Coord lengthOf(const std::string& key, const std::string& word, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value) || value <= 0)
        throw TemplateError(where + ": " + key + " needs a positive length in um, not '" + word + "'");
    Coord coord = 0;
    try {
        coord = nm(value);
    } catch (const GeometryError&) {
        throw TemplateError(where + ": " + key + " = " + word + " is finer than 1 nm");
    }
    if (coord % GRID) throw TemplateError(where + ": " + key + " = " + word + " is off the 5 nm manufacturing grid");
    return coord;
}

void require(bool holds, const std::string& what)
{
    if (!holds) throw TemplateError("template: " + what);
}

std::string microns(Coord value)
{
    std::ostringstream text;
    text << um(value) << " um";
    return text.str();
}

}  // namespace

Template parseTemplate(std::istream& in, const std::string& source)
{
    std::map<std::string, std::pair<std::string, int>> found;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key, value, extra;
        if (!(words >> key)) continue;
        if (!(words >> value) || (words >> extra))
            throw TemplateError(where + ": expected 'key value', found '" + line + "'");
        if (found.count(key)) throw TemplateError(where + ": " + key + " is given twice");
        found[key] = {value, number};
    }
    if (in.bad()) throw TemplateError(source + ": read failed");

    Template tpl;
    std::map<std::string, Coord*> lengths = {
        {"site_width", &tpl.siteWidth},         {"track_pitch", &tpl.trackPitch},
        {"rail_width", &tpl.railWidth},         {"nmos_bottom", &tpl.nmosBottom},
        {"nmos_top", &tpl.nmosTop},             {"nwell_bottom", &tpl.nwellBottom},
        {"psd_bottom", &tpl.psdBottom},         {"pmos_bottom", &tpl.pmosBottom},
        {"pmos_top", &tpl.pmosTop},             {"gate_pitch", &tpl.gatePitch},
        {"nmos_length", &tpl.nmosLength},       {"pmos_length", &tpl.pmosLength},
        {"gate_contact_low", &tpl.gateContactLow}, {"gate_contact_high", &tpl.gateContactHigh},
        {"tap_width", &tpl.tapWidth},           {"tap_pitch", &tpl.tapPitch},
        {"tapcell_distance", &tpl.tapcellDistance},
    };

    for (const auto& [key, entry] : found) {
        const std::string where = source + ":" + std::to_string(entry.second);
        if (key == "site_name") {
            tpl.siteName = entry.first;
        } else if (key == "row_tracks") {
            const std::string& word = entry.first;
            if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos || word.size() > 3)
                throw TemplateError(where + ": row_tracks needs a whole number, not '" + word + "'");
            tpl.rowTracks = std::stoi(word);
        } else if (auto slot = lengths.find(key); slot != lengths.end()) {
            *slot->second = lengthOf(key, entry.first, where);
        } else {
            throw TemplateError(where + ": unknown key " + key);
        }
    }

    std::vector<std::string> missing;
    if (!found.count("site_name")) missing.push_back("site_name");
    if (!found.count("row_tracks")) missing.push_back("row_tracks");
    for (const auto& [key, slot] : lengths)
        if (!found.count(key)) missing.push_back(key);
    if (!missing.empty()) {
        std::string list;
        for (const auto& key : missing) list += (list.empty() ? "" : ", ") + key;
        throw TemplateError(source + ": missing " + list);
    }

    checkTemplate(tpl);
    return tpl;
}

Template readTemplate(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw TemplateError("cannot read the template " + path);
    return parseTemplate(file, path);
}

void checkTemplate(const Template& tpl)
{
    using namespace rule;
    const Coord height = tpl.height();

    require(tpl.rowTracks >= 12 && tpl.rowTracks <= 14, "the row must be 12 to 14 tracks high, not " + std::to_string(tpl.rowTracks));
    require(tpl.siteWidth % 5 == 0 && tpl.gatePitch % tpl.siteWidth == 0, "gate_pitch must be a whole number of sites");
    require(tpl.tapWidth % tpl.siteWidth == 0 && tpl.tapPitch % tpl.siteWidth == 0 && tpl.tapcellDistance % tpl.siteWidth == 0,
            "tap_width, tap_pitch and tapcell_distance must be whole numbers of sites");
    require(tpl.nmosLength >= NmosLengthMin, "nmos_length " + microns(tpl.nmosLength) + " is under Gat.a3");
    require(tpl.pmosLength >= PmosLengthMin, "pmos_length " + microns(tpl.pmosLength) + " is under Gat.a4");

    // Vertical stack, from the ground rail up
    require(tpl.nmosBottom >= ThickOxOverGate, "nmos_bottom " + microns(tpl.nmosBottom) + " leaves less ThickGateOx over the gates than TGO.c");
    require(tpl.nmosTop > tpl.nmosBottom, "nmos_top must lie above nmos_bottom");
    require(tpl.nwellBottom - tpl.nmosTop >= NWellToNActiv, "NWell lies closer to the NMOS than NW.d1");
    require(tpl.pmosBottom - tpl.nwellBottom >= NWellOverPActiv, "NWell encloses the PMOS by less than NW.c1");
    require(tpl.pmosTop > tpl.pmosBottom, "pmos_top must lie above pmos_bottom");
    require(height - tpl.pmosTop >= NWellOverPActiv, "pmos_top leaves less NWell above the PMOS than NW.c1");
    require(tpl.psdBottom - tpl.nmosTop >= PsdToNGate, "pSD lies closer to the NMOS gates than pSD.j1");
    require(tpl.pmosBottom - tpl.psdBottom >= PsdOverGate, "pSD encloses the PMOS gates by less than pSD.i1");

    // Gate contacts sit in the gap between the device regions
    const Coord half = ContSize / 2;
    for (Coord y : {tpl.gateContactLow, tpl.gateContactHigh}) {
        require(y - half - tpl.nmosTop >= PolyContToActiv, "a gate contact row lies closer to the NMOS than Cnt.e");
        require(tpl.pmosBottom - (y + half) >= PolyContToActiv, "a gate contact row lies closer to the PMOS than Cnt.e");
    }
    require(tpl.gateContactHigh - tpl.gateContactLow >= ContSize + 2 * PolyOverCont + PolySpace,
            "the two gate contact rows are closer than their poly pads allow");

    // Tap reach along the row
    require(2 * tpl.tapcellDistance <= tpl.tapPitch, "tapcell_distance is over half of tap_pitch, so the checkerboard leaves gaps wider than the pitch");
}

}  // namespace ixw
