// ---------------------------------------------------------------------------
// test_lef.cpp -- LEF writer
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "lef/lef.hpp"

using namespace ixw;

CASE(numbers_in_microns)
{
    EXPECT(lefNumber(0) == "0");
    EXPECT(lefNumber(480) == "0.48");
    EXPECT(lefNumber(-220) == "-0.22");
    EXPECT(lefNumber(5460) == "5.46");
    EXPECT(lefNumber(1005) == "1.005");
    EXPECT(lefNumber(40320) == "40.32");
}

CASE(macro_holds_pins_in_order_and_obstructions)
{
    Cell cell("ixw_demo");
    cell.setSize(1920, 5460);
    cell.setSite("ixw_hvsite");
    cell.pin("A", Direction::Input, Use::Signal);
    cell.pin("VDD", Direction::Inout, Use::Power);
    cell.pinShape("A", layer::Metal1, Rect(830, 1100, 1090, 1760));
    cell.pinShape("VDD", layer::Metal1, Rect(0, 5240, 1920, 5680));
    cell.add(layer::Metal1, Rect(380, 550, 580, 4690));
    const std::string text = lefMacro(cell, "CORE");

    EXPECT(text.find("SIZE 1.92 BY 5.46 ;") != std::string::npos);
    EXPECT(text.find("SITE ixw_hvsite ;") != std::string::npos);
    EXPECT(text.find("PIN A") < text.find("PIN VDD"));
    EXPECT(text.find("RECT 0.83 1.1 1.09 1.76 ;") != std::string::npos);
    EXPECT(text.find("USE POWER ;\n    SHAPE ABUTMENT ;") != std::string::npos);
    EXPECT(text.find("OBS\n    LAYER Metal1 ;\n          RECT 0.38 0.55 0.58 4.69 ;") != std::string::npos);
    EXPECT(text.find("END LIBRARY") != std::string::npos);
}

CASE(site_abstract)
{
    const std::string text = lefSite({"ixw_hvsite", 480, 5460});
    EXPECT(text.find("SITE ixw_hvsite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.46 ;\nEND ixw_hvsite") != std::string::npos);
}

TEST_MAIN
