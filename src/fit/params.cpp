// ----------------------------------------------------------------------
// params.cpp    Fitted parameters of a cell as JSON
// ----------------------------------------------------------------------
#include "fit/params.hpp"

#include <cmath>

#include "common/error.hpp"
#include "spice/points.hpp"

namespace kw {

Json model_json(const EdgeModel &model) {
    return {{"form", form_name(model.form)},
            {"ramp_per_slew", model.ramp_per_slew},
            {"delay_params", model.delay_params},
            {"slew_params", model.slew_params}};
}

EdgeModel model_from_json(const Json &json, const std::string &source) {
    EdgeModel model;
    model.form = parse_form(field(json, "form", source).get<std::string>());
    model.ramp_per_slew = field(json, "ramp_per_slew", source).get<double>();
    model.delay_params = field(json, "delay_params", source).get<std::vector<double>>();
    model.slew_params = field(json, "slew_params", source).get<std::vector<double>>();
    return model;
}

FittedCell read_params(const std::string &path) {
    Json json = read_json(path);
    FittedCell out;
    out.cell = field(json, "cell", path).get<std::string>();
    for (const auto &row : field(json, "edges", path)) {
        FittedEdge edge;
        edge.arc = arc_from_json(field(row, "arc", path), path);
        edge.output_rise = field(row, "output_edge", path).get<std::string>() == "rise";
        edge.input_rise = field(row, "input_edge", path).get<std::string>() == "rise";
        edge.model = model_from_json(field(row, "model", path), path);
        out.edges.push_back(edge);
    }
    for (const auto &row : field(json, "pins", path))
        out.pins[field(row, "pin", path).get<std::string>()] = {field(row, "rise_ff", path).get<double>(),
                                                               field(row, "fall_ff", path).get<double>()};
    return out;
}

double driving_capacitance(const FittedEdge &edge, const FittedCell &cell) {
    auto found = cell.pins.find(edge.arc.related);
    if (found == cell.pins.end()) throw Error(cell.cell + ": no capacitance for pin " + edge.arc.related);
    return edge.input_rise ? found->second.first : found->second.second;
}

Reference reference_from_lines(const std::vector<std::pair<double, Asymptote>> &driven_lines, const std::string &cell) {
    if (driven_lines.size() != 2) throw Error(cell + ": the reference inverter needs exactly two edges");
    double sum_cs = 0, sum_d0 = 0;
    for (const auto &[cin, line] : driven_lines) {
        sum_cs += cin * line.slope_ps_per_ff;
        sum_d0 += line.intercept_ps;
    }
    Reference out;
    out.tau_ps = sum_cs / 2;
    if (!(out.tau_ps > 0)) throw Error(cell + ": tau is not positive");
    out.p_inv = sum_d0 / 2 / out.tau_ps;
    return out;
}

Reference reference_numbers(const FittedCell &inverter) {
    std::vector<std::pair<double, Asymptote>> lines;
    for (const auto &edge : inverter.edges) lines.emplace_back(driving_capacitance(edge, inverter), edge.model.asymptote());
    return reference_from_lines(lines, inverter.cell);
}

std::pair<double, double> effort_numbers(const FittedEdge &edge, const FittedCell &cell, const Reference &reference) {
    auto line = edge.model.asymptote();
    return {driving_capacitance(edge, cell) * line.slope_ps_per_ff / reference.tau_ps,
            line.intercept_ps / reference.tau_ps};
}

}  // namespace kw
