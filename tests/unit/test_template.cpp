// ---------------------------------------------------------------------------
// test_template.cpp -- row template reader and its limits
// ---------------------------------------------------------------------------
#include <map>
#include <sstream>

#include "cells/template.hpp"
#include "check.hpp"

using namespace ixw;

namespace {

const std::map<std::string, std::string> base = {
    {"site_name", "ixw_hvsite"},  {"site_width", "0.48"},      {"track_pitch", "0.42"},      {"row_tracks", "13"},
    {"rail_width", "0.44"},       {"nmos_bottom", "0.34"},     {"nmos_top", "1.34"},         {"nwell_bottom", "1.96"},
    {"psd_bottom", "1.96"},       {"pmos_bottom", "2.58"},     {"pmos_top", "4.84"},         {"gate_pitch", "0.96"},
    {"nmos_length", "0.45"},      {"pmos_length", "0.40"},     {"gate_contact_low", "1.56"}, {"gate_contact_high", "2.10"},
    {"tap_width", "1.92"},        {"tap_pitch", "40.32"},      {"tapcell_distance", "20.16"},
};

Template parsed(const std::map<std::string, std::string>& changes, const std::string& dropped = "")
{
    std::ostringstream text;
    text << "# test template\n";
    for (auto [key, value] : base) {
        if (key == dropped) continue;
        if (changes.count(key)) value = changes.at(key);
        text << key << "  " << value << "\n";
    }
    std::istringstream in(text.str());
    return parseTemplate(in, "case");
}

}  // namespace

CASE(committed_template_reads)
{
    const Template tpl = readTemplate(IXW_SOURCE_DIR "/cells/ixw_template.txt");
    EXPECT(tpl.siteName == "ixw_hvsite");
    EXPECT(tpl.height() == 5460);
    EXPECT(tpl.nmosMax() == 1000);
    EXPECT(tpl.pmosMax() == 2260);
}

CASE(missing_file_fails) { EXPECT_THROW(readTemplate(IXW_SOURCE_DIR "/tests/cases/no_such_template.txt"), TemplateError, "cannot read"); }

CASE(garbled_file_fails) { EXPECT_THROW(readTemplate(IXW_SOURCE_DIR "/tests/cases/garbled_template.txt"), TemplateError, "garbled_template.txt:"); }

CASE(garbled_values_fail)
{
    EXPECT_THROW(parsed({{"nmos_top", "1.3x"}}), TemplateError, "needs a positive length");
    EXPECT_THROW(parsed({{"nmos_top", "-1.34"}}), TemplateError, "needs a positive length");
    EXPECT_THROW(parsed({{"row_tracks", "13.5"}}), TemplateError, "whole number");
    EXPECT_THROW(parsed({{"pmos_top", "4.842"}}), TemplateError, "5 nm manufacturing grid");
    EXPECT_THROW(parsed({}, "nwell_bottom"), TemplateError, "missing nwell_bottom");

    std::istringstream twice("site_name a\nsite_name b\n");
    EXPECT_THROW(parseTemplate(twice, "twice"), TemplateError, "given twice");
    std::istringstream stray("site_width 0.48 0.96\n");
    EXPECT_THROW(parseTemplate(stray, "stray"), TemplateError, "expected 'key value'");
    std::istringstream unknown("row_height 5.46\n");
    EXPECT_THROW(parseTemplate(unknown, "unknown"), TemplateError, "unknown key");
}

CASE(row_height_limits)
{
    EXPECT(parsed({{"row_tracks", "12"}, {"pmos_top", "4.42"}}).height() == 5040);
    EXPECT_THROW(parsed({{"row_tracks", "11"}}), TemplateError, "12 to 14 tracks");
    EXPECT_THROW(parsed({{"row_tracks", "15"}}), TemplateError, "12 to 14 tracks");
}

CASE(limits_just_past)
{
    // Each at the limit passes, one grid step past it fails
    parsed({{"nmos_bottom", "0.34"}});
    EXPECT_THROW(parsed({{"nmos_bottom", "0.335"}}), TemplateError, "TGO.c");
    parsed({{"nwell_bottom", "1.96"}, {"psd_bottom", "1.96"}});
    EXPECT_THROW(parsed({{"nmos_top", "1.345"}}), TemplateError, "NW.d1");
    EXPECT_THROW(parsed({{"pmos_bottom", "2.575"}}), TemplateError, "NW.c1");
    EXPECT_THROW(parsed({{"pmos_top", "4.845"}}), TemplateError, "NW.c1");
    EXPECT_THROW(parsed({{"psd_bottom", "1.735"}}), TemplateError, "pSD.j1");
    EXPECT_THROW(parsed({{"psd_bottom", "2.185"}}), TemplateError, "pSD.i1");
    EXPECT_THROW(parsed({{"nmos_length", "0.445"}}), TemplateError, "Gat.a3");
    EXPECT_THROW(parsed({{"pmos_length", "0.395"}}), TemplateError, "Gat.a4");
    EXPECT_THROW(parsed({{"gate_contact_low", "1.555"}}), TemplateError, "Cnt.e");
    EXPECT_THROW(parsed({{"gate_contact_high", "2.365"}}), TemplateError, "Cnt.e");
    EXPECT_THROW(parsed({{"gate_contact_high", "2.035"}}), TemplateError, "poly pads");
    parsed({{"tapcell_distance", "20.16"}});
    EXPECT_THROW(parsed({{"tapcell_distance", "20.64"}}), TemplateError, "half of tap_pitch");
    EXPECT_THROW(parsed({{"tap_pitch", "40.30"}}), TemplateError, "whole numbers of sites");
}

TEST_MAIN
