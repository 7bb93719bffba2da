// ---------------------------------------------------------------------------
// netlist.cpp -- drains of listed nets in an extracted netlist
// ---------------------------------------------------------------------------
#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace ixw::check {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Nets at the drain or source of each polarity, per subcircuit
struct Subcircuit {
    std::set<std::string> nmos, pmos;
};

std::map<std::string, Subcircuit> readSubcircuits(const std::string& text, const std::string& where)
{
    // Join continuation lines first
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '*') continue;
        if (line[start] == '+') {
            if (lines.empty()) throw InputError(where + ":" + std::to_string(number) + ": a continuation line with nothing to continue");
            lines.back().second += " " + line.substr(start + 1);
            continue;
        }
        lines.emplace_back(number, line.substr(start));
    }

    std::map<std::string, Subcircuit> found;
    Subcircuit* open = nullptr;
    for (const auto& [at, text] : lines) {
        std::istringstream words(lower(text));
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            if (word.find('=') == std::string::npos) tokens.push_back(word);
        if (tokens.empty()) continue;
        const std::string here = where + ":" + std::to_string(at) + ": ";
        if (tokens[0] == ".subckt") {
            if (open) throw InputError(here + ".subckt inside another subcircuit");
            if (tokens.size() < 2) throw InputError(here + ".subckt without a name");
            open = &found[tokens[1]];
            continue;
        }
        if (tokens[0] == ".ends") {
            if (!open) throw InputError(here + ".ends outside a subcircuit");
            open = nullptr;
            continue;
        }
        if (!open || (tokens[0][0] != 'x' && tokens[0][0] != 'm')) continue;

        // A MOS device: drain gate source bulk and its model
        if (tokens.size() < 6) continue;
        const std::string& model = tokens[5];
        const bool nmos = model.find("nmos") != std::string::npos, pmos = model.find("pmos") != std::string::npos;
        if (!nmos && !pmos) continue;
        for (const std::string& net : {tokens[1], tokens[3]}) (nmos ? open->nmos : open->pmos).insert(net);
    }
    if (open) throw InputError(where + ": a subcircuit has no .ends");
    return found;
}

}  // namespace

void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistText, const std::string& where)
{
    const std::map<std::string, Subcircuit> subcircuits = readSubcircuits(netlistText, where);
    for (const Pair& pair : pairs) {
        const auto cell = subcircuits.find(lower(pair.cell));
        if (cell == subcircuits.end()) throw InputError(where + " has no subcircuit " + pair.cell);
        for (const auto& [net, well] : {std::make_pair(pair.first, pair.firstWell), std::make_pair(pair.second, pair.secondWell)}) {
            const std::set<std::string>& nets = well == Well::N ? cell->second.pmos : cell->second.nmos;
            if (!nets.count(lower(net)))
                throw InputError(net + " of " + pair.cell + " is the drain of no " + (well == Well::N ? "PMOS" : "NMOS") + " device in " + where);
        }
    }
}

void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistPath)
{
    std::ifstream file(netlistPath);
    if (!file) throw InputError("cannot read " + netlistPath);
    std::ostringstream text;
    text << file.rdbuf();
    confirmDrains(pairs, text.str(), netlistPath);
}

}  // namespace ixw::check
