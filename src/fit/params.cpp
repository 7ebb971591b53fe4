// ----------------------------------------------------------------------
// params.cpp    Fitted parameters of a cell as JSON
// ----------------------------------------------------------------------
#include "fit/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>

#include "common/error.hpp"
#include "spice/points.hpp"

namespace kw {

namespace {

// JSON has no inf or NaN (nlohmann writes null), so a non-finite parameter stops the writer
void check_finite(const std::vector<double> &values, const std::vector<std::string> &names, const std::string &what) {
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]))
            throw Error(what + " parameter " + (k < names.size() ? names[k] : std::to_string(k)) + " is " +
                        std::to_string(values[k]) + ", not a finite number");
}

std::vector<double> finite_numbers(const Json &json, const std::string &name, const std::string &source) {
    const Json &list = field(json, name, source);
    if (!list.is_array()) throw Error(source + ": " + name + " is not a list");
    std::vector<double> values;
    for (const auto &item : list) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw Error(source + ": " + name + " holds " + item.dump() + ", not a finite number");
        values.push_back(item.get<double>());
    }
    return values;
}

}  // namespace

Json model_json(const EdgeModel &model) {
    check_finite(model.delay_params, model.delay_param_names(), "delay");
    check_finite(model.slew_params, model.slew_param_names(), "output slew");
    return {{"form", form_name(model.form)},
            {"slew_knee", knee_name(model.knee)},
            {"ramp_per_slew", model.ramp_per_slew},
            {"delay_params", model.delay_params},
            {"slew_params", model.slew_params}};
}

EdgeModel model_from_json(const Json &json, const std::string &source) {
    EdgeModel model;
    model.form = parse_form(field(json, "form", source).get<std::string>());
    try {
        model.knee = parse_knee(field(json, "slew_knee", source).get<std::string>());
    } catch (const Error &error) {
        throw Error(source + ": " + error.what());
    }
    const Json &ramp = field(json, "ramp_per_slew", source);
    if (!ramp.is_number() || !(ramp.get<double>() > 0))
        throw Error(source + ": ramp_per_slew is " + ramp.dump() + ", not a positive number");
    model.ramp_per_slew = ramp.get<double>();
    model.delay_params = finite_numbers(json, "delay_params", source);
    model.slew_params = finite_numbers(json, "slew_params", source);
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

std::vector<EdgeModel> reference_starts(const std::string &folder, const std::string &cell,
                                        const std::vector<EdgeRequest> &requests) {
    auto edge_name = [&](const EdgeRequest &request) {
        return cell + " " + request.arc.id() + " output " + (request.output_rise ? "rise" : "fall");
    };
    if (requests.empty()) return {};

    std::string path = (std::filesystem::path(folder) / (cell + ".json")).string();
    FittedCell reference;
    try {
        reference = read_params(path);
    } catch (const Error &error) {
        throw Error(edge_name(requests.front()) + ": no reference start in " + path + ": " + error.what());
    }
    if (reference.cell != cell)
        throw Error(edge_name(requests.front()) + ": " + path + " holds the fit of " + reference.cell + ", not " +
                    cell);

    std::vector<EdgeModel> starts;
    for (const auto &request : requests) {
        std::string where = edge_name(request) + ": the reference start in " + path;
        const FittedEdge *found = nullptr;
        for (const auto &edge : reference.edges) {
            if (edge.arc.id() != request.arc.id() || edge.output_rise != request.output_rise) continue;
            if (found) throw Error(where + " is given twice");
            found = &edge;
        }
        if (!found) throw Error(where + " is missing");

        const EdgeModel &model = found->model;
        if (model.form != request.form)
            throw Error(where + " is " + form_name(model.form) + ", but the forms file chooses " +
                        form_name(request.form));
        if (model.knee != committed_knee)
            throw Error(where + " has a " + knee_name(model.knee) + " knee, not the committed " +
                        knee_name(committed_knee));
        starts.push_back(model);
    }
    return starts;
}

const FittedEdge *find_edge(const FittedCell &cell, const std::string &arc, bool output_rise) {
    for (const auto &edge : cell.edges)
        if (edge.arc.id() == arc && edge.output_rise == output_rise) return &edge;
    return nullptr;
}

double pin_capacitance(const FittedCell &cell, const std::string &pin, bool input_rise) {
    auto found = cell.pins.find(pin);
    if (found == cell.pins.end()) throw Error(cell.cell + ": no capacitance of pin " + pin);
    return input_rise ? found->second.first : found->second.second;
}

double driving_capacitance(const FittedEdge &edge, const FittedCell &cell) {
    return pin_capacitance(cell, edge.arc.related, edge.input_rise);
}

std::vector<ChargeRow> read_charges(const Json &charges, const std::string &source) {
    if (!charges.is_array()) throw Error(source + ": charges are not a list");

    std::vector<ChargeRow> rows;
    std::set<std::pair<std::string, bool>> seen;
    for (const auto &entry : charges) {
        ChargeRow row;
        row.arc = arc_from_json(field(entry, "arc", source), source);

        const Json &edge = field(entry, "input_edge", source);
        if (!edge.is_string() || (edge != "rise" && edge != "fall"))
            throw Error(source + ": charge of " + row.arc.id() + " has input edge " + edge.dump() +
                        ", not rise or fall");
        row.input_rise = edge == "rise";

        const Json &value = field(entry, "capacitance_ff", source);
        double ff = value.is_number() ? value.get<double>() : 0.0;
        if (!value.is_number() || !std::isfinite(ff) || !(ff > 0)) {
            // nlohmann prints NaN as null, so a number is printed here instead
            char text[32];
            std::snprintf(text, sizeof text, "%g", ff);
            throw Error(source + ": charge of " + row.arc.id() + " input " + edge.get<std::string>() + " is " +
                        (value.is_number() ? std::string(text) : value.dump()) + " fF, not a finite positive number");
        }
        row.capacitance_ff = ff;

        if (!seen.insert({row.arc.id(), row.input_rise}).second)
            throw Error(source + ": charge of " + row.arc.id() + " input " + edge.get<std::string>() + " is given twice");
        rows.push_back(row);
    }
    return rows;
}

std::map<std::string, std::pair<double, double>> pin_capacitances(const Json &charges, const CellSpec &cell,
                                                                  const std::string &source) {
    std::map<std::string, std::pair<double, double>> pins;
    for (const auto &row : read_charges(charges, source)) {
        if (std::find(cell.inputs.begin(), cell.inputs.end(), row.arc.related) == cell.inputs.end())
            throw Error(source + ": charge of " + row.arc.id() + " is on pin " + row.arc.related +
                        ", not an input of " + cell.name);
        auto &pin = pins[row.arc.related];
        double &slot = row.input_rise ? pin.first : pin.second;
        slot = std::max(slot, row.capacitance_ff);
    }

    for (const auto &input : cell.inputs) {
        auto found = pins.find(input);
        if (found == pins.end() || !(found->second.first > 0) || !(found->second.second > 0))
            throw Error(source + ": no capacitance of pin " + input + " for both edges");
    }
    return pins;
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
