// ----------------------------------------------------------------------
// watch_list.cpp    Watched arcs and their fixed points
// ----------------------------------------------------------------------
#include "watch/watch_list.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>

#include "common/error.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "spice/bench.hpp"

namespace kw {

namespace {

double positive(const toml::table &row, const std::string &key, const std::string &where) {
    double value = required_value<double>(row, key, "a number", where);
    if (!std::isfinite(value) || !(value > 0))
        throw Error(where + ": " + key + " " + formatted("%.6g", value) + " is not a finite positive number");
    return value;
}

// the value against the nearest value of an index, as a ratio of at least 1
double nearest_ratio(double value, const std::vector<double> &index) {
    double least = INFINITY;
    for (double each : index) least = std::min(least, std::max(value / each, each / value));
    return least;
}

}  // namespace

// ----------------------------------------------------------------------
// list
// ----------------------------------------------------------------------

const FixedPoint &WatchList::fixed_of(const std::string &cell) const {
    for (const auto &row : cells)
        if (row.cell == cell) return row.fixed;
    throw Error(path + ": no fixed point of cell " + cell);
}

std::vector<std::string> WatchList::cell_names() const {
    std::vector<std::string> out;
    for (const auto &row : cells) out.push_back(row.cell);
    return out;
}

std::vector<WatchedArc> WatchList::arcs_of(const std::string &cell) const {
    std::vector<WatchedArc> out;
    for (const auto &arc : arcs)
        if (arc.cell == cell) out.push_back(arc);
    return out;
}

std::vector<WatchedEdge> WatchList::edges() const {
    std::vector<WatchedEdge> out;
    for (const auto &arc : arcs)
        for (const char *edge : {"rise", "fall"}) out.push_back({arc.cell, arc.arc, edge});
    return out;
}

std::vector<std::string> WatchList::edge_names() const {
    std::vector<std::string> out;
    for (const auto &edge : edges()) out.push_back(edge.name());
    return out;
}

WatchList read_watch_list(const std::string &path, const std::vector<CellSpec> &catalogue) {
    WatchList out;
    out.path = path;
    auto rows = read_rows(path, "cell", {"name", "arcs", "slew_ps", "second_slew_ps", "load_ff"});
    if (rows.empty()) throw Error(path + ": no [[cell]] row");

    for (std::size_t i = 0; i < rows.size(); ++i) {
        const toml::table &row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);

        WatchedCell cell;
        cell.cell = required_value<std::string>(row, "name", "a string", where);
        where += " (" + cell.cell + ")";
        const CellSpec *spec = nullptr;
        try {
            spec = &find_cell(catalogue, cell.cell);
        } catch (const Error &error) {
            throw Error(where + ": " + error.what());
        }
        for (const auto &earlier : out.cells)
            if (earlier.cell == cell.cell) throw Error(where + ": cell " + cell.cell + " is given twice");

        cell.fixed.slew_ps = positive(row, "slew_ps", where);
        cell.fixed.second_slew_ps = positive(row, "second_slew_ps", where);
        cell.fixed.load_ff = positive(row, "load_ff", where);
        if (cell.fixed.second_slew_ps < least_slew_span * cell.fixed.slew_ps)
            throw Error(where + ": second_slew_ps " + formatted("%.6g", cell.fixed.second_slew_ps) + " is below " +
                        formatted("%.6g", least_slew_span) + " times slew_ps " + formatted("%.6g", cell.fixed.slew_ps));

        // arcs
        if (!row.contains("arcs")) throw Error(where + ": lacks arcs");
        const toml::array *arcs = row["arcs"].as_array();
        if (!arcs) throw Error(where + ": arcs is not a list");
        if (arcs->empty()) throw Error(where + ": arcs is empty");
        auto known = enumerate_arcs(*spec);
        for (const auto &node : *arcs) {
            auto id = node.value<std::string>();
            if (!id) throw Error(where + ": arcs holds a value that is not a string");
            bool found = std::any_of(known.begin(), known.end(), [&](const Arc &arc) { return arc.id() == *id; });
            if (!found) throw Error(where + ": " + cell.cell + " has no arc " + *id);
            for (const auto &earlier : out.arcs)
                if (earlier.cell == cell.cell && earlier.arc == *id) throw Error(where + ": arc " + *id + " is given twice");
            out.arcs.push_back({cell.cell, *id});
        }
        out.cells.push_back(cell);
    }
    return out;
}

// ----------------------------------------------------------------------
// fixed point against the training grid
// ----------------------------------------------------------------------

void check_fixed_point(const std::string &cell, const FixedPoint &fixed, const Grid &range, int slews) {
    if (range.slew.empty() || range.load.empty()) throw Error(cell + ": the kit grid has an empty index");
    auto slew_grid = geometric_grid(range.slew.front(), range.slew.back(), slews);
    auto load_grid = geometric_grid(range.load.front(), range.load.back(), training_loads);

    struct Axis {
        const char *what;
        double value;
        const std::vector<double> &index;
        const std::vector<double> &grid;
        const char *unit;
    };
    const Axis axes[] = {{"slew", fixed.slew_ps, range.slew, slew_grid, "ps"},
                         {"second slew", fixed.second_slew_ps, range.slew, slew_grid, "ps"},
                         {"load", fixed.load_ff, range.load, load_grid, "fF"}};
    for (const auto &axis : axes) {
        if (axis.value < axis.index.front() || axis.value > axis.index.back())
            throw Error(cell + ": fixed " + axis.what + " " + formatted("%.6g", axis.value) + " " + axis.unit +
                        " lies outside the kit's range " + formatted("%.6g", axis.index.front()) + " to " +
                        formatted("%.6g", axis.index.back()) + " " + axis.unit);
        double ratio = nearest_ratio(axis.value, axis.grid);
        if (ratio < off_grid_ratio)
            throw Error(cell + ": fixed " + axis.what + " " + formatted("%.6g", axis.value) + " " + axis.unit + " lies within " +
                        formatted("%.6g", 100 * (ratio - 1)) + " percent of a training value of the " + std::to_string(slews) +
                        "-slew grid; at least " + formatted("%.6g", 100 * (off_grid_ratio - 1)) + " percent is needed");
    }
}

void check_fixed_lines(const FixedPoint &fixed, const GridRow &row, const std::string &grid_path) {
    auto check = [&](const std::vector<double> &lines, const std::vector<double> &values, const char *axis,
                     const char *unit) {
        for (double line : lines)
            if (near_fixed(line, values))
                throw Error(grid_path + ": " + row.name() + ": " + axis + " line " + formatted("%.6g", line) + " " + unit +
                            " lies within " + formatted("%g", 100 * fixed_clearance) + " percent of a watched fixed " +
                            axis + " (DR4)");
    };
    check(row.grid.slews_ps, {fixed.slew_ps, fixed.second_slew_ps}, "slew", "ps");
    check(row.grid.loads_ff, {fixed.load_ff}, "load", "fF");
}

}  // namespace kw
