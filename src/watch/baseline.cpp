// ----------------------------------------------------------------------
// baseline.cpp    Committed watched values of one condition
// ----------------------------------------------------------------------
#include "watch/baseline.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

#include "common/error.hpp"
#include "common/report.hpp"

namespace kw {

namespace {

const std::vector<std::string> top_keys{"condition", "generated_by", "commit", "tau_ps", "p_inv", "state_edges"};
const std::vector<std::string> edge_keys{"cell", "arc",     "output_edge", "input_edge", "sense",    "form",
                                         "g",    "p",       "k",           "cin_ff",     "delay_ps", "slew_ps"};

void check_keys(const Json &object, const std::vector<std::string> &keys, const std::string &where) {
    if (!object.is_object()) throw Error(where + ": not a JSON object");
    for (const auto &item : object.items())
        if (std::find(keys.begin(), keys.end(), item.key()) == keys.end())
            throw Error(where + ": unknown key " + item.key());
    for (const auto &key : keys)
        if (!object.contains(key)) throw Error(where + ": lacks key " + key);
}

std::string text_of(const Json &object, const std::string &key, const std::string &where) {
    const Json &value = object.at(key);
    if (!value.is_string()) throw Error(where + ": " + key + " is not a string");
    return value.get<std::string>();
}

double number_of(const Json &object, const std::string &key, const std::string &where) {
    const Json &value = object.at(key);
    if (!value.is_number()) throw Error(where + ": " + key + " is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number)) throw Error(where + ": " + key + " is not finite");
    return number;
}

void check_choice(const std::string &text, const std::string &first, const std::string &second,
                  const std::string &key, const std::string &where) {
    if (text != first && text != second)
        throw Error(where + ": " + key + " is " + text + ", not " + first + " or " + second);
}

void check_finite(double value, const std::string &key, const std::string &where) {
    if (!std::isfinite(value)) throw Error(where + ": " + key + " is not finite");
}

}  // namespace

Json values_json(const WatchValues &values, const std::string &command) {
    const std::string where = "baseline of " + values.condition;
    check_finite(values.tau_ps, "tau_ps", where);
    check_finite(values.p_inv, "p_inv", where);

    Json edges = Json::array();
    for (const auto &edge : values.edges) {
        const std::string item = where + ": " + edge.edge.name();
        for (const auto &[key, value] : std::map<std::string, double>{{"g", edge.g},
                                                                      {"p", edge.p},
                                                                      {"k", edge.k},
                                                                      {"cin_ff", edge.cin_ff},
                                                                      {"delay_ps", edge.delay_ps},
                                                                      {"slew_ps", edge.slew_ps}})
            check_finite(value, key, item);
        edges.push_back({{"cell", edge.edge.cell},
                         {"arc", edge.edge.arc},
                         {"output_edge", edge.edge.output_edge},
                         {"input_edge", edge.input_edge},
                         {"sense", edge.sense},
                         {"form", edge.form},
                         {"g", edge.g},
                         {"p", edge.p},
                         {"k", edge.k},
                         {"cin_ff", edge.cin_ff},
                         {"delay_ps", edge.delay_ps},
                         {"slew_ps", edge.slew_ps}});
    }

    return Json{{"condition", values.condition},
                {"generated_by", command},
                {"commit", commit_label()},
                {"tau_ps", values.tau_ps},
                {"p_inv", values.p_inv},
                {"state_edges", edges}};
}

WatchValues read_baseline(const std::string &path, const WatchList &watch, const std::string &condition) {
    if (!std::filesystem::exists(path)) throw Error(path + ": no such file; make baseline writes it");
    Json document = read_json(path);

    // document
    check_keys(document, top_keys, path);
    for (const auto &key : {"generated_by", "commit"}) text_of(document, key, path);
    WatchValues values;
    values.condition = text_of(document, "condition", path);
    if (values.condition != condition)
        throw Error(path + ": holds condition " + values.condition + ", not " + condition);
    values.tau_ps = number_of(document, "tau_ps", path);
    if (!(values.tau_ps > 0)) throw Error(path + ": tau_ps is not positive");
    values.p_inv = number_of(document, "p_inv", path);

    const Json &list = document.at("state_edges");
    if (!list.is_array()) throw Error(path + ": state_edges is not a list");

    // state-edges
    const std::vector<WatchedEdge> watched = watch.edges();
    std::map<std::string, EdgeValues> found;
    for (std::size_t i = 0; i < list.size(); ++i) {
        std::string where = path + ": state_edges entry " + std::to_string(i + 1);
        const Json &entry = list[i];
        if (!entry.is_object()) throw Error(where + ": not a JSON object");

        EdgeValues edge;
        for (const auto &key : {"cell", "arc", "output_edge"})
            if (!entry.contains(key)) throw Error(where + ": lacks key " + key);
        edge.edge.cell = text_of(entry, "cell", where);
        edge.edge.arc = text_of(entry, "arc", where);
        edge.edge.output_edge = text_of(entry, "output_edge", where);
        const std::string name = edge.edge.name();
        where = path + ": " + name;

        if (std::find(watched.begin(), watched.end(), edge.edge) == watched.end())
            throw Error(where + ": the state-edge is not on the watch list " + watch.path);
        if (found.count(name)) throw Error(where + ": the state-edge is listed twice");
        check_keys(entry, edge_keys, where);

        edge.input_edge = text_of(entry, "input_edge", where);
        edge.sense = text_of(entry, "sense", where);
        edge.form = text_of(entry, "form", where);
        check_choice(edge.input_edge, "rise", "fall", "input_edge", where);
        check_choice(edge.sense, "positive_unate", "negative_unate", "sense", where);
        check_choice(edge.form, "one-stage", "two-stage", "form", where);

        edge.g = number_of(entry, "g", where);
        edge.p = number_of(entry, "p", where);
        edge.k = number_of(entry, "k", where);
        edge.cin_ff = number_of(entry, "cin_ff", where);
        edge.delay_ps = number_of(entry, "delay_ps", where);
        edge.slew_ps = number_of(entry, "slew_ps", where);
        found.emplace(name, edge);
    }

    // watch-list order
    for (const auto &edge : watched) {
        auto entry = found.find(edge.name());
        if (entry == found.end()) throw Error(path + ": " + edge.name() + ": the watched state-edge is missing");
        values.edges.push_back(entry->second);
    }
    return values;
}

}  // namespace kw
