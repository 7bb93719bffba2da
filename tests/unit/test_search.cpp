// ---------------------------------------------------------------------------
// test_search.cpp -- the interpolating search on closed-form figures
// ---------------------------------------------------------------------------
#include <cmath>
#include <functional>

#include "char/search.hpp"
#include "char/table.hpp"
#include "check.hpp"

using namespace ixw::character;

namespace {

// A figure at or below zero passes
using Figure = std::function<double(double)>;

struct Outcome {
    double pass, fail;
    int trials;
    bool floorPassed;
};

Outcome solve(const Figure& figure, double generous, double floor, double resolution, double guess = NAN, double step = 0.05, double slope = NAN,
              int limit = 24)
{
    Interpolation search(generous, figure(generous), floor, resolution, limit);
    if (!std::isnan(guess)) search.start(guess, step, slope);
    while (!search.finished() && !search.exhausted()) {
        const double setting = search.next();
        const double value = figure(setting);
        search.record(setting, value <= 0, value);
    }
    EXPECT(search.finished());
    return {search.pass(), search.fail(), search.evaluations(), search.floorPassed()};
}

// The answer passes, the other end fails, and the root lies between them
void bracketed(const Outcome& found, double root, double resolution)
{
    EXPECT(std::fabs(found.pass - found.fail) <= resolution * (1 + 1e-9));
    EXPECT(std::min(found.pass, found.fail) <= root + 1e-12 && std::max(found.pass, found.fail) >= root - 1e-12);
}

}  // namespace

CASE(straight_figure_in_both_directions_of_slope)
{
    // Passing above the root, from the floor with no guess
    const Outcome rising = solve([](double x) { return (0.4 - x) * 10; }, 2.0, -0.5, 0.002);
    bracketed(rising, 0.4, 0.002);
    EXPECT(rising.pass >= 0.4 && rising.trials <= 4);
    // Passing below it
    const Outcome falling = solve([](double x) { return (x - 0.4) * 10; }, -0.5, 2.0, 0.002);
    bracketed(falling, 0.4, 0.002);
    EXPECT(falling.pass <= 0.4 && falling.trials <= 4);
}

CASE(push_out_figure_reaches_its_root_in_few_trials)
{
    // The logarithm of clock-to-Q's growth over 10 %, for a growth of
    // 0.1 exp((0.4 - x) / 0.03) and a curvature like that of a real setup
    const Figure logGrowth = [](double x) { return (0.4 - x) / 0.03 + 0.2 * std::sin(x * 3); };
    double root = 0.4;
    for (int i = 0; i < 60; ++i) root -= logGrowth(root) / (-1 / 0.03 + 0.6 * std::cos(root * 3));
    for (bool above : {true, false}) {
        const Figure figure = above ? logGrowth : Figure([&](double x) { return logGrowth(0.8 - x); });
        const double target = above ? root : 0.8 - root;
        const Outcome cold = above ? solve(figure, 2.0, -0.5, 0.002) : solve(figure, -1.2, 1.3, 0.002);
        bracketed(cold, target, 0.002);
        EXPECT(cold.trials <= 8);
        // From a neighbour's answer 30 ps away, with its slope
        const double slope = above ? -1 / 0.03 : 1 / 0.03;
        const Outcome warm = above ? solve(figure, 2.0, -0.5, 0.002, target + 0.03, 0.05, slope) : solve(figure, -1.2, 1.3, 0.002, target - 0.03, 0.05, slope);
        bracketed(warm, target, 0.002);
        EXPECT(warm.trials <= 4);
    }
}

CASE(steep_raw_push_out_still_converges)
{
    // Clock-to-Q's growth itself, without the logarithm, and no figure where the output never moves
    const Figure raw = [](double x) { return x < 0.3 ? NAN : 0.1 * std::exp((0.4 - x) / 0.03) - 0.1; };
    const Outcome found = solve(raw, 2.0, -0.5, 0.002);
    bracketed(found, 0.4, 0.002);
    EXPECT(found.trials <= 24);
}

CASE(steps_without_a_usable_figure_bisect)
{
    // No figure at the failing end
    Interpolation search(2.0, -1.0, -0.5, 0.002, 24);
    EXPECT_NEAR(search.next(), -0.5, 1e-12);
    search.record(-0.5, false, NAN);
    EXPECT_NEAR(search.next(), 0.75, 1e-12);

    // A failed trial whose figure says it passed is no figure
    Interpolation nonMonotone(2.0, -1.0, -0.5, 0.002, 24);
    nonMonotone.record(-0.5, false, -0.3);
    EXPECT_NEAR(nonMonotone.next(), 0.75, 1e-12);

    // A flat pair: both figures at the bound
    Interpolation flat(2.0, 0.0, -0.5, 0.002, 24);
    flat.record(-0.5, false, 0.0);
    EXPECT_NEAR(flat.next(), 0.75, 1e-12);

    // A passing end with no finite figure, as the generous run's logarithm of no growth
    Interpolation endless(2.0, -INFINITY, -0.5, 0.002, 24);
    endless.record(-0.5, false, 2.0);
    EXPECT_NEAR(endless.next(), 0.75, 1e-12);

    // Usable figures interpolate
    Interpolation usable(2.0, -1.0, -0.5, 0.002, 24);
    usable.record(-0.5, false, 1.5);
    EXPECT_NEAR(usable.next(), 1.0, 1e-12);
}

