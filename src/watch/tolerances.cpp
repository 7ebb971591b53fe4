// ----------------------------------------------------------------------
// tolerances.cpp    Drift tolerances from the convergence runs
// ----------------------------------------------------------------------
#include "watch/tolerances.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <optional>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "fit/model.hpp"

namespace kw {

namespace {

const std::string table_head = "| Value | Kind | Largest change | State-edge | Run | Tolerance |";

// TOML reads a figure without a point or exponent as an integer
std::string toml_number(double value) {
    std::string text = formatted("%.6g", value);
    return text.find_first_of(".eni") == std::string::npos ? text + ".0" : text;
}

std::optional<double> parse_number(const std::string &text) {
    if (text.empty()) return std::nullopt;
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size()) return std::nullopt;
    return value;
}

// a figure as the report prints it; the tolerance is taken from this, so that the generator
// and the drift command, which reads the report back, arrive at the same text
double rounded(double value) { return *parse_number(formatted("%.6g", value)); }

std::string tolerance_of(double largest_change) { return formatted("%.6g", tolerance_multiple * rounded(largest_change)); }

std::string joined(const std::vector<std::string> &names) {
    std::string text;
    for (std::size_t i = 0; i < names.size(); ++i)
        text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
    return text;
}

// the figure of one value, or an error naming what is wrong
const ConvergenceFigure &figure_of(const std::vector<ConvergenceFigure> &figures, const std::string &value) {
    const ConvergenceFigure *found = nullptr;
    for (const auto &figure : figures)
        if (figure.value == value) {
            if (found) throw Error("value " + value + " has two convergence figures");
            found = &figure;
        }
    if (!found) throw Error("no convergence figure for value " + value);
    if (found->kind != kind_of(value))
        throw Error("value " + value + " is " + kind_name(kind_of(value)) + ", not " + kind_name(found->kind));
    return *found;
}

}  // namespace

// ======================================================================
// Figures
// ======================================================================

std::vector<ConvergenceFigure> convergence_figures(const WatchValues &reference, const std::vector<WatchValues> &runs) {
    if (runs.empty()) throw Error("convergence of " + reference.condition + ": no convergence run");
    if (reference.edges.empty()) throw Error("convergence of " + reference.condition + ": no watched state-edge");

    std::map<std::string, ConvergenceFigure> largest;
    for (const auto &value : numeric_value_names()) largest[value] = {value, kind_of(value), -1.0, "", ""};

    // a tie goes to the run and item first in name order, so the pick does not hang on input order
    auto consider = [&](const std::string &run, const std::string &item, const std::string &value, double before,
                        double after) {
        ConvergenceFigure &figure = largest[value];
        double change = change_of(before, after, figure.kind);
        if (!std::isfinite(change))
            throw Error("convergence run " + run + ": " + item + ": " + value + " moves from " + formatted("%.6g", before) +
                        " to " + formatted("%.6g", after) + ", not a finite change");
        double size = std::fabs(change);
        if (size > figure.largest_change ||
            (size == figure.largest_change && std::tie(run, item) < std::tie(figure.run, figure.item))) {
            figure.largest_change = size;
            figure.item = item;
            figure.run = run;
        }
    };

    for (const auto &run : runs) {
        std::vector<const EdgeValues *> paired;
        try {
            paired = paired_edges(reference, run);
        } catch (const Error &error) {
            throw Error("convergence run " + run.condition + ": " + error.what());
        }

        consider(run.condition, inverter_item, "tau", reference.tau_ps, run.tau_ps);
        consider(run.condition, inverter_item, "p_inv", reference.p_inv, run.p_inv);
        for (std::size_t i = 0; i < reference.edges.size(); ++i) {
            const EdgeValues &before = reference.edges[i];
            const EdgeValues &after = *paired[i];
            const std::string item = before.edge.name();
            if (before.sense != after.sense)
                throw Error("convergence run " + run.condition + ": " + item + ": sense moves from " + before.sense +
                            " to " + after.sense + "; a convergence run must not change it");
            if (before.form != after.form)
                throw Error("convergence run " + run.condition + ": " + item + ": form moves from " + before.form +
                            " to " + after.form + "; a convergence run must not change it");
            for (const auto &value : numeric_value_names())
                if (value != "tau" && value != "p_inv")
                    consider(run.condition, item, value, edge_value(before, value), edge_value(after, value));
        }
    }

    std::vector<ConvergenceFigure> figures;
    for (const auto &value : numeric_value_names()) figures.push_back(largest[value]);
    return figures;
}

// ======================================================================
// Report
// ======================================================================

