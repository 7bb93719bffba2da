// ---------------------------------------------------------------------------
// table.cpp -- cell table and corners for characterisation
// ---------------------------------------------------------------------------
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace ixw::character {

bool readNumber(const std::string& word, double& value)
{
    std::size_t used = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == word.size() && std::isfinite(value);
}

namespace {

double positive(const std::string& word, const std::string& where)
{
    double value = 0;
    if (!readNumber(word, value) || value <= 0) throw InputError(where + ": '" + word + "' is not a positive number");
    return value;
}

std::vector<double> index(std::istringstream& words, const std::string& where)
{
    std::vector<double> values;
    std::string word;
    while (words >> word) values.push_back(positive(word, where));
    if (values.size() < 5) throw InputError(where + ": an index needs at least 5 points");
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] <= values[i - 1]) throw InputError(where + ": index points must rise");
    return values;
}

}  // namespace

std::string stripComment(std::string line)
{
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    return line;
}

std::vector<WordLine> wordLines(std::istream& in, const std::string& source)
{
    std::vector<WordLine> lines;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::istringstream text(stripComment(line));
        WordLine one{source + ":" + std::to_string(number), {}};
        for (std::string word; text >> word;) one.words.push_back(word);
        if (!one.words.empty()) lines.push_back(one);
    }
    if (in.bad()) throw InputError(source + ": read failed");
    return lines;
}

const CellEntry& Table::cell(const std::string& name) const
{
    for (const CellEntry& one : cells)
        if (one.name == name) return one;
    throw InputError("the cell table has no cell " + name);
}

