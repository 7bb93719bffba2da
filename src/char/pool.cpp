// ---------------------------------------------------------------------------
// pool.cpp -- single-thread ngspice runs, each in its own folder
// ---------------------------------------------------------------------------
#include "pool.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "spice.hpp"

namespace ixw::character {

namespace {

constexpr const char* RetryOption = ".option method=gear";

void write(const std::string& path, const std::string& text)
{
    std::ofstream file(path, std::ios::trunc);
    file << text;
    if (!file) throw InputError("cannot write " + path);
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

pid_t start(const Run& run, const std::string& simulator)
{
    const pid_t child = fork();
    if (child < 0) throw InputError("cannot start " + simulator);
    if (child == 0) {
        if (chdir(run.folder.c_str()) != 0) _exit(126);
        const int out = open("run.out", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0) _exit(126);
        dup2(out, 1);
        dup2(out, 2);
        const int none = open("/dev/null", O_RDONLY);
        if (none >= 0) dup2(none, 0);
        execlp(simulator.c_str(), simulator.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    return child;
}

}  // namespace

int parseWorkers(const std::string& count)
{
    if (count.empty() || count.size() > 6 || count.find_first_not_of("0123456789") != std::string::npos || std::stoi(count) < 1)
        throw std::invalid_argument("-j needs a whole number of workers");
    return std::stoi(count);
}

int defaultWorkers()
{
    const unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 1;
}

void runAll(std::vector<Run>& runs, int workers, const std::string& spiceInit, const std::string& simulator)
{
    if (workers < 1) workers = 1;
    for (Run& run : runs) {
        std::filesystem::create_directories(run.folder);
        write(run.folder + "/.spiceinit", spiceInit);
        write(run.folder + "/deck.sp", run.deck);
        std::filesystem::remove(run.folder + "/run.out");
    }

    std::map<pid_t, std::size_t> running;
    std::vector<std::string> failures;
    std::size_t next = 0;
    while (next < runs.size() || !running.empty()) {
        while (next < runs.size() && static_cast<int>(running.size()) < workers) {
            running[start(runs[next], simulator)] = next;
            ++next;
        }
        int status = 0;
        const pid_t done = waitpid(-1, &status, 0);
        if (done < 0) throw InputError("lost track of the ngspice runs");
        const auto found = running.find(done);
        if (found == running.end()) continue;
        Run& run = runs[found->second];
        const std::size_t index = found->second;
        running.erase(found);

        const std::string text = slurp(run.folder + "/run.out");
        const bool failed = !WIFEXITED(status) || WEXITSTATUS(status) != 0;

        // A run that lost its time step is tried once more with Gear
        // integration, as a stiff edge can trip the trapezoidal rule.
        if (failed && text.find("Timestep too small") != std::string::npos && run.deck.find(RetryOption) == std::string::npos) {
            run.deck.insert(run.deck.find('\n') + 1, std::string(RetryOption) + "\n");
            write(run.folder + "/deck.sp", run.deck);
            running[start(run, simulator)] = index;
            continue;
        }
        std::string failure;
        if (failed)
            failure = run.folder + ": " + simulator + " exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status));
        // ngspice falls back to a 10 us transient when it finds no operating
        // point. That is a fair start for a transient, but no DC solution.
        else if (run.dcPoint && text.find("Transient op started") != std::string::npos)
            failure = run.folder + ": no operating point without ngspice's transient fallback";
        else
            try {
                run.results = readResults(text, run.wanted, run.folder);
            } catch (const InputError& error) {
                failure = error.what();
            }
        if (failure.empty()) continue;
        run.results.clear();
        if (run.mayFail)
            run.failure = failure;
        else
            failures.push_back(failure);
    }
    if (!failures.empty()) {
        std::string list;
        for (std::size_t i = 0; i < failures.size() && i < 5; ++i) list += "\n  " + failures[i];
        throw InputError(std::to_string(failures.size()) + " of " + std::to_string(runs.size()) + " simulations failed:" + list);
    }
}

}  // namespace ixw::character