std::string convergence_report(const std::vector<ConvergenceFigure> &figures, const std::vector<std::string> &runs,
                               const std::string &command,
                               const std::vector<std::vector<ConvergenceFigure>> &per_run) {
    char multiple[16];
    std::snprintf(multiple, sizeof multiple, "%g", tolerance_multiple);

    std::string text = report_head("Convergence of the watched values", command);
    std::string moved = formatted("%g", 100 * start_move_share);
    text += "## 1 Runs\n\n"
            "The watched values are fitted at the reference condition and again in each convergence run of it. "
            "Two runs simulate the reference again. One sets reltol to 1e-5 instead of 1e-4, and the other halves "
            "the largest time step. Every other setting, the watch list and the fixed points are those of the "
            "reference. The third run simulates nothing. It fits the reference training points again, each "
            "state-edge once from the reference answer with every parameter moved up by " + moved + " percent "
            "(down where the move up would reach the upper limit of vt, vt1, gamma or CL), and never falls back "
            "to the fixed list of starts. It measures the convergence of the solver itself, on which the warm "
            "start of every variant relies. The runs compared here are " + joined(runs) + ".\n\n";
    text += "The change of a value is (run - reference) / |reference|, except for k, whose change is run - "
            "reference in ps per ps. Sense and form must not change in a convergence run.\n\n";

    text += "## 2 Tolerances\n\n"
            "Each tolerance is " + std::string(multiple) +
            " times the largest change of its value. A rerun at the reference settings carries up to the "
            "numerical error that a convergence run shows, in either direction, so two reruns can differ by twice "
            "it, and the rest is margin. The tolerances are written to baseline/tolerances.toml, and the drift "
            "command computes them again from table 1 and stops on any difference.\n\n";

    text += "## 3 Largest changes\n\n"
            "Table 1 gives the largest change of each value over every watched item and run, where it occurs, and "
            "the tolerance derived from it.\n\n";
    text += table_head + "\n|---|---|---:|---|---|---:|\n";
    for (const auto &figure : figures)
        text += "| " + figure.value + " | " + kind_name(figure.kind) + " | " + formatted("%.6g", figure.largest_change) + " | " +
                figure.item + " | " + figure.run + " | " + tolerance_of(figure.largest_change) + " |\n";
    if (per_run.empty()) return text;

    if (per_run.size() != runs.size()) throw Error("convergence report: figures of " + std::to_string(per_run.size()) +
                                                   " runs for " + std::to_string(runs.size()) + " runs");
    text += "\nTable 2 gives the largest change of each value in each run on its own.\n\n"
            "| Value | Run | Largest change | State-edge |\n|---|---|---:|---|\n";
    for (const auto &figure : figures)
        for (std::size_t k = 0; k < runs.size(); ++k)
            for (const auto &own : per_run[k])
                if (own.value == figure.value)
                    text += "| " + own.value + " | " + runs[k] + " | " + formatted("%.6g", own.largest_change) + " | " +
                            own.item + " |\n";
    return text;
}

std::vector<ConvergenceFigure> read_convergence(const std::string &path) {
    if (!std::filesystem::exists(path)) throw Error(path + ": no such file; make tolerances writes it");
    std::vector<std::string> lines;
    {
        std::stringstream text(read_file(path));
        std::string line;
        while (std::getline(text, line)) lines.push_back(line);
    }

    std::size_t head = 0;
    while (head < lines.size() && trimmed(lines[head]) != table_head) ++head;
    if (head == lines.size()) throw Error(path + ": no table with the head " + table_head);
    auto line_of = [&](std::size_t index) { return path + ": line " + std::to_string(index + 1); };
    if (head + 1 == lines.size() || trimmed(lines[head + 1]).rfind("|---", 0) != 0)
        throw Error(line_of(head) + ": the table head has no rule below it");

    std::map<std::string, std::size_t> seen;
    std::vector<ConvergenceFigure> read;
    for (std::size_t index = head + 2; index < lines.size() && trimmed(lines[index]).rfind("|", 0) == 0; ++index) {
        const std::string where = line_of(index);
        std::vector<std::string> cells = table_cells(lines[index]);
        if (cells.size() != 6) throw Error(where + ": the row does not have the table's six columns");

        ConvergenceFigure figure;
        figure.value = cells[0];
        try {
            figure.kind = kind_of(figure.value);
        } catch (const Error &) {
            throw Error(where + ": unknown value " + figure.value);
        }
        if (seen.count(figure.value))
            throw Error(where + ": value " + figure.value + " is listed twice (line " +
                        std::to_string(seen[figure.value] + 1) + ")");
        seen[figure.value] = index;
        if (cells[1] != kind_name(figure.kind))
            throw Error(where + ": " + figure.value + " is " + kind_name(figure.kind) + ", not " + cells[1]);

        std::optional<double> change = parse_number(cells[2]);
        if (!change) throw Error(where + ": largest change " + cells[2] + " is not a number");
        if (!std::isfinite(*change) || *change < 0)
            throw Error(where + ": largest change " + cells[2] + " is not a finite non-negative number");
        figure.largest_change = *change;

        figure.item = cells[3];
        figure.run = cells[4];
        if (figure.item.empty() || figure.run.empty()) throw Error(where + ": the state-edge or run is empty");

        std::optional<double> tolerance = parse_number(cells[5]);
        if (!tolerance) throw Error(where + ": tolerance " + cells[5] + " is not a number");
        std::string expected = tolerance_of(figure.largest_change);
        if (formatted("%.6g", *tolerance) != expected)
            throw Error(where + ": tolerance " + cells[5] + " is not " + formatted("%.6g", tolerance_multiple) +
                        " times the largest change (" + expected + ")");
        read.push_back(figure);
    }

    std::vector<ConvergenceFigure> figures;
    for (const auto &value : numeric_value_names()) {
        auto found = std::find_if(read.begin(), read.end(), [&](const auto &figure) { return figure.value == value; });
        if (found == read.end()) throw Error(path + ": table 1 lacks value " + value);
        figures.push_back(*found);
    }
    return figures;
}

