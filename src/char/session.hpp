// ---------------------------------------------------------------------------
// session.hpp -- one ngspice process driven step by step
// ---------------------------------------------------------------------------
#pragma once

#include <sys/types.h>

#include <atomic>
#include <fstream>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ixw::character {

// Processes started and analyses run, for the simulation budget
struct Tally {
    std::atomic<long> processes{0};
    std::atomic<long> transients{0};
    std::atomic<long> points{0};  // DC operating points
};
Tally& tally();

// ngspice in pipe mode in its own run folder. The circuit is loaded once;
// every step sends control commands and reads their "name = value" lines
// up to a marker, so a step's figures never mix with the next one's.
class Session {
public:
    Session(const std::string& folder, const std::string& circuit, const std::string& spiceInit, const std::string& simulator = "ngspice");
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Runs the commands of one step. Throws where the process ends, a
    // wanted figure is missing or a result line is garbled. A transient
    // that loses its time step is run again once with Gear integration.
    std::map<std::string, double> step(const std::vector<std::string>& commands, const std::vector<std::string>& wanted);
    const std::string& folder() const { return where; }
    // Whether the last step lost its time step, after the retry with Gear
    bool lostStep() const;

private:
    std::string exchange(const std::vector<std::string>& commands);
    void finish();
    void write(const std::string& text);

    std::string where;
    pid_t child = -1;
    int input = -1, output = -1;
    std::string pending;  // read but not yet split into lines
    std::string last;
    std::ofstream log;
    int steps = 0;
    bool ended = false;
};

// This thread's session for a circuit, started in FOLDER_wN (N numbers the
// thread) on its first use and ended with the thread. Tasks that share a
// circuit and only alter its sources take turns in it without loading it
// again; a trial in it gives what a fresh process gives.
Session& workerSession(const std::string& key, const std::string& folder, const std::string& circuit, const std::string& spiceInit,
                       const std::string& simulator = "ngspice");

}  // namespace ixw::character
