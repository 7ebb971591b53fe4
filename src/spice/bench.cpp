// ----------------------------------------------------------------------
// bench.cpp    Point plans and SPICE decks of one cell
// ----------------------------------------------------------------------
#include "spice/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <tuple>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "kit/models.hpp"

namespace kw {

namespace {

std::string read_text(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string deck_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// ${NAME} substitution; a name left unfilled is an error
std::string fill(const std::string &text, const std::map<std::string, std::string> &values,
                 const std::string &what) {
    std::string out;
    size_t at = 0;
    while (true) {
        size_t open = text.find("${", at);
        if (open == std::string::npos) {
            out += text.substr(at);
            return out;
        }
        size_t close = text.find('}', open);
        if (close == std::string::npos) throw Error(what + ": unclosed ${ in template");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end()) throw Error(what + ": template value ${" + name + "} is not set");
        out += text.substr(at, open - at);
        out += found->second;
        at = close + 1;
    }
}

uint64_t fnv1a(const std::string &text) {
    uint64_t hash = 14695981039346656037ull;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

std::string pwl_step(double from, double to, double start, double end) {
    return "[ 0 " + deck_number(from) + " " + deck_number(start) + "p " + deck_number(from) + " " + deck_number(end) + "p " +
           deck_number(to) + " ]";
}

std::string pwl_level(double level) { return "[ 0 " + deck_number(level) + " 1n " + deck_number(level) + " ]"; }

// drives of every input for one point: a ramp on the related pin, levels on the others
std::string drives(const CellSpec &cell, const BenchPoint &point, double vdd, double start, double end) {
    std::string out;
    for (const auto &pin : cell.inputs) {
        std::string source = "@vin_" + lower(pin) + "[pwl]";
        if (pin == point.arc.related) {
            out += "alter " + source + " = " +
                   (point.input_rise ? pwl_step(0, vdd, start, end) : pwl_step(vdd, 0, start, end)) + "\n";
            continue;
        }
        bool level = false;
        bool found = false;
        for (const auto &[side, value] : point.arc.side)
            if (side == pin) {
                level = value;
                found = true;
            }
        if (!found) throw Error("point " + std::to_string(point.id) + ": no level for pin " + pin);
        out += "alter " + source + " = " + pwl_level(level ? vdd : 0) + "\n";
    }
    return out;
}

// port names of a subcircuit, from its .subckt line and any continuation lines
std::vector<std::string> port_names(const std::string &subckt) {
    std::istringstream lines(subckt);
    std::string line, header;
    std::getline(lines, header);
    while (std::getline(lines, line) && !line.empty() && line[0] == '+') header += " " + line.substr(1);
    std::istringstream words(header);
    std::string word;
    words >> word >> word;
    std::vector<std::string> out;
    while (words >> word) out.push_back(word);
    return out;
}

// the deck's node of a port named so, with the bodies tied to the rails
std::string port_node(const std::string &port) {
    std::string node = lower(port);
    if (node == "vnb") return "vgnd";
    if (node == "vpb") return "vpwr";
    return node;
}

std::string subckt_ports(const std::string &subckt) {
    std::string ports;
    for (const auto &word : port_names(subckt)) ports += (ports.empty() ? "" : " ") + port_node(word);
    return ports;
}

std::string sources(const CellSpec &cell) {
    std::string out;
    for (const auto &pin : cell.inputs) out += "VIN_" + pin + " " + lower(pin) + " 0 pwl(0 0 1n 0)\n";
    return out;
}

struct Levels {
    double vin_mid_rise, vin_mid_fall, vout_mid, slew_low, slew_high, half, band;
};

Levels levels(const LibHeader &header, double vdd) {
    if (header.output_threshold_rise != header.output_threshold_fall ||
        header.slew_lower_rise != header.slew_lower_fall || header.slew_upper_rise != header.slew_upper_fall)
        throw Error("unequal rise and fall output thresholds are not supported by the delay bench");
    return {vdd * header.input_threshold_rise / 100, vdd * header.input_threshold_fall / 100,
            vdd * header.output_threshold_rise / 100, vdd * header.slew_lower_rise / 100,
            vdd * header.slew_upper_rise / 100, vdd / 2, 0.02 * vdd};
}

// the first run and its reruns, each with twice the stop time of the one before
std::string settle_runs(const std::string &attempt_text, double stop, int steps, double vdd,
                        const std::string &output, const Levels &level) {
    std::string out;
    for (int attempt = 0; attempt < settle_attempts; ++attempt, stop *= 2)
        out += fill(attempt_text,
                    {{"STEP", deck_number(stop / steps) + "p"},
                     {"STOP", deck_number(stop) + "p"},
                     {"VDD", deck_number(vdd)},
                     {"OUTPUT", output},
                     {"VHALF", deck_number(level.half)},
                     {"BAND", deck_number(level.band)}},
                    "settle_attempt.sp");
    return out;
}

// A fragment's ruled banner is dropped, because the fragment is repeated at every point.
std::string template_text(const DeckInputs &inputs, const std::string &name) {
    std::string text = read_text(inputs.template_dir + "/" + name);
    const std::string rule = "* ---";
    if (text.compare(0, rule.size(), rule) != 0) return text;
    size_t at = 0;
    for (int line = 0; line < 3; ++line) {
        at = text.find('\n', at);
        if (at == std::string::npos) throw Error(inputs.template_dir + "/" + name + ": banner is not closed");
        ++at;
    }
    return text.substr(at);
}

}  // namespace

void add_point(std::vector<BenchPoint> &plan, const Arc &arc, bool input_rise, double slew_ps, double load_ff,
               PointKind kind) {
    BenchPoint point;
    point.id = int(plan.size());
    point.arc = arc;
    point.input_rise = input_rise;
    point.slew_ps = slew_ps;
    point.load_ff = load_ff;
    point.kind = kind;
    plan.push_back(point);
}

// ----------------------------------------------------------------------
// conditions
// ----------------------------------------------------------------------

std::string condition_kind_name(ConditionKind kind) {
    switch (kind) {
    case ConditionKind::Reference: return "reference";
    case ConditionKind::Variant: return "variant";
    case ConditionKind::Convergence: return "convergence";
    }
    return "?";
}

std::vector<Condition> read_conditions(const std::string &path) {
    toml::table file;
    try {
        file = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        throw Error(path + ": " + std::string(error.description()));
    }
    std::vector<Condition> out;
    auto *list = file["condition"].as_array();
    if (!list) throw Error(path + ": no [[condition]] table");
    for (auto &node : *list) {
        auto *table = node.as_table();
        if (!table) throw Error(path + ": [[condition]] is not a table");
        Condition condition;
        auto name = (*table)["name"].value<std::string>();
        auto section = (*table)["section"].value<std::string>();
        auto vdd = (*table)["vdd"].value<double>();
        auto temp = (*table)["temp"].value<double>();
        auto reltol = (*table)["reltol"].value<double>();
        auto method = (*table)["method"].value<std::string>();
        auto kind = (*table)["kind"].value<std::string>();
        auto steps = (*table)["steps"].value<int64_t>();
        auto netlist = (*table)["netlist"].value<std::string>();
        if ((*table).contains("netlist") && (!netlist || netlist->empty()))
            throw Error(path + ": condition " + name.value_or("?") + " has a netlist key that is not a file or kit");
        std::string missing;
        if (!name) missing += " name";
        if (!kind) missing += " kind";
        if (!section) missing += " section";
        if (!vdd) missing += " vdd";
        if (!temp) missing += " temp";
        if (!reltol) missing += " reltol";
        if (!method) missing += " method";
        if (!steps) missing += " steps";
        if (!missing.empty())
            throw Error(path + ": condition " + name.value_or("?") + " lacks" + missing);
        condition = {*name, *section, *vdd, *temp, *reltol, *method, ConditionKind::Reference, int(*steps), ""};
        condition.netlist = netlist.value_or("");

        bool known = false;
        for (auto each : {ConditionKind::Reference, ConditionKind::Variant, ConditionKind::Convergence})
            if (condition_kind_name(each) == *kind) {
                condition.kind = each;
                known = true;
            }
        if (!known)
            throw Error(path + ": condition " + *name + " has kind " + *kind +
                        " (expected reference, variant or convergence)");
        if (*steps < 100) throw Error(path + ": condition " + *name + " has " + std::to_string(*steps) + " steps, fewer than 100");
        for (const auto &earlier : out)
            if (earlier.name == *name) throw Error(path + ": condition " + *name + " is given twice");
        out.push_back(condition);
    }
    if (conditions_of(out, ConditionKind::Reference).size() != 1)
        throw Error(path + ": exactly one condition must be the reference");

    // one change from the reference each
    const Condition &reference = find_condition(out, conditions_of(out, ConditionKind::Reference).front());
    if (!reference.netlist.empty())
        throw Error(path + ": the reference " + reference.name + " must take the catalogue's netlists");
    for (const auto &condition : out) {
        if (condition.kind == ConditionKind::Reference) continue;
        std::vector<std::string> changes;
        if (condition.section != reference.section) changes.push_back("section");
        if (condition.vdd != reference.vdd) changes.push_back("vdd");
        if (condition.temp != reference.temp) changes.push_back("temp");
        if (condition.reltol != reference.reltol) changes.push_back("reltol");
        if (condition.method != reference.method) changes.push_back("method");
        if (condition.steps != reference.steps) changes.push_back("steps");
        if (condition.netlist != reference.netlist) changes.push_back("netlist");
        std::string named;
        for (const auto &change : changes) named += (named.empty() ? "" : ", ") + change;
        bool variant = condition.kind == ConditionKind::Variant;
        bool allowed = changes.size() == 1 &&
                       (variant ? changes.front() != "steps" : changes.front() == "reltol" || changes.front() == "steps");
        if (!allowed)
            throw Error(path + ": " + condition_kind_name(condition.kind) + " " + condition.name + " changes " +
                        (changes.empty() ? std::string("nothing") : named) + " from " + reference.name + "; a " +
                        (variant ? "variant changes exactly one of section, vdd, temp, reltol, method and netlist"
                                 : "convergence run changes exactly one of reltol and steps"));
    }
    return out;
}

const Condition &find_condition(const std::vector<Condition> &conditions, const std::string &name) {
    for (const auto &condition : conditions)
        if (condition.name == name) return condition;
    throw Error("unknown condition " + name);
}

std::vector<std::string> conditions_of(const std::vector<Condition> &conditions, ConditionKind kind) {
    std::vector<std::string> out;
    for (const auto &condition : conditions)
        if (condition.kind == kind) out.push_back(condition.name);
    return out;
}

// ----------------------------------------------------------------------
// point plan
// ----------------------------------------------------------------------

std::string kind_name(PointKind kind) {
    switch (kind) {
    case PointKind::Training: return "training";
    case PointKind::Midpoint: return "midpoint";
    case PointKind::Drawn: return "drawn";
    case PointKind::Step: return "step";
    case PointKind::Review: return "review";
    case PointKind::Fixed: return "fixed";
    }
    return "?";
}

std::vector<std::pair<double, double>> drawn_points(const std::string &name, const Grid &range, int count) {
    if (range.slew.empty() || range.load.empty()) throw Error(name + ": empty index range");
    double slew_low = range.slew.front(), slew_high = range.slew.back();
    double load_low = range.load.front(), load_high = range.load.back();
    std::mt19937_64 generator(fnv1a("kornerwatch:" + name));
    auto unit = [&] { return double(generator() >> 11) * 0x1.0p-53; };
    std::vector<std::pair<double, double>> out;
    for (int i = 0; i < count; ++i) {
        double slew = slew_low * std::pow(slew_high / slew_low, unit());
        double load = load_low * std::pow(load_high / load_low, unit());
        out.emplace_back(slew, load);
    }
    return out;
}

std::vector<BenchPoint> plan_points(const CellSpec &cell, const std::vector<Arc> &arcs, const Grid &range,
                                    const LibHeader &header, const GridFile &grids) {
    std::vector<BenchPoint> out;
    for (const auto &arc : arcs) {
        for (bool rise : {true, false}) {
            auto add = [&](double slew, double load, PointKind kind) { add_point(out, arc, rise, slew, load, kind); };
            const EdgeGrid &grid = grids.of(cell.name, arc.id(), output_rise_of(arc, rise));
            for (double slew : grid.slews_ps)
                for (double load : grid.loads_ff) add(slew, load, PointKind::Training);
            for (auto [slew, load] : grid_midpoints(grid)) add(slew, load, PointKind::Midpoint);

            // an arc without when is judged at the same points in every state
            std::string name = cell.name + ":" + arc.related + "-" + arc.output + ":" + (rise ? "rise" : "fall");
            if (cell.conditional) name += ":" + arc.id();
            for (auto [slew, load] : drawn_points(name, range, drawn_count)) add(slew, load, PointKind::Drawn);

            if (cell.reference_benches) {
                double slew = step_ramp_ps / ramp_ps(1.0, header, rise);
                for (double load : step_loads(grid.loads_ff.back())) add(slew, load, PointKind::Step);
            }
        }
    }
    return out;
}

std::vector<BenchPoint> plan_points(const CellSpec &cell, const std::vector<Arc> &arcs, const Grid &range,
                                    const LibHeader &header, int slew_count) {
    if (slew_count < 2) throw Error(cell.name + ": a training grid needs two slews, not " + std::to_string(slew_count));
    GridFile uniform = base_grids({cell}, [&](const CellSpec &) { return range; }, slew_count,
                                  "base grid of " + std::to_string(slew_count) + " slews");
    return plan_points(cell, arcs, range, header, uniform);
}

std::vector<double> step_loads(double heaviest_ff) {
    if (!std::isfinite(heaviest_ff) || !(heaviest_ff > 0))
        throw Error("step loads need a finite, positive heaviest load, not " + deck_number(heaviest_ff) + " fF");
    std::vector<double> out;
    for (double factor : step_load_factors) out.push_back(factor * heaviest_ff);
    return out;
}

std::vector<BenchPoint> plan_review_points(const CellSpec &cell, const std::vector<Arc> &arcs,
                                           const std::vector<ReviewPoint> &review, int first_id) {
    std::vector<BenchPoint> out;
    std::set<std::tuple<std::string, bool, double, double>> planned;
    for (const auto &row : review) {
        if (row.cell != cell.name) throw Error("review point " + row.name() + " is not of " + cell.name);
        auto own = std::find_if(arcs.begin(), arcs.end(), [&](const Arc &arc) { return arc.id() == row.arc; });
        if (own == arcs.end()) throw Error("review point " + row.name() + ": " + cell.name + " has no arc " + row.arc);
        bool input_rise = own->positive == row.output_rise();

        for (const auto &arc : arcs) {
            bool same_pin = arc.related == own->related && arc.output == own->output;
            if (cell.conditional ? arc.id() != own->id() : !same_pin) continue;
            if (!planned.insert({arc.id(), input_rise, row.slew_ps, row.load_ff}).second) continue;
            BenchPoint point;
            point.id = first_id + int(out.size());
            point.arc = arc;
            point.input_rise = input_rise;
            point.slew_ps = row.slew_ps;
            point.load_ff = row.load_ff;
            point.kind = PointKind::Review;
            out.push_back(point);
        }
    }
    return out;
}

std::vector<BenchPoint> charge_points(const std::vector<Arc> &arcs, double slew_ps) {
    std::vector<BenchPoint> out;
    for (const auto &arc : arcs)
        for (bool rise : {true, false}) {
            BenchPoint point;
            point.id = int(out.size());
            point.arc = arc;
            point.input_rise = rise;
            point.slew_ps = slew_ps;
            out.push_back(point);
        }
    return out;
}

// ----------------------------------------------------------------------
// timing of a point
// ----------------------------------------------------------------------

double ramp_ps(double slew_ps, const LibHeader &header, bool rise) {
    double share = rise ? header.slew_upper_rise - header.slew_lower_rise : header.slew_upper_fall - header.slew_lower_fall;
    if (!(share > 0) || !(header.slew_derate > 0)) throw Error("slew thresholds or derate are not usable");
    return slew_ps * header.slew_derate / (share / 100);
}

double stop_time_ps(double prior_kohm, double ramp, double load_ff) {
    if (!(prior_kohm > 0)) throw Error("drive prior must be positive");
    return start_ps + ramp + 8 * prior_kohm * (load_ff + 5) + 100;
}

// ----------------------------------------------------------------------
// netlist
// ----------------------------------------------------------------------

std::string cell_subckt(const std::string &netlist_path, const std::string &full_name) {
    std::ifstream in(netlist_path);
    if (!in) throw Error("cannot read netlist " + netlist_path);
    std::string line, out;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (inside && lower(first) == ".subckt")
            throw Error(netlist_path + ": subcircuit " + full_name + " has no .ends before " + second);
        if (!inside && lower(first) == ".subckt" && second == full_name) inside = true;
        if (inside) {
            out += line + "\n";
            if (lower(first) == ".ends") return out;
        }
    }
    if (inside) throw Error(netlist_path + ": subcircuit " + full_name + " has no .ends");
    throw Error(netlist_path + ": no subcircuit " + full_name);
}

std::string extracted_netlist(const CellSpec &cell) {
    return std::string(extracted_folder) + "/" + cell.full_name() + ".spice";
}

std::string cell_netlist(const CellSpec &cell, const Kit &kit, const std::string &root) {
    if (cell.netlist == "kit") return kit.netlist();
    if (cell.netlist == "extracted") return root + "/" + extracted_netlist(cell);
    return root + "/" + cell.netlist;
}

void check_ports(const CellSpec &cell, const std::string &text, const std::string &netlist) {
    std::set<std::string> expected{"vgnd", "vnb", "vpb", "vpwr"};
    for (const auto &pin : cell.inputs) expected.insert(lower(pin));
    for (const auto &[pin, function] : cell.outputs) expected.insert(lower(pin));
    std::vector<std::string> listed = port_names(text);
    std::set<std::string> ports;
    for (const auto &word : listed)
        if (!ports.insert(lower(word)).second)
            throw Error(cell.name + ": " + netlist + ": subcircuit " + cell.full_name() + " lists port " + word + " twice");
    if (ports != expected) {
        auto joined = [](const auto &names) {
            std::string out;
            for (const auto &name : names) out += (out.empty() ? "" : " ") + name;
            return out;
        };
        throw Error(cell.name + ": " + netlist + ": subcircuit " + cell.full_name() + " has ports " + joined(listed) +
                    ", not the cell's pins and supplies (" + joined(expected) + ", in any order)");
    }
}

std::string catalogue_subckt(const CellSpec &cell, const Kit &kit, const std::string &root) {
    std::string netlist = cell_netlist(cell, kit, root);
    std::string text;
    try {
        text = cell_subckt(netlist, cell.full_name());
    } catch (const Error &error) {
        throw Error(cell.name + ": " + error.what());
    }
    check_ports(cell, text, netlist);
    return text;
}

std::string condition_subckt(const CellSpec &cell, const Condition &condition, const Kit &kit,
                             const std::string &root) {
    if (condition.netlist.empty()) return catalogue_subckt(cell, kit, root);
    CellSpec own = cell;
    own.netlist = condition.netlist;
    if (own.netlist != "kit") {
        for (auto at = own.netlist.find("{cell}"); at != std::string::npos; at = own.netlist.find("{cell}"))
            own.netlist.replace(at, 6, cell.full_name());
        if (!std::filesystem::is_regular_file(root + "/" + own.netlist))
            throw Error("condition " + condition.name + ": netlist key '" + condition.netlist + "' names no file for " +
                        cell.name + " (" + root + "/" + own.netlist + ")");
    }
    return catalogue_subckt(own, kit, root);
}

// ----------------------------------------------------------------------
// decks
// ----------------------------------------------------------------------

namespace {

std::map<std::string, std::string> head_values(const DeckInputs &inputs, const std::string &bench,
                                               const std::vector<BenchPoint> &points) {
    const auto &cell = *inputs.cell;
    return {{"BENCH", bench},
            {"CELL", cell.full_name()},
            {"CONDITION", inputs.condition.name},
            {"MODELS", device_models(inputs.models, inputs.condition.section)},
            {"TEMP", deck_number(inputs.condition.temp)},
            {"RELTOL", deck_number(inputs.condition.reltol)},
            {"METHOD", inputs.condition.method},
            {"SUBCKT", inputs.subckt},
            {"VDD", deck_number(inputs.condition.vdd)},
            {"SOURCES", sources(cell)},
            {"PORTS", subckt_ports(inputs.subckt)},
            {"COUNT", std::to_string(points.size())},
            {"FIRST", std::to_string(points.empty() ? 0 : points.front().id)}};
}

}  // namespace

namespace {

// a point and the inputs of its condition, in deck order
struct Entry {
    const DeckInputs *inputs;
    BenchPoint point;
};

// Lines that move a running deck from one condition to another of the same model section. Each
// sets every setting, so a block does not depend on the one before it. ngspice gives the same
// results this way as with the settings in the deck's header (temp_125, vdd_1v62, reltol_1e-3
// and gear on inv_1, each compared point by point).
std::string condition_switch(const Condition &condition) {
    return "* condition " + condition.name + "\noption temp=" + deck_number(condition.temp) + "\noption reltol=" +
           deck_number(condition.reltol) + "\noption method=" + condition.method + "\nalter vdd dc = " +
           deck_number(condition.vdd) + "\n";
}

std::string next_entry(const std::vector<Entry> &entries, size_t i) {
    return i + 1 < entries.size() ? std::to_string(entries[i + 1].point.id) : "end";
}

// every point's text, with a switch wherever the condition differs from the one before (the
// header's for the first point)
template <typename PointText>
std::string deck_body(const std::vector<Entry> &entries, const Condition &header, PointText point_text) {
    std::string body;
    const Condition *current = &header;
    for (size_t i = 0; i < entries.size(); ++i) {
        const Condition &condition = entries[i].inputs->condition;
        if (condition.name != current->name) body += condition_switch(condition);
        current = &condition;
        body += point_text(*entries[i].inputs, entries[i].point, next_entry(entries, i));
    }
    return body;
}

// a point's fragment and the settle fragment, read once a deck
struct Fragments {
    std::string point;
    std::string attempt;
};

Fragments fragments(const DeckInputs &inputs, const std::string &point_template) {
    std::string point = template_text(inputs, point_template);
    return {point, template_text(inputs, "settle_attempt.sp")};
}

// template values that the delay and charge points share
std::map<std::string, std::string> point_values(const BenchPoint &point, const std::string &next,
                                               const std::string &attempts) {
    return {{"ID", std::to_string(point.id)},
            {"NEXT", next},
            {"ARC", point.arc.id()},
            {"EDGE", point.input_rise ? "rise" : "fall"},
            {"SLEW", deck_number(point.slew_ps)},
            {"INPUT", lower(point.arc.related)},
            {"ATTEMPTS", attempts}};
}

std::string delay_point_text(const DeckInputs &inputs, const BenchPoint &point, const std::string &next,
                             const Fragments &text) {
    const auto &cell = *inputs.cell;
    double vdd = inputs.condition.vdd;
    Levels level = levels(inputs.header, vdd);
    double ramp = ramp_ps(point.slew_ps, inputs.header, point.input_rise);
    double end = start_ps + ramp;
    std::string drive = drives(cell, point, vdd, start_ps, end);
    for (const auto &[pin, function] : cell.outputs)
        if (pin != point.arc.output)
            drive += "alter @cl_" + lower(pin) + "[capacitance] = " + deck_number(inputs.side_load_ff) + "f\n";

    double stop = stop_time_ps(cell.prior_kohm, ramp, point.load_ff);
    std::string attempts = settle_runs(text.attempt, stop, inputs.condition.steps, vdd, lower(point.arc.output), level);
    auto values = point_values(point, next, attempts);
    values.insert({{"LOAD", deck_number(point.load_ff)},
                   {"DRIVES", drive},
                   {"OUTPUT", lower(point.arc.output)},
                   {"VIN_MID", deck_number(point.input_rise ? level.vin_mid_rise : level.vin_mid_fall)},
                   {"VOUT_MID", deck_number(level.vout_mid)},
                   {"VSLEW_LOW", deck_number(level.slew_low)},
                   {"VSLEW_HIGH", deck_number(level.slew_high)}});
    return fill(text.point, values, "delay_point.sp");
}

std::string charge_point_text(const DeckInputs &inputs, const BenchPoint &point, const std::string &next,
                              const Fragments &text, double series_kohm) {
    const auto &cell = *inputs.cell;
    double vdd = inputs.condition.vdd;
    Levels level = levels(inputs.header, vdd);
    double ramp = ramp_ps(point.slew_ps, inputs.header, point.input_rise);
    double end = start_ps + ramp;

    // through the series resistor the input itself settles only after several RC, which the
    // output's settle test does not see, so ten time constants of the largest pin are added
    double stop = stop_time_ps(cell.prior_kohm, ramp, charge_load_ff);
    if (series_kohm > 0) stop += 10 * series_kohm * series_pin_ff;
    std::string attempts = settle_runs(text.attempt, stop, inputs.condition.steps, vdd, lower(point.arc.output), level);
    auto values = point_values(point, next, attempts);
    values.insert({{"DRIVER", series_kohm > 0 ? "driven through " + deck_number(series_kohm) + " kOhm" : "driven directly"},
                   {"DRIVES", drives(cell, point, vdd, start_ps, end)},
                   {"VIN_END", deck_number(point.input_rise ? vdd : 0)},
                   {"BAND", deck_number(level.band)},
                   {"T_START", deck_number(start_ps) + "p"}});
    return fill(text.point, values, "charge_point.sp");
}

// the entries of every part in order; throws unless the parts share one cell, model section and
// pair of subcircuits and every point id is its own
std::vector<Entry> shared_entries(const std::vector<ConditionPoints> &parts) {
    if (parts.empty()) throw Error("a shared deck needs at least one condition");
    std::vector<Entry> out;
    std::set<int> ids;
    for (const auto &part : parts) {
        if (part.inputs.cell != parts.front().inputs.cell)
            throw Error("a shared deck holds one cell; " + part.inputs.condition.name + " brings another");
        if (part.inputs.condition.section != parts.front().inputs.condition.section)
            throw Error("condition " + part.inputs.condition.name + " is of model section " +
                        part.inputs.condition.section + ", not " + parts.front().inputs.condition.section +
                        ", so it cannot share a deck with " + parts.front().inputs.condition.name);
        if (part.inputs.subckt != parts.front().inputs.subckt ||
            part.inputs.fanout_subckt != parts.front().inputs.fanout_subckt)
            throw Error("condition " + part.inputs.condition.name + " simulates another netlist than " +
                        parts.front().inputs.condition.name + ", so it cannot share a deck with it");
        for (const auto &point : part.points) {
            if (!ids.insert(point.id).second)
                throw Error("point " + std::to_string(point.id) + " is given twice in a shared deck");
            out.push_back({&part.inputs, point});
        }
    }
    return out;
}

std::string delay_text(const DeckInputs &header, const std::vector<Entry> &entries) {
    std::string loads;
    for (const auto &[pin, function] : header.cell->outputs)
        loads += "CL_" + pin + " " + lower(pin) + " 0 " + deck_number(header.side_load_ff) + "f\n";
    std::vector<BenchPoint> points;
    for (const auto &entry : entries) points.push_back(entry.point);

    auto values = head_values(header, "delay", points);
    values["LOADS"] = loads;
    Fragments text = fragments(header, "delay_point.sp");
    values["POINTS"] = deck_body(entries, header.condition,
                                 [&text](const DeckInputs &inputs, const BenchPoint &point, const std::string &next) {
                                     return delay_point_text(inputs, point, next, text);
                                 });
    return fill(template_text(header, "bench.sp"), values, "bench.sp");
}

// The charge bench's load is the catalogue's inv_1 under a subcircuit name of its own, so that an
// inv_1 under test and its loads never share a name whatever netlist either comes from.
constexpr const char *load_name = "kw_load_inv_1";

std::string load_fixture(const std::string &inverter) {
    std::istringstream lines(inverter);
    std::string line, out;
    bool first = true;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name, rest;
        words >> keyword >> name;
        std::getline(words, rest);
        if (first && lower(keyword) != ".subckt") throw Error("the charge bench's load is not a subcircuit");
        if ((first || lower(keyword) == ".ends") && !name.empty()) line = keyword + " " + load_name + rest;
        out += line + "\n";
        first = false;
    }
    return out;
}

// one load, wired by the fixture's port names
std::string load_instance(const std::string &name, const std::string &input, const std::string &output,
                          const std::vector<std::string> &ports) {
    std::string line = name;
    for (const auto &port : ports) {
        std::string node = port_node(port);
        if (node == "a") node = input;
        else if (node == "y") node = output;
        else if (node != "vgnd" && node != "vpwr")
            throw Error("the charge bench's inv_1 load has port " + port + ", which is neither A, Y nor a supply");
        line += " " + node;
    }
    return line + " " + load_name + "\n";
}

std::string charge_text(const DeckInputs &header, const std::vector<Entry> &entries, double series_kohm) {
    const auto &cell = *header.cell;
    std::vector<BenchPoint> points;
    for (const auto &entry : entries) points.push_back(entry.point);

    // four inv_1 inputs on every output
    std::vector<std::string> load_ports = port_names(header.fanout_subckt);
    std::string loads;
    for (const auto &[pin, function] : cell.outputs)
        for (int k = 0; k < 4; ++k)
            loads += load_instance("XFO_" + pin + "_" + std::to_string(k), lower(pin),
                                   "fo_" + lower(pin) + "_" + std::to_string(k), load_ports);

    auto values = head_values(header, series_kohm > 0 ? "series-resistor charge" : "charge", points);
    if (series_kohm > 0) {
        std::string sources;
        for (const auto &pin : cell.inputs)
            sources += "VIN_" + pin + " " + lower(pin) + "_drive 0 pwl(0 0 1n 0)\nRIN_" + pin + " " + lower(pin) +
                       "_drive " + lower(pin) + " " + deck_number(series_kohm) + "k\n";
        values["SOURCES"] = sources;
    }
    values["SUBCKT"] += "\n" + load_fixture(header.fanout_subckt);
    values["LOADS"] = loads;
    Fragments text = fragments(header, "charge_point.sp");
    values["POINTS"] = deck_body(entries, header.condition,
                                 [&text, series_kohm](const DeckInputs &inputs, const BenchPoint &point,
                                                      const std::string &next) {
                                     return charge_point_text(inputs, point, next, text, series_kohm);
                                 });
    return fill(template_text(header, "bench.sp"), values, "bench.sp");
}

}  // namespace

