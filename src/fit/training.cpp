// ----------------------------------------------------------------------
// training.cpp    Measured points grouped by state-edge
// ----------------------------------------------------------------------
#include "fit/training.hpp"

#include <algorithm>
#include <map>
#include <sstream>
#include <tuple>
#include <utility>

#include "common/error.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

namespace kw {

namespace {

bool has_internal_gate(const std::string &subckt, const CellSpec &cell) {
    std::istringstream lines(subckt);
    std::string line;
    std::getline(lines, line);
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, drain, gate;
        if (!(words >> name >> drain >> gate)) continue;
        if (name.empty() || (name[0] != 'X' && name[0] != 'x' && name[0] != 'M' && name[0] != 'm')) continue;
        bool port = std::find(cell.inputs.begin(), cell.inputs.end(), gate) != cell.inputs.end();
        for (const auto &[pin, function] : cell.outputs) port = port || pin == gate;
        if (!port) return true;
    }
    return false;
}

}  // namespace

std::vector<EdgePoints> point_groups(const Json &measured, const std::string &source,
                                const std::vector<std::string> &kinds) {
    std::map<std::string, size_t> index;
    std::vector<EdgePoints> groups;
    std::vector<std::vector<std::pair<size_t, Point>>> ranked;
    for (const auto &row : field(measured, "points", source)) {
        std::string kind = field(row, "kind", source).get<std::string>();
        auto listed = std::find(kinds.begin(), kinds.end(), kind);
        if (listed == kinds.end()) continue;
        Arc arc = arc_from_json(field(row, "arc", source), source);
        bool output_rise = field(row, "output_edge", source).get<std::string>() == "rise";
        bool input_rise = field(row, "input_edge", source).get<std::string>() == "rise";
        std::string key = arc.id() + "/" + (output_rise ? "rise" : "fall");
        auto found = index.find(key);
        if (found == index.end()) {
            index[key] = groups.size();
            groups.push_back(EdgePoints{arc, output_rise, input_rise, {}});
            ranked.emplace_back();
        } else if (groups[found->second].input_rise != input_rise) {
            throw Error(source + ": " + key + " is reached by both input edges");
        }
        Point point;
        point.slew_ps = field(row, "slew_ps", source).get<double>();
        point.load_ff = field(row, "load_ff", source).get<double>();
        point.delay_ps = field(row, "delay_ps", source).get<double>();
        point.out_slew_ps = field(row, "out_slew_ps", source).get<double>();
        ranked[index[key]].emplace_back(static_cast<size_t>(listed - kinds.begin()), point);
    }

    // two runs at one kind, slew and load are put in order by their measured values, so that
    // even such a pair does not hang on the order met
    auto before = [](const std::pair<size_t, Point> &a, const std::pair<size_t, Point> &b) {
        return std::tie(a.first, a.second.slew_ps, a.second.load_ff, a.second.delay_ps, a.second.out_slew_ps) <
               std::tie(b.first, b.second.slew_ps, b.second.load_ff, b.second.delay_ps, b.second.out_slew_ps);
    };
    for (size_t k = 0; k < groups.size(); ++k) {
        std::sort(ranked[k].begin(), ranked[k].end(), before);
        for (const auto &entry : ranked[k]) groups[k].points.push_back(entry.second);
    }
    return groups;
}

std::vector<EdgePoints> training_groups(const Json &measured, const std::string &source) {
    return point_groups(measured, source, {"training"});
}

bool internal_stage(const Kit &kit, const CellSpec &cell, const std::string &root) {
    return has_internal_gate(catalogue_subckt(cell, kit, root), cell);
}

}  // namespace kw
