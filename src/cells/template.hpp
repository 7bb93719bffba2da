// ---------------------------------------------------------------------------
// template.hpp -- row template read from ixw_template.txt
// ---------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>

#include "geom/geom.hpp"

namespace ixw {

struct Template {
    std::string siteName;
    Coord siteWidth = 0;
    Coord trackPitch = 0;
    int rowTracks = 0;
    Coord railWidth = 0;
    Coord nmosBottom = 0, nmosTop = 0;
    Coord nwellBottom = 0, psdBottom = 0;
    Coord pmosBottom = 0, pmosTop = 0;
    Coord gatePitch = 0;
    Coord nmosLength = 0, pmosLength = 0;
    Coord gateContactLow = 0, gateContactHigh = 0;
    Coord tapWidth = 0, tapPitch = 0, tapcellDistance = 0;

    Coord height() const { return trackPitch * rowTracks; }
    Coord railInner() const { return railWidth / 2; }
    Coord nmosMax() const { return nmosTop - nmosBottom; }
    Coord pmosMax() const { return pmosTop - pmosBottom; }
};

class TemplateError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Template parseTemplate(std::istream& in, const std::string& source);
Template readTemplate(const std::string& path);

// Throws TemplateError where a number breaks a kit rule or the row's own layout
void checkTemplate(const Template& tpl);

}  // namespace ixw
