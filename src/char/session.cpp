// ---------------------------------------------------------------------------
// session.cpp -- one ngspice process driven step by step
// ---------------------------------------------------------------------------
#include "session.hpp"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <filesystem>
#include <mutex>
#include <sstream>

#include "spice.hpp"

namespace ixw::character {

Tally& tally()
{
    static Tally counts;
    return counts;
}

namespace {

void writeFile(const std::string& path, const std::string& text)
{
    std::ofstream file(path, std::ios::trunc);
    file << text;
    if (!file) throw InputError("cannot write " + path);
}

std::string trimmed(const std::string& line)
{
    const auto end = line.find_last_not_of(" \t\r");
    return end == std::string::npos ? "" : line.substr(0, end + 1);
}

void count(const std::vector<std::string>& commands)
{
    for (const auto& command : commands) {
        if (command.rfind("tran ", 0) == 0) ++tally().transients;
        if (command == "op" || command.rfind("dc ", 0) == 0) ++tally().points;
    }
}

std::string status(pid_t child)
{
    int code = 0;
    if (waitpid(child, &code, 0) != child) return "unknown status";
    if (WIFEXITED(code)) return "exit status " + std::to_string(WEXITSTATUS(code));
    if (WIFSIGNALED(code)) return "signal " + std::to_string(WTERMSIG(code));
    return "unknown status";
}

}  // namespace

Session::Session(const std::string& folder, const std::string& circuit, const std::string& spiceInit, const std::string& simulator)
    : where(folder)
{
    // A write to a process that has died must come back as an error
    static std::once_flag quiet;
    std::call_once(quiet, [] { signal(SIGPIPE, SIG_IGN); });

    std::filesystem::create_directories(folder);
    writeFile(folder + "/.spiceinit", spiceInit);
    writeFile(folder + "/circuit.sp", circuit);
    log.open(folder + "/session.log", std::ios::trunc);

    // Close-on-exec pipes, so that a process started by another thread
    // holds no end of this one's and its end of file still comes
    int toChild[2], fromChild[2];
    if (pipe2(toChild, O_CLOEXEC) != 0) throw InputError(folder + ": cannot open a pipe to " + simulator);
    if (pipe2(fromChild, O_CLOEXEC) != 0) {
        close(toChild[0]);
        close(toChild[1]);
        throw InputError(folder + ": cannot open a pipe from " + simulator);
    }
    const char* program = simulator.c_str();
    const char* place = folder.c_str();
    child = fork();
    if (child == 0) {
        if (chdir(place) != 0) _exit(126);
        dup2(toChild[0], 0);
        dup2(fromChild[1], 1);
        dup2(fromChild[1], 2);
        execlp(program, program, "-p", "circuit.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    close(toChild[0]);
    close(fromChild[1]);
    input = toChild[1];
    output = fromChild[0];
    if (child < 0) {
        close(input);
        close(output);
        throw InputError(folder + ": cannot start " + simulator);
    }
    ++tally().processes;

    // The initial transient solution would fill the output of every step
    try {
        exchange({"option noinit"});
        if (last.find("Circuit:") == std::string::npos || last.find("\nError") != std::string::npos)
            throw InputError(folder + ": " + simulator + " did not load circuit.sp:\n" + last);
    } catch (...) {
        finish();
        throw;
    }
}

Session::~Session() { finish(); }

void Session::finish()
{
    if (input >= 0) {
        if (!ended) {
            const std::string quit = "quit\n";
            [[maybe_unused]] const ssize_t sent = ::write(input, quit.data(), quit.size());
        }
        close(input);
        input = -1;
    }
    if (output >= 0) {
        close(output);
        output = -1;
    }
    if (child > 0 && !ended) waitpid(child, nullptr, 0);
    child = -1;
}

void Session::write(const std::string& text)
{
    std::size_t done = 0;
    while (done < text.size()) {
        const ssize_t sent = ::write(input, text.data() + done, text.size() - done);
        if (sent < 0 && errno == EINTR) continue;
        if (sent <= 0) {
            ended = true;
            throw InputError(where + ": ngspice ended before step " + std::to_string(steps) + " (" + status(child) + ")");
        }
        done += static_cast<std::size_t>(sent);
    }
}

std::string Session::exchange(const std::vector<std::string>& commands)
{
    if (ended) throw InputError(where + ": ngspice has ended");
    const std::string marker = "@@ixw-step " + std::to_string(++steps);
    std::string text;
    for (const auto& command : commands) text += command + "\n";
    log << text;
    write(text + "echo " + marker + "\n");

    last.clear();
    const auto begun = std::chrono::steady_clock::now();
    char buffer[8192];
    for (;;) {
        const auto newline = pending.find('\n');
        if (newline != std::string::npos) {
            const std::string line = trimmed(pending.substr(0, newline));
            pending.erase(0, newline + 1);
            if (line == marker) break;
            last += line + "\n";
            continue;
        }
        const ssize_t got = read(output, buffer, sizeof buffer);
        if (got < 0 && errno == EINTR) continue;
        if (got <= 0) {
            ended = true;
            log << last << pending;
            throw InputError(where + ": ngspice ended during step " + std::to_string(steps) + " (" + status(child) + "), its last lines:\n" +
                             last.substr(last.size() > 600 ? last.size() - 600 : 0) + pending);
        }
        pending.append(buffer, static_cast<std::size_t>(got));
    }
    log << last << "# step " << steps << " took " << std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count() << " s\n";
    log.flush();
    return last;
}

std::map<std::string, double> Session::step(const std::vector<std::string>& commands, const std::vector<std::string>& wanted)
{
    count(commands);
    exchange(commands);

    // A stiff edge can trip the trapezoidal rule
    if (last.find("Timestep too small") != std::string::npos) {
        std::vector<std::string> again = {"option method=gear"};
        again.insert(again.end(), commands.begin(), commands.end());
        again.push_back("option method=trap");
        count(commands);
        exchange(again);
    }
    return readResults(last, wanted, where + " step " + std::to_string(steps));
}

bool Session::lostStep() const { return last.find("Timestep too small") != std::string::npos; }

Session& workerSession(const std::string& key, const std::string& folder, const std::string& circuit, const std::string& spiceInit,
                       const std::string& simulator)
{
    static std::atomic<int> threads{0};
    thread_local const int worker = threads++;
    thread_local std::map<std::string, std::unique_ptr<Session>> sessions;
    auto& session = sessions[folder + "\n" + key];
    if (!session) session = std::make_unique<Session>(folder + "_w" + std::to_string(worker), circuit, spiceInit, simulator);
    return *session;
}

}  // namespace ixw::character
