// ----------------------------------------------------------------------
// view.cpp    Timing groups of a cell from its fitted models
// ----------------------------------------------------------------------
#include "liberty/view.hpp"

#include <algorithm>
#include <map>

#include "common/error.hpp"
#include "kit/units.hpp"

namespace kw {

namespace {

std::string sense_of(const std::vector<const FittedEdge *> &edges) {
    bool positive = false, negative = false;
    for (const auto *edge : edges) (edge->arc.positive ? positive : negative) = true;
    if (positive && negative) return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

// Largest value over the states of a group that reach one output edge, in library units. The models
// are copied, so the view stays valid after the fitted cell is gone.
Surface worst_of(const std::vector<const FittedEdge *> &edges, bool output_rise, bool delay, const LibHeader &header,
                 const std::string &where) {
    std::vector<EdgeModel> models;
    for (const auto *edge : edges)
        if (edge->output_rise == output_rise) models.push_back(edge->model);
    if (models.empty())
        throw Error(where + ": no state reaches an output " + (output_rise ? "rise" : "fall"));
    double time = ps_per_time_unit(header), cap = ff_per_cap_unit(header);
    return [models, delay, time, cap](double slew, double load) {
        double worst = -1e300;
        for (const auto &model : models) {
            double value = delay ? model.delay(slew * time, load * cap) : model.slew(slew * time, load * cap);
            worst = std::max(worst, value);
        }
        return worst / time;
    };
}

// the one fitted edge of a state and output edge, with the sense and input edge the function gives
const FittedEdge *fitted_edge(const FittedCell &fitted, const Arc &arc, bool output_rise, const std::string &cell,
                              bool conditional) {
    const std::string name = cell + " " + arc.related + " to " + arc.output +
                             (conditional ? " when " + arc.when() : " (" + arc.id() + ")") + ", output " +
                             (output_rise ? "rise" : "fall");
    const FittedEdge *found = nullptr;
    for (const auto &edge : fitted.edges) {
        if (edge.arc.id() != arc.id() || edge.output_rise != output_rise) continue;
        if (found) throw Error(name + ": fitted twice");
        found = &edge;
    }
    if (!found) throw Error(name + ": no fitted model");
    if (found->arc.positive != arc.positive)
        throw Error(name + ": fitted as " + (found->arc.positive ? "positive" : "negative") +
                    " unate, but the function makes it " + (arc.positive ? "positive" : "negative") + " unate");
    if (found->input_rise != (output_rise == arc.positive))
        throw Error(name + ": filed under input " + (found->input_rise ? "rise" : "fall") +
                    ", which cannot give that output edge");
    return found;
}

}  // namespace

CellView cell_view(const CellSpec &spec, const FittedCell &fitted, const Grid &grid, const LibHeader &header,
                   double area_um2, const std::vector<LeftOut> &left_out) {
    CellView view;
    view.name = spec.full_name();
    view.area = area_um2;

    // every fitted edge must be one the functions give
    auto arcs = enumerate_arcs(spec);
    for (const auto &edge : fitted.edges) {
        auto same = [&](const Arc &arc) { return arc.id() == edge.arc.id(); };
        if (std::none_of(arcs.begin(), arcs.end(), same))
            throw Error(view.name + ": fitted state " + edge.arc.id() + " is not a sensitising state of the function");
    }

    // input pins
    double cap = ff_per_cap_unit(header);
    for (const auto &input : spec.inputs) {
        auto found = fitted.pins.find(input);
        if (found == fitted.pins.end()) throw Error(view.name + ": no capacitance of pin " + input);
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
        for (const auto &arc : arcs) {
            if (arc.output != pin) continue;
            std::string key = arc.related + (spec.conditional ? "|" + arc.when() : "");
            for (bool output_rise : {true, false}) {
                const FittedEdge *edge = fitted_edge(fitted, arc, output_rise, view.name, spec.conditional);
                if (find_left_out(left_out, spec.name, arc.id(), output_rise)) {
                    if (!spec.conditional && state_count(spec, arc.id()) > 1)
                        throw Error(view.name + ": " + arc.id() + " has no when and shares its table with other "
                                    "states, so it cannot be left out alone");
                    continue;
                }
                if (!groups.count(key)) order.push_back(key);
                groups[key].push_back(edge);
            }
        }

        for (const auto &key : order) {
            const auto &edges = groups[key];
            const FittedEdge &first = *edges.front();
            TimingGroup group;
            group.related = first.arc.related;
            if (spec.conditional) {
                group.when = first.arc.when();
                group.sdf_cond = first.arc.sdf_cond();
            }
            std::string where = view.name + " " + group.related + " to " + pin +
                                (group.when.empty() ? "" : " when " + group.when);
            group.sense = sense_of(edges);
            for (bool output_rise : {true, false}) {
                bool reached = std::any_of(edges.begin(), edges.end(),
                                           [&](const FittedEdge *edge) { return edge->output_rise == output_rise; });
                if (!reached) continue;
                (output_rise ? group.cell_rise : group.cell_fall) = worst_of(edges, output_rise, true, header, where);
                (output_rise ? group.rise_transition : group.fall_transition) =
                    worst_of(edges, output_rise, false, header, where);
            }
            output.timing.push_back(group);
        }
        view.outputs.push_back(output);
    }
    return view;
}

}  // namespace kw
