// ---------------------------------------------------------------------------
// pool.cpp -- single-thread ngspice runs, each in its own folder
// ---------------------------------------------------------------------------
#include "pool.hpp"

#include <fcntl.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <condition_variable>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "session.hpp"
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

// The count of failures and the first five of them
std::string failureList(const std::vector<std::string>& failed, std::size_t of, const std::string& what)
{
    std::string list = std::to_string(failed.size()) + " of " + std::to_string(of) + " " + what + " failed:";
    for (std::size_t i = 0; i < failed.size() && i < 5; ++i) list += "\n  " + failed[i];
    return list;
}

// One batch run to its end; the exit status as waitpid gives it
int simulate(const Run& run, const std::string& simulator)
{
    const char* program = simulator.c_str();
    const char* folder = run.folder.c_str();
    const pid_t child = fork();
    if (child < 0) throw InputError("cannot start " + simulator);
    if (child == 0) {
        if (chdir(folder) != 0) _exit(126);
        const int out = open("run.out", O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        if (out < 0) _exit(126);
        dup2(out, 1);
        dup2(out, 2);
        const int none = open("/dev/null", O_RDONLY | O_CLOEXEC);
        if (none >= 0) dup2(none, 0);
        execlp(program, program, "-b", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    ++tally().processes;
    ++(run.dcPoint ? tally().points : tally().transients);
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR) throw InputError("lost track of " + run.folder);
    return status;
}

// Runs one deck and keeps its results, or the reason it has none
void runOne(Run& run, const std::string& simulator)
{
    int status = simulate(run, simulator);
    std::string text = slurp(run.folder + "/run.out");
    bool failed = !WIFEXITED(status) || WEXITSTATUS(status) != 0;

    // A run that lost its time step is tried once more with Gear
    // integration, as a stiff edge can trip the trapezoidal rule.
    if (failed && text.find("Timestep too small") != std::string::npos && run.deck.find(RetryOption) == std::string::npos) {
        run.deck.insert(run.deck.find('\n') + 1, std::string(RetryOption) + "\n");
        write(run.folder + "/deck.sp", run.deck);
        status = simulate(run, simulator);
        text = slurp(run.folder + "/run.out");
        failed = !WIFEXITED(status) || WEXITSTATUS(status) != 0;
    }
    if (failed)
        run.failure = run.folder + ": " + simulator + " exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status));
    // ngspice falls back to a 10 us transient when it finds no operating
    // point. That is a fair start for a transient, but no DC solution.
    else if (run.dcPoint && text.find("Transient op started") != std::string::npos)
        run.failure = run.folder + ": no operating point without ngspice's transient fallback";
    else
        try {
            run.results = readResults(text, run.wanted, run.folder);
        } catch (const InputError& error) {
            run.failure = error.what();
        }
    if (!run.failure.empty()) run.results.clear();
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
    // The cores this process may run on, which taskset narrows and
    // hardware_concurrency does not see
    cpu_set_t allowed;
    CPU_ZERO(&allowed);
    if (sched_getaffinity(0, sizeof allowed, &allowed) == 0 && CPU_COUNT(&allowed) > 0) return CPU_COUNT(&allowed);
    const unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 1;
}

void runTasks(std::vector<Task>& tasks, int workers)
{
    std::vector<std::size_t> waiting(tasks.size());
    std::vector<std::vector<std::size_t>> followers(tasks.size());
    std::set<std::size_t> ready;  // the first listed runs first
    for (std::size_t i = 0; i < tasks.size(); ++i) {
        for (std::size_t before : tasks[i].after) {
            if (before >= i) throw InputError("a task may only wait for one listed before it");
            followers[before].push_back(i);
        }
        waiting[i] = tasks[i].after.size();
        if (waiting[i] == 0) ready.insert(i);
    }

    std::mutex lock;
    std::condition_variable wake;
    std::size_t running = 0, ended = 0;
    std::vector<std::string> failures;
    auto worker = [&] {
        std::unique_lock<std::mutex> hold(lock);
        for (;;) {
            wake.wait(hold, [&] { return !ready.empty() || ended == tasks.size() || (running == 0 && (!failures.empty() || ready.empty())); });
            if (ready.empty() || !failures.empty()) break;
            const std::size_t index = *ready.begin();
            ready.erase(ready.begin());
            ++running;
            hold.unlock();
            std::string failure;
            try {
                tasks[index].work();
            } catch (const std::exception& error) {
                failure = error.what();
            }
            hold.lock();
            --running;
            ++ended;
            if (!failure.empty())
                failures.push_back(failure);
            else
                for (std::size_t next : followers[index])
                    if (--waiting[next] == 0) ready.insert(next);
            wake.notify_all();
        }
        wake.notify_all();
    };

    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(std::max(workers, 1)), std::max<std::size_t>(tasks.size(), 1));
    std::vector<std::thread> threads;
    for (std::size_t i = 0; i < count; ++i) threads.emplace_back(worker);
    for (std::thread& thread : threads) thread.join();

    if (!failures.empty()) throw InputError(failureList(failures, tasks.size(), "simulation tasks"));
    if (ended != tasks.size()) throw InputError("a task waits for one that never ends");
}

void runDeck(Run& run, const std::string& spiceInit, const std::string& simulator)
{
    std::filesystem::create_directories(run.folder);
    write(run.folder + "/.spiceinit", spiceInit);
    write(run.folder + "/deck.sp", run.deck);
    std::filesystem::remove(run.folder + "/run.out");
    run.failure.clear();
    runOne(run, simulator);
}

Task deckTask(Run& run, const std::string& spiceInit, const std::string& simulator)
{
    return {[&run, spiceInit, simulator] { runDeck(run, spiceInit, simulator); }, {}};
}

void failures(const std::vector<Run>& runs)
{
    std::vector<std::string> failed;
    for (const Run& run : runs)
        if (!run.failure.empty() && !run.mayFail) failed.push_back(run.failure);
    if (!failed.empty()) throw InputError(failureList(failed, runs.size(), "simulations"));
}

void runAll(std::vector<Run>& runs, int workers, const std::string& spiceInit, const std::string& simulator)
{
    std::vector<Task> tasks;
    for (Run& run : runs) tasks.push_back(deckTask(run, spiceInit, simulator));
    runTasks(tasks, workers);
    failures(runs);
}

}  // namespace ixw::character
