// ----------------------------------------------------------------------
// drift.cpp    Watched values against a baseline
// ----------------------------------------------------------------------
#include "watch/drift.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <map>

#include "common/error.hpp"
#include "common/report.hpp"

namespace kw {

namespace {

bool is_inverter_value(const std::string &value) { return value == "tau" || value == "p_inv"; }

std::string unit_of(const std::string &value) {
    if (value == "tau" || value == "delay" || value == "slew") return "ps";
    if (value == "Cin") return "fF";
    if (value == "k") return "ps/ps";
    return "";
}

// the row's conditions, item and value name
DriftRow row_of(const WatchValues &baseline, const WatchValues &now, const std::string &item, const std::string &value) {
    DriftRow row;
    row.condition = now.condition;
    row.baseline_condition = baseline.condition;
    row.item = item;
    row.value = value;
    return row;
}

DriftRow numeric_row(const WatchValues &baseline, const WatchValues &now, const std::string &item,
                     const std::string &value, double before, double after, const Tolerances &tolerances) {
    const Tolerance &tolerance = tolerances.of(value);
    DriftRow row = row_of(baseline, now, item, value);
    row.baseline = before;
    row.now = after;
    row.baseline_text = formatted("%.6g", before);
    row.now_text = formatted("%.6g", after);
    row.change = change_of(before, after, tolerance.kind);
    row.tolerance = tolerance.amount;
    // written as a negation so that a NaN change lies outside
    row.outside = !(std::fabs(row.change) <= row.tolerance);
    return row;
}

DriftRow exact_row(const WatchValues &baseline, const WatchValues &now, const std::string &item,
                   const std::string &value, const std::string &before, const std::string &after) {
    DriftRow row = row_of(baseline, now, item, value);
    row.baseline_text = before;
    row.now_text = after;
    row.exact = true;
    row.outside = before != after;
    return row;
}

std::string value_label(const DriftRow &row) {
    std::string unit = row.exact ? "" : unit_of(row.value);
    return unit.empty() ? row.value : row.value + " (" + unit + ")";
}

std::string change_text(const DriftRow &row) {
    if (row.exact) return row.outside ? "differs" : "none";
    char text[48];
    if (kind_of(row.value) == ToleranceKind::Absolute)
        std::snprintf(text, sizeof text, "%+.4g ps/ps", row.change);
    else
        std::snprintf(text, sizeof text, "%+.4g %%", 100 * row.change);
    return text;
}

std::string tolerance_text(const DriftRow &row) {
    if (row.exact) return "exact";
    char text[48];
    if (kind_of(row.value) == ToleranceKind::Absolute)
        std::snprintf(text, sizeof text, "%.4g ps/ps", row.tolerance);
    else
        std::snprintf(text, sizeof text, "%.4g %%", 100 * row.tolerance);
    return text;
}

std::string row_name(const DriftRow &row) { return row.value + " of " + row.item + " at " + row.condition; }

}  // namespace

// ======================================================================
// Values and tolerances
// ======================================================================

const std::vector<std::string> &numeric_value_names() {
    static const std::vector<std::string> names = [] {
        std::vector<std::string> out;
        for (const auto &name : value_names())
            if (name != "sense" && name != "form") out.push_back(name);
        return out;
    }();
    return names;
}

ToleranceKind kind_of(const std::string &value) {
    for (const auto &name : numeric_value_names())
        if (name == value) return value == "k" ? ToleranceKind::Absolute : ToleranceKind::Relative;
    throw Error("no tolerance kind for value " + value + "; the numeric values are tau, p_inv, g, p, k, Cin, delay, slew");
}

std::string kind_name(ToleranceKind kind) { return kind == ToleranceKind::Absolute ? "absolute" : "relative"; }

const Tolerance &Tolerances::of(const std::string &value) const {
    for (const auto &item : items)
        if (item.value == value) return item;
    throw Error("no tolerance for value " + value);
}

double change_of(double baseline, double now, ToleranceKind kind) {
    if (kind == ToleranceKind::Absolute) return now - baseline;
    if (baseline == 0) return now == 0 ? 0.0 : std::numeric_limits<double>::infinity();
    return (now - baseline) / std::fabs(baseline);
}

double edge_value(const EdgeValues &edge, const std::string &value) {
    if (value == "g") return edge.g;
    if (value == "p") return edge.p;
    if (value == "k") return edge.k;
    if (value == "Cin") return edge.cin_ff;
    if (value == "delay") return edge.delay_ps;
    if (value == "slew") return edge.slew_ps;
    throw Error("no state-edge value " + value);
}

std::vector<const EdgeValues *> paired_edges(const WatchValues &values, const WatchValues &other) {
    const std::string pair = values.condition + " and " + other.condition + ": ";

    std::map<std::string, const EdgeValues *> others;
    for (const auto &edge : other.edges)
        if (!others.emplace(edge.edge.name(), &edge).second)
            throw Error(pair + other.condition + " holds state-edge " + edge.edge.name() + " twice");

    std::map<std::string, const EdgeValues *> own;
    std::vector<const EdgeValues *> paired;
    for (const auto &edge : values.edges) {
        const std::string name = edge.edge.name();
        if (!own.emplace(name, &edge).second)
            throw Error(pair + values.condition + " holds state-edge " + name + " twice");
        auto found = others.find(name);
        if (found == others.end()) throw Error(pair + other.condition + " lacks state-edge " + name);
        paired.push_back(found->second);
    }
    for (const auto &edge : other.edges)
        if (!own.count(edge.edge.name()))
            throw Error(pair + values.condition + " lacks state-edge " + edge.edge.name());
    return paired;
}

// ======================================================================
// Rows
// ======================================================================

std::vector<DriftRow> drift_rows(const WatchValues &baseline, const WatchValues &now, const Tolerances &tolerances) {
    std::vector<const EdgeValues *> paired;
    try {
        paired = paired_edges(baseline, now);
    } catch (const Error &error) {
        throw Error("drift of " + now.condition + " against baseline " + baseline.condition + ": " + error.what());
    }

    std::vector<DriftRow> rows;
    rows.push_back(numeric_row(baseline, now, inverter_item, "tau", baseline.tau_ps, now.tau_ps, tolerances));
    rows.push_back(numeric_row(baseline, now, inverter_item, "p_inv", baseline.p_inv, now.p_inv, tolerances));

    for (std::size_t i = 0; i < baseline.edges.size(); ++i) {
        const EdgeValues &before = baseline.edges[i];
        const EdgeValues &after = *paired[i];
        const std::string item = before.edge.name();
        for (const auto &value : numeric_value_names())
            if (!is_inverter_value(value))
                rows.push_back(numeric_row(baseline, now, item, value, edge_value(before, value),
                                           edge_value(after, value), tolerances));
        rows.push_back(exact_row(baseline, now, item, "sense", before.sense, after.sense));
        rows.push_back(exact_row(baseline, now, item, "form", before.form, after.form));
    }
    return rows;
}

std::size_t outside_count(const std::vector<DriftRow> &rows) {
    std::size_t count = 0;
    for (const auto &row : rows) count += row.outside ? 1 : 0;
    return count;
}

// ======================================================================
// Text
// ======================================================================

std::string drift_text(const std::vector<DriftRow> &rows) {
    std::string text = "| Condition | Baseline | State-edge | Value | Baseline value | New value | Change | Tolerance | Outside |\n"
                       "|---|---|---|---|---:|---:|---:|---:|---|\n";
    std::vector<std::string> outside;
    for (const auto &row : rows) {
        text += "| " + row.condition + " | " + row.baseline_condition + " | " + row.item + " | " + value_label(row) +
                " | " + row.baseline_text + " | " + row.now_text + " | " + change_text(row) + " | " +
                tolerance_text(row) + " | " + (row.outside ? "yes" : "no") + " |\n";
        if (row.outside) outside.push_back(row_name(row) + " (" + change_text(row) + ")");
    }

    text += "\n";
    if (rows.empty()) return text + "No value was compared.\n";
    if (outside.empty()) return text + "Every one of the " + std::to_string(rows.size()) + " rows lies inside its tolerance.\n";
    text += std::to_string(outside.size()) + " of " + std::to_string(rows.size()) + " rows lie outside their tolerance: ";
    for (std::size_t i = 0; i < outside.size(); ++i) text += (i == 0 ? "" : ", ") + outside[i];
    return text + ".\n";
}

// ======================================================================
// Drift table
// ======================================================================

double share_of_tolerance(const DriftRow &row) {
    if (row.exact) throw Error("drift: " + row_name(row) + " is exact and has no tolerance");
    if (!std::isfinite(row.tolerance) || !(row.tolerance > 0))
        throw Error("drift: " + row_name(row) + " has tolerance " + formatted("%g", row.tolerance) +
                    ", not a finite positive number");
    return std::fabs(row.change) / row.tolerance;
}

const DriftRow *largest_share(const std::vector<DriftRow> &rows) {
    const DriftRow *largest = nullptr;
    double share = -1;
    for (const auto &row : rows) {
        if (row.exact) continue;
        double each = share_of_tolerance(row);
        if (each > share) {
            share = each;
            largest = &row;
        }
    }
    return largest;
}

int change_decimals(double tolerance) {
    if (!std::isfinite(tolerance) || !(tolerance > 0))
        throw Error("drift: a tolerance of " + formatted("%g", tolerance) + " gives no precision for a change");
    return std::max(1, 1 - int(std::floor(std::log10(tolerance))));
}

namespace {

double in_unit(const DriftRow &row, double value) {
    return kind_of(row.value) == ToleranceKind::Absolute ? value : 100 * value;
}

// a share of a tolerance in three digits, whole numbers from 1,000 up
std::string share_text(double share) {
    if (share < 1000) return formatted("%.3g", share);
    std::string digits = formatted("%.0f", share);
    for (int at = int(digits.size()) - 3; at > 0; at -= 3) digits.insert(size_t(at), ",");
    return digits;
}

std::string signed_fixed(double value, int decimals) {
    char text[64];
    std::snprintf(text, sizeof text, "%+.*f", decimals, value);
    return text;
}

}  // namespace

std::string table_change(const DriftRow &row) {
    if (row.exact) return row.outside ? row.now_text + " *" : std::string("same");
    int decimals = change_decimals(in_unit(row, row.tolerance));
    return signed_fixed(in_unit(row, row.change), decimals) + (row.outside ? " *" : "");
}

std::string drift_section(int number, const std::string &reference, const std::string &condition,
                          const std::string &about, const std::vector<DriftRow> &rows) {
    std::string text = "\n## " + std::to_string(number) + " " + condition + "\n\n";
    if (!about.empty()) text += about + " ";
    text += "The table below gives the change of every watched value from " + reference + " to " + condition + ". ";
    text += std::to_string(outside_count(rows)) + " of " + std::to_string(rows.size()) + " rows lie outside. ";
    if (const DriftRow *largest = largest_share(rows)) {
        bool absolute = kind_of(largest->value) == ToleranceKind::Absolute;
        std::string unit = absolute ? " ps/ps" : " %";
        int decimals = change_decimals(in_unit(*largest, largest->tolerance));
        text += "The largest change is " + largest->value + " of " + largest->item + ", " +
                signed_fixed(in_unit(*largest, largest->change), decimals) + unit + " against a tolerance of " +
                formatted("%.3g", in_unit(*largest, largest->tolerance)) + unit + ", " +
                share_text(share_of_tolerance(*largest)) + " of its tolerance.";
    }
    text += "\n\n";

    std::map<std::string, std::map<std::string, std::string>> by_item;
    std::vector<std::string> items;
    for (const auto &row : rows) {
        if (!by_item.count(row.item)) items.push_back(row.item);
        by_item[row.item][row.value] = table_change(row);
    }
    text += "| Item | tau | p_inv | g | p | k | Cin | delay | slew | sense | form |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &item : items) {
        text += "| " + item;
        for (const char *value : {"tau", "p_inv", "g", "p", "k", "Cin", "delay", "slew", "sense", "form"}) {
            auto found = by_item[item].find(value);
            text += " | " + (found == by_item[item].end() ? std::string("") : found->second);
        }
        text += " |\n";
    }
    return text;
}

std::string drift_lines(const std::vector<DriftRow> &rows) {
    std::string text;
    char line[512];
    for (const auto &row : rows) {
        std::snprintf(line, sizeof line, "%-12s %-12s %-36s %-12s %12s %12s %14s %14s  %s\n", row.condition.c_str(),
                      row.baseline_condition.c_str(), row.item.c_str(), value_label(row).c_str(),
                      row.baseline_text.c_str(), row.now_text.c_str(), change_text(row).c_str(),
                      tolerance_text(row).c_str(), row.outside ? "OUTSIDE" : "inside");
        text += line;
    }
    return text;
}

}  // namespace kw
