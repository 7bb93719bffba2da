// ---------------------------------------------------------------------------
// spice.cpp -- extracted netlists, ngspice decks and their results
// ---------------------------------------------------------------------------
#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "session.hpp"

namespace ixw::character {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(9);
    text << value;
    return text.str();
}

std::string ns(double value) { return number(value * 1e-9); }

std::string readFile(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

CommandBench commandBench(const std::string& program)
{
    auto variable = [&](const char* name) -> std::string {
        const char* value = std::getenv(name);
        if (!value || !*value) throw InputError(std::string(name) + " is not set; " + program + " runs under signoff");
        return value;
    };
    auto numeric = [&](const char* name) {
        const std::string text = variable(name);
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (*end || !std::isfinite(value)) throw InputError(std::string(name) + " is not a number: " + text);
        return value;
    };
    CommandBench bench;
    bench.folder = variable("SIGNOFF_DIR");
    bench.header = variable("SIGNOFF_HEADER");
    bench.netlist = variable("SIGNOFF_NETLIST");
    bench.corner = variable("SIGNOFF_CORNER");
    bench.pdkRoot = variable("PDK_ROOT");
    bench.vdd = numeric("SIGNOFF_VDD");
    bench.temp = numeric("SIGNOFF_TEMP");
    return bench;
}

namespace {

std::string instance(const CellEntry& cell)
{
    std::string line = "xdut";
    for (const auto& port : cell.ports) line += " " + lower(port);
    return line + " " + cell.name + "\n";
}

std::string supplies(const Corner& corner)
{
    return "vvdd vdd 0 " + number(corner.vdd) + "\nvvss vss 0 0\n";
}

}  // namespace

void checkNetlist(const std::string& path, const CellEntry& cell)
{
    std::ifstream file(path);
    if (!file) throw InputError("no extracted netlist " + path + " (run signoff extract first)");
    std::string first;
    std::getline(file, first);
    if (first.rfind("* " + cell.name + ", extracted by", 0) != 0)
        throw InputError(path + " does not begin as the sign-off's extraction of " + cell.name);

    std::string line, subckt;
    bool ended = false;
    int devices = 0;
    while (std::getline(file, line)) {
        const std::string low = lower(line);
        if (low.rfind(".subckt ", 0) == 0) subckt = line;
        else if (low.rfind(".ends", 0) == 0) ended = true;
        else if (!low.empty() && low[0] == 'x') ++devices;
    }
    if (subckt.empty() || !ended) throw InputError(path + " is cut off: it needs a .subckt and its .ends");
    std::istringstream words(subckt);
    std::string keyword, name, port;
    words >> keyword >> name;
    std::vector<std::string> ports;
    while (words >> port) ports.push_back(port);
    if (name != cell.name || ports != cell.ports) {
        std::string listed;
        for (const auto& one : cell.ports) listed += " " + one;
        throw InputError(path + ": expected .subckt " + cell.name + listed + ", found '" + subckt + "'");
    }
    if (!cell.physical && devices == 0) throw InputError(path + " holds no device");
}

double loadStep(double load) { return std::clamp(load / StepLoad, 1.0, 4.0); }

Edges edgesFor(const Point& point)
{
    // A straight rail-to-rail ramp whose 20 to 80 percent part lasts the
    // slew; the output has 2 ns and 20 ns per pF of its load to settle
    // before the next edge.
    const double ramp = point.slew / (SlewUpper - SlewLower);
    const double settle = 2.0 + 20.0 * point.load;
    const double rise = 1.0 + ramp / 2;
    const double fall = rise + ramp + settle;
    return {ramp, rise, fall, fall + ramp / 2 + settle};
}

std::string modelLines(const Corner& corner, const std::string& pdkRoot)
{
    return ".lib \"" + pdkRoot + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib\" mos_" + corner.process + "\n";
}

std::string spiceInit(const std::string& pdkRoot)
{
    const std::string folder = pdkRoot + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::string text = "set num_threads=1\nset ng_nomodcheck\n";
    for (const char* model : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"}) text += "osdi '" + folder + model + "'\n";
    return text;
}

namespace {

// An arc's run at one point: the input's waveform, the analysis and the measures
struct ArcRun {
    std::string input;  // PWL points
    std::string analysis;
    std::vector<std::string> measures;
};

ArcRun arcRun(const Arc& arc, const Corner& corner, const Point& point)
{
    const Edges e = edgesFor(point);
    const double v = corner.vdd;
    const std::string in = lower(arc.from), out = lower(arc.to);
    ArcRun run;
    run.input = "0 0 " + number((e.rise - e.ramp / 2) * 1e-9) + " 0 " + number((e.rise + e.ramp / 2) * 1e-9) + " " + number(v) + " " +
                number((e.fall - e.ramp / 2) * 1e-9) + " " + number(v) + " " + number((e.fall + e.ramp / 2) * 1e-9) + " 0";
    const double step = std::min(point.slew / 40, 0.005) * loadStep(point.load);
    run.analysis = "tran " + number(step * 1e-9 / 5) + " " + number(e.end * 1e-9) + " 0 " + number(step * 1e-9);

    // Output rise follows the input rise where the arc is positive
    const char* outRise = arc.positive ? "rise" : "fall";
    const char* outFall = arc.positive ? "fall" : "rise";
    const std::string mid = number(Threshold * v), low = number(SlewLower * v), high = number(SlewUpper * v);
    auto& m = run.measures;
    m.push_back("meas tran delay_rise trig v(" + in + ") val=" + mid + " " + outRise + "=1 targ v(" + out + ") val=" + mid + " rise=1");
    m.push_back("meas tran delay_fall trig v(" + in + ") val=" + mid + " " + outFall + "=1 targ v(" + out + ") val=" + mid + " fall=1");
    m.push_back("meas tran slew_rise trig v(" + out + ") val=" + low + " rise=1 targ v(" + out + ") val=" + high + " rise=1");
    m.push_back("meas tran slew_fall trig v(" + out + ") val=" + high + " fall=1 targ v(" + out + ") val=" + low + " fall=1");

    // Charge from the supply and into the input over each half of the run
    const std::string first = number((e.rise - e.ramp / 2) * 1e-9), second = number((e.fall - e.ramp / 2) * 1e-9), last = number(e.end * 1e-9);
    const std::string inFirst = arc.positive ? "charge_out_rise" : "charge_out_fall";
    const std::string inSecond = arc.positive ? "charge_out_fall" : "charge_out_rise";
    m.push_back("meas tran " + inFirst + " integ i(vvdd) from=" + first + " to=" + second);
    m.push_back("meas tran " + inSecond + " integ i(vvdd) from=" + second + " to=" + last);
    m.push_back("meas tran charge_in_rise integ i(v" + in + ") from=" + first + " to=" + second);
    m.push_back("meas tran charge_in_fall integ i(v" + in + ") from=" + second + " to=" + last);
    return run;
}

// The circuit of an arc's runs, with the input's waveform at one point
std::string arcCircuit(const CellEntry& cell, const Arc& arc, const Corner& corner, const Point& point, const std::string& netlist,
                       const std::string& pdkRoot, const std::string& title, const std::string& input)
{
    std::ostringstream deck;
    deck << "* ixw-char " << cell.name << " " << arc.from << " to " << arc.to << ", " << title << ", " << corner.name << "\n";
    deck << modelLines(corner, pdkRoot) << ".include \"" << netlist << "\"\n";
    deck << ".temp " << number(corner.temp) << "\n.option reltol=1e-4\n" << supplies(corner);

    // Inputs other than the arc's own rest low
    for (const auto& pin : cell.inputs) {
        const std::string node = lower(pin);
        if (pin != arc.from) {
            deck << "v" << node << " " << node << " 0 0\n";
            continue;
        }
        deck << "v" << node << " " << node << " 0 pwl(" << input << ")\n";
    }
    deck << instance(cell);
    for (const auto& [pin, function] : cell.outputs) deck << "cload_" << lower(pin) << " " << lower(pin) << " 0 " << number(point.load * 1e-12) << "\n";
    return deck.str();
}

std::vector<std::string> arcMeasures()
{
    return {"delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_out_rise", "charge_out_fall", "charge_in_rise", "charge_in_fall"};
}

}  // namespace

std::vector<std::map<std::string, double>> arcRow(const CellEntry& cell, const Arc& arc, const Corner& corner, double slew,
                                                  const std::string& netlist, const std::string& folder, const std::string& pdkRoot,
                                                  const std::string& simulator)
{
    // The rows of an arc share a circuit
    const Point first{slew, cell.loads.front()};
    Session& session = workerSession(cell.name + " " + arc.from + " " + arc.to + " " + corner.name + " " + netlist, folder,
                                     arcCircuit(cell, arc, corner, first, netlist, pdkRoot, "rows", arcRun(arc, corner, first).input) + ".end\n",
                                     spiceInit(pdkRoot), simulator);
    std::vector<std::map<std::string, double>> points;
    for (double load : cell.loads) {
        const ArcRun run = arcRun(arc, corner, {slew, load});
        std::ostringstream point;
        point << "echo slew " << slew << " ns, load " << load << " pF";
        std::vector<std::string> commands = {"destroy all", point.str()};
        for (const auto& [pin, function] : cell.outputs) commands.push_back("alter cload_" + lower(pin) + " " + number(load * 1e-12));
        commands.push_back("alter @v" + lower(arc.from) + "[pwl] = [ " + run.input + " ]");
        commands.push_back(run.analysis);
        commands.insert(commands.end(), run.measures.begin(), run.measures.end());
        points.push_back(session.step(commands, arcMeasures()));
    }
    return points;
}

std::string leakageDeck(const CellEntry& cell, const Corner& corner, const std::map<std::string, int>& state, const std::string& netlist,
                        const std::string& pdkRoot)
{
    std::ostringstream deck;
    deck << "* ixw-char " << cell.name << " leakage, " << corner.name << "\n";
    deck << modelLines(corner, pdkRoot) << ".include \"" << netlist << "\"\n";
    deck << ".temp " << number(corner.temp) << "\n" << supplies(corner);
    std::string power = "-" + number(corner.vdd) + "*i(vvdd)";
    for (const auto& pin : cell.inputs) {
        const double volts = state.at(pin) ? corner.vdd : 0.0;
        deck << "v" << lower(pin) << " " << lower(pin) << " 0 " << number(volts) << "\n";
        power += " - " + number(volts) + "*i(v" + lower(pin) + ")";
    }
    deck << instance(cell);
    deck << ".control\nop\nlet leakage_w = " << power << "\necho \"leakage_w = $&leakage_w\"\n.endc\n.end\n";
    return deck.str();
}

std::map<std::string, double> readResults(const std::string& text, const std::vector<std::string>& wanted, const std::string& where)
{
    static const std::regex result(R"(^\s*([A-Za-z_]\w*)\s*=\s*(\S+))");
    std::set<std::string> names;
    for (const auto& name : wanted) names.insert(lower(name));
    std::map<std::string, double> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!std::regex_search(line, match, result)) continue;
        const std::string name = lower(match[1]);
        double value = 0;
        if (readNumber(match[2], value))
            found[name] = value;
        else if (names.count(name))
            throw InputError(where + ": garbled result line '" + line.substr(0, line.find_last_not_of(" \t\r") + 1) + "'");
    }
    for (const auto& name : names)
        if (!found.count(name)) throw InputError(where + ": the measure " + name + " is missing or failed");
    return found;
}

}  // namespace ixw::character
