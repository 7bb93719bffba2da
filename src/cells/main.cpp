// ---------------------------------------------------------------------------
// main.cpp -- ixw-cells: GDS, LEF and side files of the ixw cells
// ---------------------------------------------------------------------------
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "cells.hpp"
#include "gds/gds.hpp"
#include "lef/lef.hpp"

namespace {

const char* usage =
    "usage: ixw-cells --template FILE [--gds DIR] [--lef DIR] [--json DIR] [--site] [CELL ...]\n"
    "Writes DIR/CELL.gds, DIR/CELL.lef and DIR/CELL.json for each library cell, or for the cells named.\n"
    "--site also writes ixw_site.lef into the LEF folder.\n";

struct Options {
    std::string templatePath;
    std::string gds = "build/gds";
    std::string lef = "lef";
    std::string json = "build/cells";
    bool site = false;
    std::vector<std::string> cells;
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::invalid_argument(word + " needs a value");
            return argv[++i];
        };
        if (word == "--template") options.templatePath = value();
        else if (word == "--gds") options.gds = value();
        else if (word == "--lef") options.lef = value();
        else if (word == "--json") options.json = value();
        else if (word == "--site") options.site = true;
        else if (word == "--help" || word == "-h") throw std::invalid_argument("");
        else if (!word.empty() && word[0] == '-') throw std::invalid_argument("unknown option " + word);
        else options.cells.push_back(word);
    }
    if (options.templatePath.empty()) throw std::invalid_argument("--template is required");
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        if (*error.what()) std::cerr << "ixw-cells: " << error.what() << "\n";
        std::cerr << usage;
        return 2;
    }

    try {
        const ixw::Template tpl = ixw::readTemplate(options.templatePath);
        std::vector<const ixw::Generator*> chosen;
        if (options.cells.empty()) {
            for (const auto& one : ixw::generators())
                if (one.library) chosen.push_back(&one);
        } else {
            for (const auto& name : options.cells) chosen.push_back(&ixw::generator(name));
        }

        for (const std::string& folder : {options.gds, options.lef, options.json}) std::filesystem::create_directories(folder);
        if (options.site) {
            ixw::writeText(ixw::lefSite({tpl.siteName, tpl.siteWidth, tpl.height()}), options.lef + "/ixw_site.lef");
            std::cout << "wrote " << options.lef << "/ixw_site.lef\n";
        }
        for (const ixw::Generator* one : chosen) {
            const ixw::Cell cell = one->draw(tpl);
            ixw::writeGds(cell, options.gds + "/" + cell.name() + ".gds");
            ixw::writeText(ixw::lefMacro(cell, one->macroClass), options.lef + "/" + cell.name() + ".lef");
            ixw::writeText(ixw::sideFile(cell, one->macroClass), options.json + "/" + cell.name() + ".json");
            std::cout << "wrote " << cell.name() << " (" << ixw::um(cell.width()) << " x " << ixw::um(cell.height()) << " um)\n";
        }
    } catch (const std::exception& error) {
        std::cerr << "ixw-cells: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