Table parseTable(std::istream& in, const std::string& source)
{
    Table table;
    std::string line;
    int number = 0;
    CellEntry* current = nullptr;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        std::istringstream words(stripComment(line));
        std::string key;
        if (!(words >> key)) continue;

        if (key == "slews_ns") {
            table.slews = index(words, where);
            continue;
        }
        if (key == "cell") {
            std::string name, extra;
            if (!(words >> name) || (words >> extra)) throw InputError(where + ": expected 'cell NAME'");
            for (const CellEntry& other : table.cells)
                if (other.name == name) throw InputError(where + ": cell " + name + " is given twice");
            table.cells.push_back({});
            current = &table.cells.back();
            current->name = name;
            continue;
        }
        if (!current) throw InputError(where + ": '" + key + "' before any cell");

        std::vector<std::string> rest;
        for (std::string word; words >> word;) rest.push_back(word);
        if (key == "ports") {
            if (rest.empty()) throw InputError(where + ": ports needs names");
            current->ports = rest;
        } else if (key == "input") {
            if (rest.size() != 1) throw InputError(where + ": expected 'input PIN'");
            current->inputs.push_back(rest[0]);
        } else if (key == "output") {
            if (rest.size() != 2) throw InputError(where + ": expected 'output PIN FUNCTION'");
            current->outputs.emplace_back(rest[0], rest[1]);
        } else if (key == "arc") {
            if (rest.size() != 3 || (rest[2] != "positive_unate" && rest[2] != "negative_unate"))
                throw InputError(where + ": expected 'arc FROM TO positive_unate|negative_unate'");
            current->arcs.push_back({rest[0], rest[1], rest[2] == "positive_unate"});
        } else if (key == "loads_pf") {
            std::istringstream again(stripComment(line));
            again >> key;
            current->loads = index(again, where);
        } else if (key == "flop") {
            if (rest.size() != 3) throw InputError(where + ": expected 'flop STATE DATA CLOCK'");
            current->hasFlop = true;
            current->flop = {rest[0], rest[1], rest[2]};
        } else if (key == "constraint_slews_ns") {
            std::istringstream again(stripComment(line));
            again >> key;
            std::vector<double> values;
            for (std::string word; again >> word;) values.push_back(positive(word, where));
            if (values.size() < 2) throw InputError(where + ": a constraint index needs at least 2 points");
            for (std::size_t i = 1; i < values.size(); ++i)
                if (values[i] <= values[i - 1]) throw InputError(where + ": index points must rise");
            current->constraints = values;
        } else if (key == "dynamic") {
            if (!rest.empty()) throw InputError(where + ": 'dynamic' takes no value");
            current->dynamic = true;
        } else if (key == "keep") {
            static const std::set<std::string> levels = {"D", "!D", "CLK", "!CLK", "q", "!q", "m", "!m"};
            if (rest.size() != 2 || !levels.count(rest[1])) throw InputError(where + ": expected 'keep NODE LEVEL', LEVEL one of D CLK q m or their complements");
            current->keeps.push_back({rest[0], rest[1]});
        } else if (key == "written" || key == "passed") {
            if (rest.size() < 2 || (rest[0] != "low" && rest[0] != "high"))
                throw InputError(where + ": expected '" + key + " low|high NODE ...'");
            for (std::size_t i = 1; i < rest.size(); ++i) current->latchNodes.push_back({rest[i], rest[0] == "high", key == "passed"});
        } else if (key == "physical") {
            if (!rest.empty()) throw InputError(where + ": 'physical' takes no value");
            current->physical = true;
        } else {
            throw InputError(where + ": unknown key " + key);
        }
    }
    if (in.bad()) throw InputError(source + ": read failed");
    if (table.slews.empty()) throw InputError(source + ": no slews_ns index");
    if (table.cells.empty()) throw InputError(source + ": no cell");

    for (const CellEntry& one : table.cells) {
        const std::string where = source + ": cell " + one.name;
        if (one.ports.empty()) throw InputError(where + " has no ports");
        std::set<std::string> ports(one.ports.begin(), one.ports.end());
        if (!ports.count("VDD") || !ports.count("VSS")) throw InputError(where + " lacks VDD or VSS among its ports");
        for (const auto& pin : one.inputs)
            if (!ports.count(pin)) throw InputError(where + ": input " + pin + " is no port");
        for (const auto& [pin, function] : one.outputs)
            if (!ports.count(pin)) throw InputError(where + ": output " + pin + " is no port");
        for (const Arc& arc : one.arcs) {
            const bool from = std::count(one.inputs.begin(), one.inputs.end(), arc.from) > 0;
            const bool to = std::any_of(one.outputs.begin(), one.outputs.end(), [&](const auto& out) { return out.first == arc.to; });
            if (!from || !to) throw InputError(where + ": arc " + arc.from + " to " + arc.to + " joins no input to an output");
        }
        if (!one.arcs.empty() && one.loads.empty()) throw InputError(where + " has arcs and no loads_pf index");
        if (one.physical && (!one.inputs.empty() || !one.outputs.empty())) throw InputError(where + " is physical and has signal pins");
        if (one.hasFlop) {
            const auto& f = one.flop;
            const bool data = std::count(one.inputs.begin(), one.inputs.end(), f.data) > 0;
            const bool clock = std::count(one.inputs.begin(), one.inputs.end(), f.clock) > 0;
            if (!data || !clock || one.inputs.size() != 2) throw InputError(where + ": a flop needs exactly its data and clock as inputs");
            if (one.outputs.size() != 1 || one.outputs[0].second != f.state) throw InputError(where + ": a flop needs one output whose function is its state");
            if (one.constraints.empty() || one.loads.empty()) throw InputError(where + ": a flop needs loads_pf and constraint_slews_ns");
            if (!one.arcs.empty()) throw InputError(where + ": a flop's arcs follow from its flop line");
            for (int phase : {0, 1}) {
                const bool any = std::any_of(one.latchNodes.begin(), one.latchNodes.end(),
                                             [&](const LatchNode& node) { return node.phase == phase && !node.passed; });
                if (!any) throw InputError(where + ": a flop needs the written nodes of the latch open while its clock is " + (phase ? "high" : "low"));
            }
            for (const LatchNode& latchNode : one.latchNodes) {
                const bool kept = std::any_of(one.keeps.begin(), one.keeps.end(), [&](const Keep& keep) { return keep.node == latchNode.node; });
                if (!latchNode.passed && !kept) throw InputError(where + ": written node " + latchNode.node + " has no keep line to give its level");
            }
        } else if (!one.latchNodes.empty()) {
            throw InputError(where + ": only a flop has written and passed nodes");
        }
        if (one.dynamic && !one.hasFlop) {
            throw InputError(where + ": only a flop can be dynamic");
        }
    }
    return table;
}