// ======================================================================
// Tolerances
// ======================================================================

Tolerances tolerances_from(const std::vector<ConvergenceFigure> &figures) {
    Tolerances tolerances;
    for (const auto &value : numeric_value_names()) {
        const ConvergenceFigure &figure = figure_of(figures, value);
        double amount = *parse_number(tolerance_of(figure.largest_change));
        tolerances.items.push_back({value, figure.kind, amount});
    }
    return tolerances;
}

std::string tolerances_text(const Tolerances &tolerances, const std::string &command) {
    char multiple[16];
    std::snprintf(multiple, sizeof multiple, "%g", tolerance_multiple);

    std::string text = "# Generated by `" + command + "` at commit " + commit_label() +
                       ". Edit the generator, not this file.\n";
    text += "# ----------------------------------------------------------------------\n"
            "# tolerances.toml    Drift tolerance of each watched value\n"
            "# ----------------------------------------------------------------------\n"
            "# Each amount is " + std::string(multiple) + " times the largest change of the value between the\n"
            "# reference and its convergence runs, as reports/convergence.md gives it.\n"
            "# A relative amount is a share of the baseline value, and k is absolute,\n"
            "# in ps per ps.\n";
    for (const auto &tolerance : tolerances.items) {
        text += "\n[[tolerance]]\n";
        text += "value  = \"" + tolerance.value + "\"\n";
        text += "kind   = \"" + kind_name(tolerance.kind) + "\"\n";
        text += "amount = " + toml_number(tolerance.amount) + "\n";
    }
    return text;
}

Tolerances read_tolerances(const std::string &path) {
    auto rows = read_rows(path, "tolerance", {"value", "kind", "amount"});
    if (rows.empty()) throw Error(path + ": no [[tolerance]] table");

    std::map<std::string, Tolerance> read;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const toml::table &row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);

        auto value = row["value"].value<std::string>();
        if (!value) throw Error(where + ": lacks value, or it is not a string");
        where += " (" + *value + ")";
        Tolerance tolerance;
        tolerance.value = *value;
        try {
            tolerance.kind = kind_of(*value);
        } catch (const Error &) {
            throw Error(where + ": unknown value " + *value);
        }
        if (read.count(*value)) throw Error(where + ": value " + *value + " is listed twice");

        auto kind = row["kind"].value<std::string>();
        if (!kind) throw Error(where + ": lacks kind, or it is not a string");
        if (*kind != kind_name(tolerance.kind))
            throw Error(where + ": " + *value + " is " + kind_name(tolerance.kind) + ", not " + *kind);

        if (!row.contains("amount")) throw Error(where + ": lacks amount");
        auto amount = row["amount"].value<double>();
        if (!amount) throw Error(where + ": amount is not a number");
        if (!std::isfinite(*amount) || *amount < 0)
            throw Error(where + ": amount " + formatted("%.6g", *amount) + " is not a finite non-negative number");
        tolerance.amount = *amount;
        read[*value] = tolerance;
    }

    Tolerances tolerances;
    for (const auto &value : numeric_value_names()) {
        if (!read.count(value)) throw Error(path + ": no tolerance for value " + value);
        tolerances.items.push_back(read[value]);
    }
    return tolerances;
}

void check_tolerances(const Tolerances &typed, const std::string &tolerance_path,
                      const std::vector<ConvergenceFigure> &figures, const std::string &convergence_path) {
    Tolerances expected;
    try {
        expected = tolerances_from(figures);
    } catch (const Error &error) {
        throw Error(convergence_path + ": " + error.what());
    }

    for (const auto &computed : expected.items) {
        const Tolerance *found = nullptr;
        for (const auto &item : typed.items)
            if (item.value == computed.value) found = &item;
        if (!found) throw Error(tolerance_path + ": no tolerance for value " + computed.value + ", which " +
                                convergence_path + " gives; make tolerances writes both files");

        if (found->kind != computed.kind || formatted("%.6g", found->amount) != formatted("%.6g", computed.amount))
            throw Error(tolerance_path + ": the " + kind_name(found->kind) + " tolerance of " + computed.value +
                        " is " + formatted("%.6g", found->amount) + ", but " + convergence_path + " gives " +
                        kind_name(computed.kind) + " " + formatted("%.6g", computed.amount) + " (" + formatted("%.6g", tolerance_multiple) +
                        " times " + formatted("%.6g", figure_of(figures, computed.value).largest_change) +
                        "); make tolerances writes both files, and neither is edited by hand");
    }
}

}  // namespace kw
