// ---------------------------------------------------------------------------
// main.cpp -- ixw-check: drain spacing of listed net pairs from GDS
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>

#include "netlist.hpp"
#include "pairs.hpp"

using namespace ixw::check;

namespace {

const char* usage = "usage: ixw-check --pairs FILE --gds DIR [--cell NAME] [--netlist FILE] [--report FILE] [--spacing UM] [--own PAIR ...]\n";

struct Options {
    std::string pairs, gds, cell, netlist, report;
    std::optional<double> spacing;
    std::set<std::string> own;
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
        if (word == "--pairs") options.pairs = value();
        else if (word == "--gds") options.gds = value();
        else if (word == "--cell") options.cell = value();
        else if (word == "--netlist") options.netlist = value();
        else if (word == "--report") options.report = value();
        else if (word == "--spacing") {
            const std::string text = value();
            char* end = nullptr;
            const double limit = std::strtod(text.c_str(), &end);
            if (text.empty() || *end || !std::isfinite(limit) || limit < 0) throw std::invalid_argument("--spacing needs a length in um, not '" + text + "'");
            options.spacing = limit;
        } else if (word == "--own") {
            // A pair judged by a spec row of its own is left out of
            // pair_spacing_um, so that a pair already below the spacing does
            // not hide a fault on the others.
            std::string name = value();
            if (name.empty()) throw std::invalid_argument("--own needs a pair name");
            std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
            options.own.insert(name);
        } else throw std::invalid_argument("unknown option " + word);
    }
    if (options.pairs.empty() || options.gds.empty()) throw std::invalid_argument("--pairs and --gds are required");
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        std::cerr << "ixw-check: " << error.what() << "\n" << usage;
        return 1;
    }

    try {
        std::vector<Pair> pairs = readPairs(options.pairs);
        if (!options.cell.empty()) {
            pairs.erase(std::remove_if(pairs.begin(), pairs.end(), [&](const Pair& pair) { return pair.cell != options.cell; }), pairs.end());
            if (pairs.empty()) throw InputError(options.pairs + " lists no pairs of " + options.cell);
        }
        confirmOwn(pairs, options.own);
        if (!options.netlist.empty()) confirmDrains(pairs, options.netlist);

        const Measurement measurement = measure(pairs, options.gds);
        if (!options.report.empty()) {
            std::ofstream file(options.report);
            file << report(measurement);
            if (!file) throw InputError("cannot write " + options.report);
        }
        std::cout << figures(measurement, options.own) << std::flush;

        if (options.spacing) {
            const std::vector<std::string> close = closerThan(measurement, *options.spacing);
            for (const std::string& line : close) std::cerr << "ixw-check: " << line << "\n";
            if (!close.empty()) return 1;
        }
    } catch (const std::exception& error) {
        std::cerr << "ixw-check: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