Table readTable(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the cell table " + path);
    return parseTable(file, path);
}

namespace {

std::string cornerLabel(const toml::table& table, std::size_t number, const std::string& source)
{
    std::string label = source;
    if (table.source().begin) label += ":" + std::to_string(table.source().begin.line);
    label += ": corner " + std::to_string(number);
    if (const auto name = table["name"].value_exact<std::string>()) label += " (" + *name + ")";
    return label;
}

const toml::node& cornerKey(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node) throw InputError(where + ": " + key + " is missing, a [[corner]] needs name, process, vdd and temp");
    return *node;
}

std::string typeName(const toml::node& node)
{
    std::ostringstream name;
    name << node.type();
    return name.str();
}

std::string cornerText(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::node& node = cornerKey(table, key, where);
    if (!node.is_string()) throw InputError(where + ": " + key + " must be a string, not " + typeName(node));
    return node.as_string()->get();
}

// TOML keeps integers and floats apart, so both are taken (vdd = 3, temp = 25).
double cornerNumber(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::node& node = cornerKey(table, key, where);
    double value = 0;
    if (node.is_integer()) value = static_cast<double>(node.as_integer()->get());
    else if (node.is_floating_point()) value = node.as_floating_point()->get();
    else throw InputError(where + ": " + key + " must be a number, not " + typeName(node));
    if (!std::isfinite(value)) throw InputError(where + ": " + key + " is not a finite number");
    return value;
}

}  // namespace

std::vector<Corner> parseCorners(std::istream& in, const std::string& source)
{
    toml::table limits;
    try {
        limits = toml::parse(in, source);
    } catch (const toml::parse_error& error) {
        const toml::source_position& at = error.source().begin;
        throw InputError(source + ":" + std::to_string(at.line) + ":" + std::to_string(at.column) + ": not valid TOML, " +
                         std::string(error.description()));
    }
    if (in.bad()) throw InputError(source + ": read failed");

    const toml::node* entry = limits.get("corner");
    if (!entry) throw InputError(source + ": no [[corner]]");
    const toml::array* list = entry->as_array();
    if (!list) throw InputError(source + ": corner must be an array of tables, not " + typeName(*entry));
    if (list->empty()) throw InputError(source + ": no [[corner]]");

    static const std::set<std::string> keys = {"name", "process", "vdd", "temp"};
    std::vector<Corner> corners;
    std::set<std::string> names;
    for (std::size_t i = 0; i < list->size(); ++i) {
        const toml::node& item = *list->get(i);
        const toml::table* table = item.as_table();
        if (!table) throw InputError(source + ": corner " + std::to_string(i + 1) + " must be a table, not " + typeName(item));
        const std::string where = cornerLabel(*table, i + 1, source);

        for (const auto& [key, value] : *table)
            if (!keys.count(std::string(key.str()))) throw InputError(where + ": unknown corner key " + std::string(key.str()));

        Corner corner;
        corner.name = cornerText(*table, "name", where);
        corner.process = cornerText(*table, "process", where);
        corner.vdd = cornerNumber(*table, "vdd", where);
        corner.temp = cornerNumber(*table, "temp", where);

        if (corner.name.empty()) throw InputError(where + ": name is empty");
        if (!names.insert(corner.name).second) throw InputError(where + ": name " + corner.name + " is given twice");
        if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff")
            throw InputError(where + ": process " + corner.process + " is not tt, ss or ff");
        if (corner.vdd <= 0) {
            std::ostringstream value;
            value << corner.vdd;
            throw InputError(where + ": vdd " + value.str() + " is not a positive number");
        }
        corners.push_back(corner);
    }
    return corners;
}

std::vector<Corner> readCorners(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw InputError("cannot read the corners in " + path);
    return parseCorners(file, path);
}

}  // namespace ixw::character
