// ---------------------------------------------------------------------------
// search_decks.cpp -- one search in a session against whole trial decks
// ---------------------------------------------------------------------------
// ixw_dff_fb's setup storing a 1 at the quickest slews and the typical
// corner, on its schematic, by the session runner and by the bisection of
// whole trial decks that it replaced.
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>

#include "char/sequential.hpp"
#include "char/spice.hpp"

using namespace ixw::character;

namespace {

int misses = 0;

void expect(bool good, const std::string& what)
{
    if (good) return;
    ++misses;
    std::cerr << "FAIL " << what << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: search_decks SOURCE_DIR WORK_DIR\n";
        return 2;
    }
    const std::string source = argv[1], work = argv[2];
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) {
        std::cerr << "search_decks: PDK_ROOT is not set\n";
        return 1;
    }
    try {
        const Table table = readTable(source + "/cells/ixw_char.txt");
        const CellEntry& cell = table.cell("ixw_dff_fb");
        const Corner corner = readCorners(source + "/signoff/ixw_cells.limits.toml").front();
        const std::string netlist = std::filesystem::absolute(source + "/cells/ixw_dff_fb/ixw_dff_fb.spice").string();
        const double load = cell.loads.front();
        std::filesystem::remove_all(work);

        // The session's search
        std::vector<Search> searches = {{"setup", 1, 0, 0, 2.0, -0.5, 0}};
        runSearches(searches, cell, corner, cell.constraints, load, netlist, work + "/session", root, 1);
        const Search& found = searches.front();

        // The bisection of whole decks, as ixw-char ran it before
        const std::string init = spiceInit(root) + "optran 1 0 0 100n 10u 0\n";
        auto whole = [&](const std::string& name, double setting) {
            std::vector<Run> runs = {{work + "/decks/" + name, trialDeck(cell, corner, found, setting, cell.constraints, load, netlist, root),
                                      {"stored"}, {}}};
            runAll(runs, 1, init);
            return runs.front().results;
        };
        Search bisection{"setup", 1, 0, 0, 2.0, -0.5, 0};
        bisection.reference = whole("pass", 2.0).at("delay") * 1e9;
        expect(!trialPassed(whole("fail", -0.5), bisection), "the floor of the bisection fails");
        for (int step = 0; step < 8; ++step) {
            const double middle = (bisection.pass + bisection.fail) / 2;
            (trialPassed(whole("step" + std::to_string(step), middle), bisection) ? bisection.pass : bisection.fail) = middle;
        }

        // Every trial of the session again as a whole deck
        std::cout << std::setprecision(9) << "setting_ns  session  deck  session_delay_ns  deck_delay_ns\n";
        expect(std::fabs(found.reference - bisection.reference) < 1e-6, "the generous runs give the same clock-to-Q");
        for (std::size_t i = 1; i < found.trials.size(); ++i) {
            const Search::Trial& trial = found.trials[i];
            const auto results = whole("again" + std::to_string(i), trial.setting);
            const bool passed = trialPassed(results, bisection);
            std::cout << trial.setting << "  " << trial.passed << "  " << passed << "  "
                      << (std::isfinite(trial.figure) ? std::to_string(found.reference * (1 + 0.1 * std::exp(trial.figure))) : "-") << "  "
                      << (results.count("delay") ? std::to_string(results.at("delay") * 1e9) : "-") << "\n";
            expect(passed == trial.passed, "the deck at " + std::to_string(trial.setting) + " ns gives the session's verdict");
            if (std::isfinite(trial.figure) && results.count("delay"))
                expect(std::fabs(found.reference * (1 + 0.1 * std::exp(trial.figure)) - results.at("delay") * 1e9) < 1e-6,
                       "the deck at " + std::to_string(trial.setting) + " ns gives the session's clock-to-Q");
        }
        // The decks that ixw-char writes of the two ends give their verdicts
        for (const auto& [end, passes] : {std::pair<const char*, bool>{"pass", true}, {"fail", false}}) {
            std::vector<Run> runs = {{work + "/decks/" + end, readFile(work + "/session/setup1_0_0_" + end + ".sp"), {"stored"}, {}}};
            runAll(runs, 1, init);
            expect(trialPassed(runs.front().results, bisection) == passes, std::string("the written deck of the ") + end + " end gives its verdict");
        }
        const double step = 2.5 / 256;
        std::cout << "session: " << found.pass << " ns in " << found.trials.size() << " trials; bisection: " << bisection.pass << " ns in 10 decks\n";
        expect(std::fabs(found.pass - bisection.pass) <= step, "the limits agree within the last bisection step");
        expect(found.pass - found.fail <= step + 1e-9, "the session's bracket is within the same step");
    } catch (const std::exception& error) {
        std::cerr << "search_decks: " << error.what() << "\n";
        return 1;
    }
    std::cout << (misses ? "FAILED\n" : "passed\n");
    return misses ? 1 : 0;
}
