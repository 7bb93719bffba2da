// ---------------------------------------------------------------------------
// pool.hpp -- single-thread ngspice runs, each in its own folder
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ixw::character {

struct Run {
    Run(std::string folder, std::string deck, std::vector<std::string> wanted, std::map<std::string, double> results = {}, bool mayFail = false,
        bool dcPoint = false)
        : folder(std::move(folder)), deck(std::move(deck)), wanted(std::move(wanted)), results(std::move(results)), mayFail(mayFail), dcPoint(dcPoint)
    {
    }
    std::string folder;
    std::string deck;
    std::vector<std::string> wanted;
    std::map<std::string, double> results;
    bool mayFail = false;  // a failure is kept in 'failure' instead of stopping the pool
    bool dcPoint = false;  // its figures are those of a DC operating point
    std::string failure;
};

// Runs every deck with at most `workers` ngspice processes at once. Throws
// if any run exits non-zero or lacks a wanted measure; no result is kept
// from a failed run.
void runAll(std::vector<Run>& runs, int workers, const std::string& spiceInit, const std::string& simulator = "ngspice");

int defaultWorkers();
// The value of -j: a whole number of one or more, else std::invalid_argument
int parseWorkers(const std::string& count);

}  // namespace ixw::character