CASE(interpolation_keeps_half_the_resolution_from_the_ends)
{
    Interpolation search(2.0, -1e-9, -0.5, 0.002, 24);
    search.record(-0.5, false, 1.0);
    // The line puts the root on the passing end, which a trial there would not move
    EXPECT_NEAR(search.next(), 2.0 - 0.001, 1e-12);
}

CASE(bracket_just_past_the_resolution_goes_on)
{
    Interpolation done(0.502, -1.0, 0.5, 0.001, 24);
    done.record(0.5, false, 1.0);
    EXPECT(!done.finished());
    done.record(done.next(), true, -0.5);
    EXPECT(done.finished());

    Interpolation past(0.4011, -1.0, 0.4, 0.001, 24);
    past.record(0.4, false, 1.0);
    EXPECT(!past.finished());
    EXPECT_THROW(Interpolation(0.4009, -1.0, 0.4, 0.001, 24), InputError, "finer than its range");
}

CASE(trial_limit_is_a_count)
{
    const Figure never = [](double x) { return x < 0.4 ? NAN : -1.0; };
    Interpolation search(2.0, -1.0, -0.5, 0.002, 3);
    for (int i = 0; i < 3; ++i) {
        EXPECT(!search.exhausted());
        const double setting = search.next();
        search.record(setting, !std::isnan(never(setting)), never(setting));
    }
    EXPECT(!search.finished() && search.exhausted());
    EXPECT_THROW(Interpolation(2.0, -1.0, -0.5, 0.002, 1), InputError, "at least two trials");
}

CASE(ends_move_only_towards_the_limit_in_both_orders)
{
    for (bool reversed : {false, true}) {
        Interpolation search(2.0, -1.0, -0.5, 0.002, 24);
        search.record(-0.5, false, NAN);
        const double first = reversed ? 0.5 : 0.6, second = reversed ? 0.6 : 0.5;
        search.record(first, true, -0.2);
        search.record(second, true, -0.1);
        EXPECT_NEAR(search.pass(), 0.5, 1e-12);
        const double low = reversed ? 0.1 : 0.2, high = reversed ? 0.2 : 0.1;
        search.record(low, false, NAN);
        search.record(high, false, NAN);
        EXPECT_NEAR(search.fail(), 0.2, 1e-12);
    }
}

CASE(guess_at_the_floor_tries_the_floor)
{
    // A pulse that works down to its own edges
    const Outcome down = solve([](double) { return -0.5; }, 2.5, 0.4375, 0.002, 0.2);
    EXPECT(down.floorPassed && down.trials == 1 && down.pass == 0.4375);
    // A floor that fails: the search steps up from it
    const Outcome above = solve([](double x) { return (0.5 - x) * 5; }, 2.5, 0.4375, 0.002, 0.2);
    EXPECT(!above.floorPassed);
    bracketed(above, 0.5, 0.002);
    // Without a guess the floor comes first too
    const Outcome cold = solve([](double) { return -0.5; }, 2.5, 0.4375, 0.002);
    EXPECT(cold.floorPassed && cold.trials == 1);
}

CASE(guess_far_from_the_limit_steps_out_to_it)
{
    for (double guess : {0.05, 1.6}) {
        const Outcome found = solve([](double x) { return x < 0.3 ? NAN : (0.9 - x) * 3; }, 2.0, -0.5, 0.002, guess);
        bracketed(found, 0.9, 0.002);
        EXPECT(found.trials <= 12);
    }
}

CASE(misuse_fails)
{
    EXPECT_THROW(Interpolation(2.0, 0.5, -0.5, 0.002, 24), InputError, "generous end of a search must pass");
    Interpolation started(2.0, -1.0, -0.5, 0.002, 24);
    started.record(-0.5, false, NAN);
    EXPECT_THROW(started.start(0.4, 0.05), InputError, "before its first trial");
    Interpolation ended(2.0, -1.0, -0.5, 0.002, 24);
    ended.record(-0.5, true, -1.0);
    EXPECT(ended.finished() && ended.floorPassed());
    EXPECT_THROW(ended.record(0.1, true, -1.0), InputError, "after its search had ended");
}

TEST_MAIN
