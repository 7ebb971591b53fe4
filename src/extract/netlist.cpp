// ----------------------------------------------------------------------
// netlist.cpp    Magic's extracted netlist in a fixed order
// ----------------------------------------------------------------------
#include "extract/netlist.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>
#include <vector>

#include "common/error.hpp"
#include "spice/bench.hpp"

namespace kw {

namespace {

struct Capacitor {
    std::string first, second, value;
};

bool is_capacitance(const std::string &value) {
    size_t end = 0;
    double number = 0;
    try {
        number = std::stod(value, &end);
    } catch (const std::exception &) {
        return false;
    }
    std::string unit = value.substr(end);
    return std::isfinite(number) && number >= 0 && (unit.empty() || unit == "f" || unit == "F");
}

// logical lines, each continuation joined to the line it continues
std::vector<std::string> joined_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

}  // namespace

std::string tidy_extraction(const std::string &text, const CellSpec &cell, const std::string &source) {
    std::string name = cell.full_name();
    auto fail = [&](const std::string &message) { throw Error(cell.name + ": " + source + ": " + message); };

    std::string header;
    std::vector<std::string> devices;
    std::vector<Capacitor> capacitors;
    int subckts = 0;
    bool inside = false, ended = false;
    int number = 0;
    for (const auto &line : joined_lines(text)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty() || fields[0][0] == '*') continue;

        std::string first = lower(fields[0]);
        std::string where = "line " + std::to_string(number) + ": ";
        if (first == ".subckt") {
            if (++subckts > 1) fail(where + "a second subcircuit (" + (fields.size() > 1 ? fields[1] : "") +
                                    "); an extracted cell must be flat");
            if (fields.size() < 2 || fields[1] != name) fail(where + "subcircuit is not " + name);
            inside = true;
            for (const auto &field : fields) header += (header.empty() ? "" : " ") + field;
        } else if (first == ".ends") {
            if (!inside) fail(where + ".ends outside a subcircuit");
            inside = false;
            ended = true;
        } else if (!inside) {
            fail(where + "cannot read '" + line + "' outside the subcircuit");
        } else if (first[0] == 'x') {
            // terminals, model and sizes; the model must be a device of the kit
            auto model = std::find_if(fields.begin() + 1, fields.end(),
                                      [](const std::string &word) { return word.rfind("sky130_fd_pr__", 0) == 0; });
            if (model == fields.end()) fail(where + "instance " + fields[0] + " is not a device of the kit; an extracted cell must be flat");
            std::string rest;
            for (auto word = fields.begin() + 1; word != fields.end(); ++word) rest += " " + *word;
            devices.push_back(rest);
        } else if (first[0] == 'c') {
            if (fields.size() != 4 || !is_capacitance(fields[3])) fail(where + "cannot read capacitor '" + line + "'");
            Capacitor capacitor{fields[1], fields[2], fields[3]};
            if (capacitor.second < capacitor.first) std::swap(capacitor.first, capacitor.second);
            capacitors.push_back(capacitor);
        } else if (first[0] == 'r') {
            fail(where + "resistor " + fields[0] + "; the extraction takes capacitance only");
        } else {
            fail(where + "cannot read '" + line + "'");
        }
    }
    if (subckts == 0) fail("no subcircuit " + name);
    if (!ended) fail("subcircuit " + name + " has no .ends");
    if (devices.empty()) fail("subcircuit " + name + " holds no device");
    check_ports(cell, header + "\n", source);

    std::sort(devices.begin(), devices.end());
    std::sort(capacitors.begin(), capacitors.end(), [](const Capacitor &a, const Capacitor &b) {
        return std::tie(a.first, a.second, a.value) < std::tie(b.first, b.second, b.value);
    });

    std::string out = "* " + name + " extracted by Magic from the kit's layout (make extract); devices and\n"
                      "* capacitors sorted and numbered afresh\n" + header + "\n";
    for (size_t k = 0; k < devices.size(); ++k) out += "X" + std::to_string(k) + devices[k] + "\n";
    for (size_t k = 0; k < capacitors.size(); ++k)
        out += "C" + std::to_string(k) + " " + capacitors[k].first + " " + capacitors[k].second + " " +
               capacitors[k].value + "\n";
    out += ".ends\n";
    return out;
}

}  // namespace kw
