// ---------------------------------------------------------------------------
// search.cpp -- a limit found by interpolation on a continuous figure
// ---------------------------------------------------------------------------
#include "search.hpp"

#include <algorithm>

#include "table.hpp"

namespace ixw::character {

Interpolation::Interpolation(double generous, double generousFigure, double floor, double resolution, int limit)
    : side(generous > floor ? 1.0 : -1.0), resolution(resolution), limit(limit), phase(Phase::Floor), passAt(generous),
      passFigure(generousFigure), failAt(floor), passWeight(generousFigure)
{
    if (!(resolution > 0) || !std::isfinite(generous) || !std::isfinite(floor) || std::fabs(generous - floor) <= resolution)
        throw InputError("a search needs a resolution finer than its range");
    if (limit < 2) throw InputError("a search needs a limit of at least two trials");
    if (generousFigure > 0) throw InputError("the generous end of a search must pass");
}

void Interpolation::start(double guess, double step, double slope)
{
    if (trials > 0) throw InputError("a search starts from a guess before its first trial");
    // A guess at or past the floor tries the floor itself
    const double half = resolution / 2;
    guessAt = std::clamp(guess, std::min(failAt, passAt), std::max(failAt, passAt));
    if (side * (guessAt - failAt) <= resolution) guessAt = failAt;
    if (side * (passAt - guessAt) < half) guessAt = passAt - side * half;
    stepLength = std::max(step, resolution);
    guessSlope = slope;
    phase = Phase::Guess;
}

double Interpolation::toward(double from, double distance, bool failSide) const
{
    return from + (failSide ? -side : side) * distance;
}

double Interpolation::next() const
{
    switch (phase) {
    case Phase::Floor: return failAt;
    case Phase::Guess: return guessAt;
    case Phase::Expand: return expandAt;
    case Phase::Refine: break;
    }
    return refineStep();
}

double Interpolation::refineStep() const
{
    const bool usable = std::isfinite(passWeight) && std::isfinite(failWeight) && passWeight <= 0 && failWeight > 0;
    double setting = (passAt + failAt) / 2;
    if (usable && !bisectNext) setting = failAt + (passAt - failAt) * failWeight / (failWeight - passWeight);

    // Half the resolution clear of both ends, so that a good estimate closes the bracket
    const double half = resolution / 2;
    const double low = std::min(failAt, passAt) + half, high = std::max(failAt, passAt) - half;
    return std::clamp(setting, low, high);
}

void Interpolation::record(double setting, bool passed, double figure)
{
    if (finished()) throw InputError("a trial was recorded after its search had ended");
    ++trials;
    // A pass has a figure at or below zero, and a failure one above
    if (passed ? figure > 0 : figure <= 0) figure = NAN;

    int moved = 0;
    if (passed && side * (setting - passAt) < 0) {
        passAt = setting;
        passFigure = passWeight = figure;
        moved = 1;
    } else if (!passed && (!failTried || side * (setting - failAt) > 0)) {
        failAt = setting;
        failFigure = failWeight = figure;
        failTried = true;
        moved = -1;
    }

    switch (phase) {
    case Phase::Floor:
        if (passed) {
            floorPasses = true;
            passAt = failAt;
        }
        phase = Phase::Refine;
        return;

    case Phase::Guess: {
        if (passed && !failTried && setting == failAt) {
            floorPasses = true;
            return;
        }
        // A Newton step from the guess's figure, a little long so that it
        // crosses the limit
        double distance = stepLength;
        if (std::isfinite(figure) && std::isfinite(guessSlope) && guessSlope != 0)
            distance = std::max(resolution, std::fabs(figure / guessSlope) * 1.25 + resolution / 2);
        stepLength = distance;
        expandAt = toward(setting, distance, passed);
        phase = Phase::Expand;
        break;
    }

    case Phase::Expand:
        if (passed && setting == failAt) {
            floorPasses = true;
            return;
        }
        if (moved == 0 || (passed == (side * (setting - guessAt) < 0))) {
            // Still on the guess's side: twice as far
            stepLength *= 2;
            expandAt = toward(setting, stepLength, passed);
        } else {
            phase = Phase::Refine;
        }
        break;

    case Phase::Refine:
        // Illinois: an end kept twice counts half its figure; kept three
        // times, the bracket is halved instead
        sameMoves = moved != 0 && moved == lastMoved ? sameMoves + 1 : 1;
        if (sameMoves >= 2) {
            if (moved > 0)
                failWeight /= 2;
            else
                passWeight /= 2;
        }
        bisectNext = sameMoves >= 3;
        lastMoved = moved;
        return;
    }

    // The expansion stops at the ends of the range
    if (phase == Phase::Expand) {
        if (side * (expandAt - failAt) <= 0) {
            if (failTried) phase = Phase::Refine;
            else expandAt = failAt;
        } else if (side * (expandAt - passAt) >= 0) {
            phase = Phase::Refine;
        }
    }
}

bool Interpolation::finished() const
{
    return floorPasses || (phase == Phase::Refine && std::fabs(passAt - failAt) <= resolution * (1 + 1e-9));
}

double Interpolation::slope() const
{
    if (!std::isfinite(passFigure) || !std::isfinite(failFigure) || passAt == failAt) return NAN;
    return (failFigure - passFigure) / (failAt - passAt);
}

}  // namespace ixw::character
