// ----------------------------------------------------------------------
// stage.cpp    Liberty of each cell and the library head
// ----------------------------------------------------------------------
#include <algorithm>
#include <cstdio>
#include <map>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "liberty/writer.hpp"
#include "spice/bench.hpp"

namespace kw {

namespace {

std::string sense_of(const std::vector<const FittedEdge *> &edges) {
    bool positive = false, negative = false;
    for (const auto *edge : edges) (edge->arc.positive ? positive : negative) = true;
    if (positive && negative) return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

// largest value over the states of a group that reach one output edge, in library units
Surface worst_of(const std::vector<const FittedEdge *> &edges, bool output_rise, bool delay, const LibHeader &header,
                 const std::string &where) {
    std::vector<const EdgeModel *> models;
    for (const auto *edge : edges)
        if (edge->output_rise == output_rise) models.push_back(&edge->model);
    if (models.empty())
        throw Error(where + ": no state reaches an output " + (output_rise ? "rise" : "fall"));
    double time = ps_per_time_unit(header), cap = ff_per_cap_unit(header);
    return [models, delay, time, cap](double slew, double load) {
        double worst = -1e300;
        for (const auto *model : models) {
            double value = delay ? model->delay(slew * time, load * cap) : model->slew(slew * time, load * cap);
            worst = std::max(worst, value);
        }
        return worst / time;
    };
}

}  // namespace

int run_liberty(const Settings &settings) {
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);

    for (const auto &name : settings.cells) {
        const CellSpec &spec = find_cell(catalogue, name);
        FittedCell fitted = read_params(settings.params_file(name));
        Grid grid = cell_grid(*library, spec.full_name());

        CellView view;
        view.name = spec.full_name();
        view.area = lef_area(kit.lef(), spec.full_name());
        double cap = ff_per_cap_unit(header);
        for (const auto &input : spec.inputs) {
            auto found = fitted.pins.find(input);
            if (found == fitted.pins.end()) throw Error(settings.params_file(name) + ": no capacitance of pin " + input);
            view.inputs.push_back({input, found->second.first / cap, found->second.second / cap});
        }

        for (const auto &[pin, function] : spec.outputs) {
            OutputPin output;
            output.name = pin;
            output.function = function.text();
            output.max_capacitance = grid.load.back();

            // an arc without when takes the worst of its states; a conditional arc is written per state
            std::map<std::string, std::vector<const FittedEdge *>> groups;
            std::vector<std::string> order;
            for (const auto &edge : fitted.edges) {
                if (edge.arc.output != pin) continue;
                std::string key = edge.arc.related + (spec.conditional ? "|" + edge.arc.when() : "");
                if (!groups.count(key)) order.push_back(key);
                groups[key].push_back(&edge);
            }
            for (const auto &key : order) {
                const auto &edges = groups[key];
                const FittedEdge &first = *edges.front();
                std::string where = spec.full_name() + " " + key;
                TimingGroup group;
                group.related = first.arc.related;
                group.when = spec.conditional ? first.arc.when() : "";
                group.sense = sense_of(edges);
                group.cell_rise = worst_of(edges, true, true, header, where);
                group.cell_fall = worst_of(edges, false, true, header, where);
                group.rise_transition = worst_of(edges, true, false, header, where);
                group.fall_transition = worst_of(edges, false, false, header, where);
                output.timing.push_back(group);
            }
            view.outputs.push_back(output);
        }

        WriteReport report;
        std::string text = cell_liberty(view, grid, header, report);
        write_file(settings.cell_lib(name), text);
        std::printf("liberty %s: %d tables, up to %d slew and %d load points inserted\n", name.c_str(), report.tables,
                    report.inserted_slew, report.inserted_load);
    }
    return 0;
}

int run_head(const Settings &settings) {
    Kit kit = find_kit(settings.kit);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);
    Condition condition = find_condition(read_conditions(settings.conditions), settings.condition);
    LibraryCondition operating{condition.name, 1.0, condition.vdd, condition.temp};
    std::string text = "/* Generated by kornerwatch head and make from fitted models; do not edit. */\n" +
                       library_head("kornerwatch_" + condition.name, header, operating);
    write_file(settings.build + "/lib/" + settings.condition + "/head.lib", text);
    return 0;
}

}  // namespace kw