std::string delay_deck(const DeckInputs &inputs, const std::vector<BenchPoint> &points) {
    return delay_text(inputs, shared_entries({{inputs, points}}));
}

std::string charge_deck(const DeckInputs &inputs, const std::vector<BenchPoint> &points, double series_kohm) {
    return charge_text(inputs, shared_entries({{inputs, points}}), series_kohm);
}

std::string shared_delay_deck(const std::vector<ConditionPoints> &parts) {
    auto entries = shared_entries(parts);
    return delay_text(parts.front().inputs, entries);
}

std::string shared_charge_deck(const std::vector<ConditionPoints> &parts) {
    auto entries = shared_entries(parts);
    return charge_text(parts.front().inputs, entries, 0);
}

// ======================================================================
// timed chain
// ======================================================================

double chain_stop_ps(double ramp, const std::vector<std::pair<double, int>> &prior_kohm_fanouts) {
    double stop = start_ps + ramp + 100;
    for (const auto &[prior_kohm, fanout] : prior_kohm_fanouts) {
        if (!(prior_kohm > 0) || fanout < 1) throw Error("chain stop time: drive prior and fanout must be positive");
        stop += 4 * prior_kohm * (fanout * chain_pin_ff + 5);
    }
    return stop;
}

namespace {

// the instance line of one cell, its ports in the subcircuit's order
std::string chain_instance(const ChainInstance &instance, const std::string &subckt) {
    std::string text = "X" + instance.name;
    std::set<std::string> used;
    for (const auto &word : port_names(subckt)) {
        if (word == "VPWR" || word == "VPB") {
            text += " vpwr";
            continue;
        }
        if (word == "VGND" || word == "VNB") {
            text += " vgnd";
            continue;
        }
        auto node = instance.nodes.find(word);
        if (node == instance.nodes.end())
            throw Error("instance " + instance.name + ": port " + word + " of " + instance.cell + " has no node");
        text += " " + lower(node->second);
        used.insert(word);
    }
    for (const auto &[pin, node] : instance.nodes)
        if (!used.count(pin))
            throw Error("instance " + instance.name + ": the subcircuit of " + instance.cell + " has no port " + pin);
    return text + " " + instance.cell + "\n";
}

}  // namespace

