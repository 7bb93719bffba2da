// ---------------------------------------------------------------------------
// table.hpp -- cell table and corners for characterisation
// ---------------------------------------------------------------------------
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace ixw::character {

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A whole word read as a finite number
bool readNumber(const std::string& word, double& value);

// A line of an input table without its '#' comment
std::string stripComment(std::string line);

// The lines of a file that hold words once comments are stripped, each with
// its place as SOURCE:LINE; a failed read is an error
struct WordLine {
    std::string where;
    std::vector<std::string> words;
};
std::vector<WordLine> wordLines(std::istream& in, const std::string& source);

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

struct Arc {
    std::string from;
    std::string to;
    bool positive = true;
};

// A rising-edge flip-flop: state, next state and clock
struct Flop {
    std::string state;  // as in Liberty's ff group, such as IQ
    std::string data;
    std::string clock;
};

// An inner node held at a level in the DC runs of leakage: one of D, CLK,
// q (the stored bit) and m (the master's bit), or their complements
struct Keep {
    std::string node;
    std::string level;
};

// A storage node of one latch of a flop: the latch written while the clock
// is low (the master) or high (the slave). A passed node is driven through
// a single pass device, so it is judged against a written reference level
// rather than a rail.
struct LatchNode {
    std::string node;
    int phase = 0;  // clock level while its latch is written
    bool passed = false;
};

struct CellEntry {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // pin, function
    std::vector<Arc> arcs;
    std::vector<double> loads;        // pF, empty where the cell has no arc
    std::vector<double> constraints;  // ns, slews of the setup, hold and clock tables
    bool physical = false;            // tap or filler: area and supplies only
    bool hasFlop = false;
    bool dynamic = false;  // a flop whose hold states need not be DC states
    Flop flop;
    std::vector<Keep> keeps;
    std::vector<LatchNode> latchNodes;
    double maxCapacitance() const { return loads.empty() ? 0 : loads.back(); }
};

struct Table {
    std::vector<double> slews;  // ns, 20 to 80 percent
    std::vector<CellEntry> cells;
    const CellEntry& cell(const std::string& name) const;
};

Table parseTable(std::istream& in, const std::string& source);
Table readTable(const std::string& path);

// The [[corner]] entries of a signoff limits file
std::vector<Corner> parseCorners(std::istream& in, const std::string& source);
std::vector<Corner> readCorners(const std::string& path);

}  // namespace ixw::character
