// ---------------------------------------------------------------------------
// pool.hpp -- single-thread ngspice runs, each in its own folder
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ixw::character {

struct Run {
    std::string folder;
    std::string deck;
    std::vector<std::string> wanted;
    std::map<std::string, double> results;
};

// Runs every deck with at most `workers` ngspice processes at once. Throws
// if any run exits non-zero or lacks a wanted measure; no result is kept
// from a failed run.
void runAll(std::vector<Run>& runs, int workers, const std::string& spiceInit, const std::string& simulator = "ngspice");

int defaultWorkers();

}  // namespace ixw::character
