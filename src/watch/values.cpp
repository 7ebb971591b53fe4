// ----------------------------------------------------------------------
// values.cpp    Watched values of one condition
// ----------------------------------------------------------------------
#include "watch/values.hpp"

#include <algorithm>
#include <map>
#include <tuple>

#include "common/error.hpp"

namespace kw {

double model_secant(const EdgeModel &model, const FixedPoint &fixed) {
    double span = fixed.second_slew_ps - fixed.slew_ps;
    if (!(span > 0)) throw Error("the second fixed slew must lie above the first");
    return (model.delay(fixed.second_slew_ps, fixed.load_ff) - model.delay(fixed.slew_ps, fixed.load_ff)) / span;
}

WatchValues watch_values(const WatchList &watch, const std::string &folder, const std::string &condition,
                         const std::vector<CellSpec> &catalogue, const std::vector<LeftOut> &left_out,
                         const std::string &left_out_path, const std::vector<std::string> &listed) {
    std::map<std::string, FittedCell> cells;
    auto params_of = [&](const std::string &cell) -> const FittedCell & {
        auto found = cells.find(cell);
        if (found != cells.end()) return found->second;
        return cells[cell] = read_params(folder + "/" + cell + ".json");
    };

    // every watched state-edge is found before any value is computed
    std::vector<const FittedEdge *> fitted;
    for (const auto &watched : watch.edges()) {
        bool output_rise = watched.output_edge == "rise";
        std::string source = folder + "/" + watched.cell + ".json";
        bool listed_miss = std::find(listed.begin(), listed.end(), watched.name()) != listed.end();
        if (find_left_out(left_out, watched.cell, watched.arc, output_rise) && !listed_miss)
            throw Error(left_out_path + ": watched state-edge " + watched.name() +
                        " is left out of the tt library, so it cannot be watched unless signoff/pending lists it");

        auto arcs = enumerate_arcs(find_cell(catalogue, watched.cell));
        if (std::none_of(arcs.begin(), arcs.end(), [&](const Arc &arc) { return arc.id() == watched.arc; }))
            throw Error(watch.path + ": the catalogue has no arc " + watched.arc + " of " + watched.cell);

        const FittedEdge *edge = find_edge(params_of(watched.cell), watched.arc, output_rise);
        if (!edge) throw Error(source + ": no fitted model of watched state-edge " + watched.name());
        fitted.push_back(edge);
    }

    WatchValues out;
    out.condition = condition;
    Reference reference = reference_numbers(params_of("inv_1"));
    out.tau_ps = reference.tau_ps;
    out.p_inv = reference.p_inv;

    auto edges = watch.edges();
    for (size_t i = 0; i < edges.size(); ++i) {
        const WatchedEdge &watched = edges[i];
        const FittedEdge &edge = *fitted[i];
        const FittedCell &cell = params_of(watched.cell);
        const FixedPoint &fixed = watch.fixed_of(watched.cell);
        EdgeValues values;
        values.edge = watched;
        values.input_edge = edge.input_rise ? "rise" : "fall";
        values.sense = edge.arc.positive ? "positive_unate" : "negative_unate";
        values.form = form_name(edge.model.form);
        std::tie(values.g, values.p) = effort_numbers(edge, cell, reference);
        values.k = model_secant(edge.model, fixed);
        values.cin_ff = driving_capacitance(edge, cell);
        values.delay_ps = edge.model.delay(fixed.slew_ps, fixed.load_ff);
        values.slew_ps = edge.model.slew(fixed.slew_ps, fixed.load_ff);
        out.edges.push_back(values);
    }
    return out;
}

}  // namespace kw
