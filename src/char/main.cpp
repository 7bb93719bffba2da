// ---------------------------------------------------------------------------
// main.cpp -- ixw-char: Liberty and Verilog delays from extracted netlists
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "characterise.hpp"
#include "session.hpp"
#include "spice.hpp"
#include "lef/lef.hpp"

using namespace ixw::character;

namespace {

const char* usage =
    "usage: ixw-char --table FILE --limits FILE [--netlists DIR] [--lef DIR] [--lib DIR] [--runs DIR]\n"
    "                [--verilog-in DIR --verilog-out DIR] [--typical CORNER] [-j N]\n"
    "Writes DIR/ixw_CORNER.lib for every corner of the limits file, and each cell's Verilog\n"
    "with specify delays from the typical corner.\n";

struct Options {
    std::string table, limits, netlists = "build/extracted", lef = "lef", lib = "build/lib", runs = "build/char";
    std::string verilogIn, verilogOut, typical = "typ_3p30V_25C";
    int workers = defaultWorkers();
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
        if (word == "--table") options.table = value();
        else if (word == "--limits") options.limits = value();
        else if (word == "--netlists") options.netlists = value();
        else if (word == "--lef") options.lef = value();
        else if (word == "--lib") options.lib = value();
        else if (word == "--runs") options.runs = value();
        else if (word == "--verilog-in") options.verilogIn = value();
        else if (word == "--verilog-out") options.verilogOut = value();
        else if (word == "--typical") options.typical = value();
        else if (word == "-j") {
            options.workers = parseWorkers(value());
        } else throw std::invalid_argument("unknown option " + word);
    }
    if (options.table.empty() || options.limits.empty()) throw std::invalid_argument("--table and --limits are required");
    if (options.verilogIn.empty() != options.verilogOut.empty()) throw std::invalid_argument("--verilog-in and --verilog-out go together");
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        std::cerr << "ixw-char: " << error.what() << "\n" << usage;
        return 2;
    }

    try {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root) throw InputError("PDK_ROOT is not set");
        const Table table = readTable(options.table);
        const std::vector<Corner> corners = readCorners(options.limits);
        const Setup setup{options.netlists, options.lef, options.runs, root, options.workers};
        std::filesystem::create_directories(options.lib);

        bool typicalSeen = false;
        std::map<std::string, std::map<std::string, double>> answers;
        for (const Corner& corner : corners) {
            const long processes = tally().processes, transients = tally().transients, points = tally().points;
            const std::vector<CellFigures> figures = characterise(table, corner, setup, answers);
            std::cout << corner.name << ": " << tally().processes - processes << " ngspice processes, " << tally().transients - transients
                      << " transient analyses, " << tally().points - points << " operating points\n";
            const std::string name = "ixw_" + corner.name;
            const std::string path = options.lib + "/" + name + ".lib";
            ixw::writeText(libertyText(name, corner, table.slews, figures), path);
            std::cout << "wrote " << path << "\n";

            if (corner.name != options.typical || options.verilogIn.empty()) continue;
            typicalSeen = true;
            std::filesystem::create_directories(options.verilogOut);
            for (const CellFigures& cell : figures) {
                const std::string source = options.verilogIn + "/" + cell.cell->name + "/" + cell.cell->name + ".v";
                const std::string target = options.verilogOut + "/" + cell.cell->name + ".v";
                ixw::writeText(withSpecify(readFile(source), cell, "lib/" + name + ".lib"), target);
                std::cout << "wrote " << target << "\n";
            }
        }
        if (!options.verilogIn.empty() && !typicalSeen) throw InputError("no corner is named " + options.typical + " for the Verilog delays");
        std::cout << "every corner: " << tally().processes << " ngspice processes, " << tally().transients << " transient analyses, " << tally().points
                  << " operating points\n";
    } catch (const std::exception& error) {
        std::cerr << "ixw-char: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
