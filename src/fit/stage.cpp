// ----------------------------------------------------------------------
// stage.cpp    Fit and logical-effort stages
// ----------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

namespace kw {

namespace {

// a cell whose transistors are all gated by its own ports has no internal stage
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

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace

// ----------------------------------------------------------------------
// fit
// ----------------------------------------------------------------------

int run_fit(const Settings &settings) {
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);

    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(catalogue, name);
        std::string netlist = cell.netlist.empty() ? kit.netlist() : cell.netlist;
        if (has_internal_gate(cell_subckt(netlist, cell.full_name()), cell))
            throw Error(name + ": the cell has an internal stage, and the two-stage form is not built yet");
        Form form = Form::OneStage;

        std::string source = settings.points_file(name);
        Json measured = read_json(source);

        // training points filed under the edge the output was seen to take
        struct Group {
            Arc arc;
            bool output_rise = false;
            bool input_rise = false;
            std::vector<Point> points;
        };
        std::map<std::string, Group> groups;
        std::vector<std::string> order;
        for (const auto &row : field(measured, "points", source)) {
            if (field(row, "kind", source).get<std::string>() != "training") continue;
            Arc arc = arc_from_json(field(row, "arc", source), source);
            bool output_rise = field(row, "output_edge", source).get<std::string>() == "rise";
            bool input_rise = field(row, "input_edge", source).get<std::string>() == "rise";
            std::string key = arc.id() + "/" + edge_name(output_rise);
            auto found = groups.find(key);
            if (found == groups.end()) {
                groups[key] = Group{arc, output_rise, input_rise, {}};
                order.push_back(key);
            } else if (found->second.input_rise != input_rise) {
                throw Error(source + ": " + key + " is reached by both input edges");
            }
            Point point;
            point.slew_ps = field(row, "slew_ps", source).get<double>();
            point.load_ff = field(row, "load_ff", source).get<double>();
            point.delay_ps = field(row, "delay_ps", source).get<double>();
            point.out_slew_ps = field(row, "out_slew_ps", source).get<double>();
            groups[key].points.push_back(point);
        }

        Json edges = Json::array();
        for (const auto &key : order) {
            const Group &group = groups[key];
            double ramp_per_slew = ramp_ps(1.0, header, group.input_rise);
            FitResult result;
            try {
                result = fit_edge(group.points, form, ramp_per_slew);
            } catch (const Error &error) {
                throw Error(name + " " + key + ": " + error.what());
            }
            auto line = result.model.asymptote();
            edges.push_back({{"arc", arc_json(group.arc)},
                             {"output_edge", edge_name(group.output_rise)},
                             {"input_edge", edge_name(group.input_rise)},
                             {"model", model_json(result.model)},
                             {"training_points", group.points.size()},
                             {"worst_delay_ratio", result.worst_delay_ratio},
                             {"worst_slew_ratio", result.worst_slew_ratio},
                             {"slope_ps_per_ff", line.slope_ps_per_ff},
                             {"intercept_ps", line.intercept_ps}});
            std::printf("fit %s %-28s worst training delay %.2f, slew %.2f of the bound\n", name.c_str(), key.c_str(),
                        result.worst_delay_ratio, result.worst_slew_ratio);
        }

        // largest charge over each pin's sensitising states, per input edge
        std::map<std::string, std::pair<double, double>> pins;
        for (const auto &row : field(measured, "charges", source)) {
            Arc arc = arc_from_json(field(row, "arc", source), source);
            bool rise = field(row, "input_edge", source).get<std::string>() == "rise";
            double value = field(row, "capacitance_ff", source).get<double>();
            auto &pin = pins[arc.related];
            double &slot = rise ? pin.first : pin.second;
            slot = std::max(slot, value);
        }
        Json pin_rows = Json::array();
        for (const auto &input : cell.inputs) {
            auto found = pins.find(input);
            if (found == pins.end() || !(found->second.first > 0) || !(found->second.second > 0))
                throw Error(source + ": no capacitance of pin " + input + " for both edges");
            pin_rows.push_back({{"pin", input}, {"rise_ff", found->second.first}, {"fall_ff", found->second.second}});
        }

        Json out = {{"cell", name}, {"condition", settings.condition}, {"form", form_name(form)}, {"edges", edges},
                    {"pins", pin_rows}};
        write_json(settings.params_file(name), out);
    }
    return 0;
}

}  // namespace kw
