// ---------------------------------------------------------------------------
// pool.hpp -- single-thread ngspice runs, each in its own folder
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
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

// Runs each task once every task that it names in `after` has ended, on
// at most `workers` threads, the first listed of the ready tasks first.
// After a failure no further task starts; the ones running finish, and the
// first failure is thrown with a count.
struct Task {
    std::function<void()> work;
    std::vector<std::size_t> after;
};
void runTasks(std::vector<Task>& tasks, int workers);

// One batch run, alone or as a task, whose failure is kept in the run;
// failures then throws for every failed run that may not fail
void runDeck(Run& run, const std::string& spiceInit, const std::string& simulator = "ngspice");
Task deckTask(Run& run, const std::string& spiceInit, const std::string& simulator = "ngspice");
void failures(const std::vector<Run>& runs);

int defaultWorkers();
// The value of -j: a whole number of one or more, else std::invalid_argument
int parseWorkers(const std::string& count);

}  // namespace ixw::character
