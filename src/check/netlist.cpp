// ---------------------------------------------------------------------------
// netlist.cpp -- drains of listed nets in an extracted netlist
// ---------------------------------------------------------------------------
#include "netlist.hpp"

#include <set>

#include "char/retention.hpp"
#include "char/sequential.hpp"
#include "char/spice.hpp"

namespace ixw::check {

void confirmDrains(const std::vector<Pair>& pairs, const std::string& netlistPath)
{
    std::set<std::string> cells;
    for (const Pair& pair : pairs) cells.insert(pair.cell);

    for (const std::string& cell : cells) {
        std::vector<character::Device> devices;
        try {
            devices = character::readDevices(character::subcircuitBody(netlistPath, cell));
        } catch (const character::InputError& error) {
            throw InputError(error.what());
        }
        for (const Pair& pair : pairs) {
            if (pair.cell != cell) continue;
            for (const auto& [net, well] : {std::make_pair(pair.first, pair.firstWell), std::make_pair(pair.second, pair.secondWell)}) {
                const std::string name = character::lower(net), kind = well == Well::N ? "pmos" : "nmos";
                bool found = false;
                for (const character::Device& device : devices)
                    found = found || ((device.drain == name || device.source == name) && device.model.find(kind) != std::string::npos);
                if (!found)
                    throw InputError(net + " of " + cell + " is the drain of no " + (well == Well::N ? "PMOS" : "NMOS") + " device in " + netlistPath);
            }
        }
    }
}

}  // namespace ixw::check