std::string chain_deck(const ChainDeckInputs &inputs) {
    const LibHeader &header = inputs.header;
    if (header.input_threshold_rise != header.output_threshold_rise ||
        header.input_threshold_fall != header.output_threshold_fall)
        throw Error("chain deck: input and output delay thresholds differ, so a stage's input crossing is not its "
                    "driver's output crossing");
    double vdd = inputs.condition.vdd;
    Levels level = levels(header, vdd);
    DeckInputs templates;
    templates.template_dir = inputs.template_dir;

    std::string subckts;
    for (const auto &[cell, text] : inputs.subckts) subckts += text + "\n";
    std::string instances;
    for (const auto &instance : inputs.instances) {
        auto subckt = inputs.subckts.find(instance.cell);
        if (subckt == inputs.subckts.end())
            throw Error("instance " + instance.name + ": no subcircuit of " + instance.cell);
        instances += chain_instance(instance, subckt->second);
    }
    if (inputs.stages.empty()) throw Error("chain deck: the chain has no stage");
    std::string output = lower(inputs.stages.back().to);

    // stages, then the whole path
    std::string stage_text = template_text(templates, "chain_stage.sp");
    std::string stages, values;
    for (size_t i = 0; i < inputs.stages.size(); ++i) {
        const auto &stage = inputs.stages[i];
        std::string number_text = std::to_string(i + 1);
        stages += fill(stage_text,
                       {{"NUMBER", number_text},
                        {"INSTANCE", stage.instance},
                        {"FROM", lower(stage.from)},
                        {"TO", lower(stage.to)},
                        {"VMID", deck_number(level.vout_mid)},
                        {"VSLEW_LOW", deck_number(level.slew_low)},
                        {"VSLEW_HIGH", deck_number(level.slew_high)}},
                       "chain_stage.sp");
        for (const char *name : {"kw_d_", "kw_s_", "kw_v0_", "kw_vend_"}) values += " $&" + std::string(name) + number_text;
    }
    values.erase(0, 1);

    std::string run_text = template_text(templates, "chain_run.sp");
    std::string attempt_text = template_text(templates, "settle_attempt.sp");
    std::string runs;
    for (int id : {chain_rise_run, chain_fall_run}) {
        bool rise = id == chain_rise_run;
        double ramp = ramp_ps(inputs.slew_ps, header, rise);
        runs += fill(run_text,
                     {{"ID", std::to_string(id)},
                      {"NEXT", rise ? std::to_string(chain_fall_run) : "end"},
                      {"EDGE", rise ? "rise" : "fall"},
                      {"SLEW", deck_number(inputs.slew_ps)},
                      {"RAMP", rise ? pwl_step(0, vdd, start_ps, start_ps + ramp) : pwl_step(vdd, 0, start_ps, start_ps + ramp)},
                      {"ATTEMPTS", settle_runs(attempt_text, inputs.stop_ps, inputs.condition.steps, vdd, output, level)},
                      {"STAGES", stages},
                      {"INPUT", lower(inputs.input)},
                      {"OUTPUT", output},
                      {"VMID", deck_number(level.vout_mid)},
                      {"VALUES", values}},
                     "chain_run.sp");
    }

    return fill(template_text(templates, "chain.sp"),
                {{"TOP", inputs.top},
                 {"CONDITION", inputs.condition.name},
                 {"SLEW", deck_number(inputs.slew_ps)},
                 {"MODELS", device_models(inputs.models, inputs.condition.section)},
                 {"TEMP", deck_number(inputs.condition.temp)},
                 {"RELTOL", deck_number(inputs.condition.reltol)},
                 {"METHOD", inputs.condition.method},
                 {"SUBCKTS", subckts},
                 {"VDD", deck_number(vdd)},
                 {"INPUT", lower(inputs.input)},
                 {"INSTANCES", instances},
                 {"RUNS", runs},
                 {"COUNT", "2"},
                 {"FIRST", std::to_string(chain_rise_run)}},
                "chain.sp");
}

}  // namespace kw
