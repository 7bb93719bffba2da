// ---------------------------------------------------------------------------
// search.hpp -- a limit found by interpolation on a continuous figure
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>

namespace ixw::character {

// The setting at which a trial just passes. A trial's figure is at or below
// zero where it passes and grows towards the failing side, as the push-out
// of clock-to-Q over its bound does; NaN marks a trial with no usable figure.
// The generous end is known to pass, the floor is assumed to fail until it
// is tried. Steps interpolate with the Illinois correction of regula falsi
// and keep half the resolution clear of either end. A step bisects where
// either end has no usable figure, where the two figures do not rise
// towards the failing side, and after three steps that all moved the same
// end. The search ends once the bracket is no wider than the
// resolution, and the passing end is its answer.
class Interpolation {
public:
    Interpolation(double generous, double generousFigure, double floor, double resolution, int limit);

    // Starts from a neighbour's answer: a trial there, then steps away
    // from it, twice as long each time, until the limit lies between two
    // trials. A slope (figure per unit of setting) from the neighbour turns
    // the first step into a Newton step from the figure there.
    void start(double guess, double step, double slope = NAN);

    double next() const;
    void record(double setting, bool passed, double figure);

    bool finished() const;
    bool floorPassed() const { return floorPasses; }
    bool exhausted() const { return !finished() && trials >= limit; }
    double pass() const { return passAt; }
    double fail() const { return failAt; }
    int evaluations() const { return trials; }
    // Figure per unit of setting between the two ends, NaN without figures
    double slope() const;

private:
    enum class Phase { Floor, Guess, Expand, Refine };
    double toward(double from, double distance, bool failSide) const;
    double refineStep() const;

    double side;  // +1 where the passing end lies above the floor
    double resolution;
    int limit;
    Phase phase;
    double passAt, passFigure, failAt, failFigure = NAN;
    double passWeight, failWeight = NAN;  // figures as the interpolation uses them
    bool failTried = false, floorPasses = false;
    double guessAt = NAN, stepLength = 0, guessSlope = NAN;
    double expandAt = NAN;
    int lastMoved = 0, sameMoves = 0;  // +1 pass end, -1 fail end
    bool bisectNext = false;
    int trials = 0;
};

}  // namespace ixw::character
