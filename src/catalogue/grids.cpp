// ----------------------------------------------------------------------
// grids.cpp    Committed training grid of every state-edge at a condition
// ----------------------------------------------------------------------
#include "catalogue/grids.hpp"

#include <charconv>
#include <cmath>
#include <map>
#include <tuple>

#include "common/error.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"

namespace kw {

namespace {

std::string short_number(double value) { return formatted("%.6g", value); }

std::vector<double> axis_of(const toml::table &row, const std::string &key, const std::string &where) {
    if (!row.contains(key)) throw Error(where + ": lacks " + key);
    const toml::array *list = row[key].as_array();
    if (!list) throw Error(where + ": " + key + " is not a list");
    std::vector<double> out;
    for (const auto &node : *list) {
        auto value = node.value<double>();
        if (!value) throw Error(where + ": " + key + " holds a value that is not a number");
        out.push_back(*value);
    }
    return out;
}

void check_axis(const std::vector<double> &lines, const std::vector<double> &index, const std::string &key,
                const std::string &unit, const std::string &where) {
    if (lines.size() < 2) throw Error(where + ": " + key + " holds " + std::to_string(lines.size()) + " lines; a grid needs two");
    if (index.empty()) throw Error(where + ": the kit grid has no " + key + " index");
    for (std::size_t i = 0; i < lines.size(); ++i) {
        double value = lines[i];
        if (!std::isfinite(value) || !(value > 0))
            throw Error(where + ": " + key + " " + short_number(value) + " is not a finite positive number");
        if (value < index.front() || value > index.back())
            throw Error(where + ": " + key + " " + short_number(value) + " " + unit + " lies outside the kit's range " +
                        short_number(index.front()) + " to " + short_number(index.back()) + " " + unit);
        if (i > 0 && !(value > lines[i - 1]))
            throw Error(where + ": " + key + " line " + std::to_string(i + 1) + " (" + short_number(value) + " " + unit +
                        ") does not rise above the line before it (" + short_number(lines[i - 1]) + " " + unit +
                        "): unsorted or repeated");
    }
}

int inserted_of(const toml::table &row, const std::string &key, std::size_t lines, const std::string &where) {
    auto count = required_value<int64_t>(row, key, "a whole number", where);
    if (count < 0 || count > int64_t(lines) - 2)
        throw Error(where + ": " + key + " = " + std::to_string(count) + ", outside 0 to " +
                    std::to_string(int64_t(lines) - 2) + " for an axis of " + std::to_string(lines) + " lines");
    return int(count);
}

}  // namespace

std::vector<double> geometric_grid(double low, double high, int count) {
    if (!(low > 0) || !(high > low) || count < 2) throw Error("geometric grid needs 0 < low < high and two points");
    std::vector<double> out;
    for (int i = 0; i < count; ++i) out.push_back(low * std::pow(high / low, double(i) / (count - 1)));
    out.back() = high;
    return out;
}

EdgeGrid base_grid(const Grid &range, int slews) {
    if (range.slew.empty() || range.load.empty()) throw Error("base grid: the kit grid has an empty index");
    if (slews < 2) throw Error("a training grid needs two slews, not " + std::to_string(slews));
    return {geometric_grid(range.slew.front(), range.slew.back(), slews),
            geometric_grid(range.load.front(), range.load.back(), base_loads)};
}

std::vector<std::pair<double, double>> grid_midpoints(const EdgeGrid &grid) {
    std::vector<std::pair<double, double>> out;
    for (std::size_t i = 0; i + 1 < grid.slews_ps.size(); ++i)
        for (std::size_t j = 0; j + 1 < grid.loads_ff.size(); ++j)
            out.emplace_back(std::sqrt(grid.slews_ps[i] * grid.slews_ps[i + 1]),
                             std::sqrt(grid.loads_ff[j] * grid.loads_ff[j + 1]));
    return out;
}

const GridRow &GridFile::row_of(const std::string &cell, const std::string &arc, bool output_rise) const {
    std::string edge = output_rise ? "rise" : "fall";
    for (const auto &row : rows)
        if (row.cell == cell && row.arc == arc && row.output_edge == edge) return row;
    throw Error(path + ": no grid for " + cell + " " + arc + " output " + edge + "; make refine CONDITION=... writes it");
}

std::string grids_path(const std::string &folder, const std::string &condition) {
    return folder + "/" + condition + ".toml";
}

GridFile read_grids(const std::string &path, const std::vector<CellSpec> &catalogue, const CellRange &range) {
    GridFile out;
    out.path = path;
    auto rows = read_rows(path, "edge",
                          {"cell", "arc", "output", "slews_ps", "loads_ff", "inserted_slews", "inserted_loads"});
    if (rows.empty()) throw Error(path + ": no [[edge]] rows");
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const toml::table &table = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);
        GridRow row;
        row.cell = required_value<std::string>(table, "cell", "a string", where);
        row.arc = required_value<std::string>(table, "arc", "a string", where);
        row.output_edge = required_value<std::string>(table, "output", "a string", where);
        where += " (" + row.name() + ")";

        const CellSpec *spec = nullptr;
        try {
            spec = &find_state_edge(catalogue, row.cell, row.arc, row.output_edge);
        } catch (const Error &error) {
            throw Error(where + ": " + error.what());
        }
        Grid grid = range(*spec);
        row.grid.slews_ps = axis_of(table, "slews_ps", where);
        row.grid.loads_ff = axis_of(table, "loads_ff", where);
        check_axis(row.grid.slews_ps, grid.slew, "slews_ps", "ps", where);
        check_axis(row.grid.loads_ff, grid.load, "loads_ff", "fF", where);
        row.inserted_slews = inserted_of(table, "inserted_slews", row.grid.slews_ps.size(), where);
        row.inserted_loads = inserted_of(table, "inserted_loads", row.grid.loads_ff.size(), where);

        for (std::size_t j = 0; j < out.rows.size(); ++j)
            if (out.rows[j].cell == row.cell && out.rows[j].arc == row.arc && out.rows[j].output_edge == row.output_edge)
                throw Error(where + ": the same state-edge as row " + std::to_string(j + 1));
        out.rows.push_back(row);
    }

    // states of an arc without when share one grid
    std::map<std::tuple<std::string, std::string, std::string, std::string>, std::size_t> first;
    for (std::size_t i = 0; i < out.rows.size(); ++i) {
        const GridRow &row = out.rows[i];
        const CellSpec &spec = find_cell(catalogue, row.cell);
        if (spec.conditional) continue;
        std::string related = row.arc.substr(0, row.arc.find('-'));
        std::string rest = row.arc.substr(row.arc.find('-') + 1);
        std::string output = rest.substr(0, rest.find('-'));
        auto [at, fresh] = first.insert({{row.cell, related, output, row.output_edge}, i});
        if (fresh) continue;
        const GridRow &other = out.rows[at->second];
        if (other.grid.slews_ps != row.grid.slews_ps || other.grid.loads_ff != row.grid.loads_ff)
            throw Error(path + ": row " + std::to_string(i + 1) + " (" + row.name() + ") and row " +
                        std::to_string(at->second + 1) + " (" + other.name() + ") are states of one table of " +
                        row.cell + ", which has no when, and must share their grid");
    }
    return out;
}

GridFile base_grids(const std::vector<CellSpec> &cells, const CellRange &range, int slews, const std::string &path) {
    GridFile out;
    out.path = path;
    for (const auto &cell : cells) {
        EdgeGrid grid;
        try {
            grid = base_grid(range(cell), slews);
        } catch (const Error &error) {
            throw Error(cell.name + ": " + error.what());
        }
        for (const auto &arc : enumerate_arcs(cell))
            for (const char *edge : {"rise", "fall"}) out.rows.push_back({cell.name, arc.id(), edge, grid, 0, 0});
    }
    return out;
}

std::string exact_number(double value) {
    char text[64];
    auto [end, error] = std::to_chars(text, text + sizeof text, value);
    if (error != std::errc()) throw Error("cannot write the number " + short_number(value));
    return std::string(text, end);
}

std::string grids_text(const std::vector<GridRow> &rows, const std::string &command, const std::string &about) {
    std::string text = "# Generated by `" + command + "`" + about + ". Edit the generator, not this file.\n";
    text += "# ----------------------------------------------------------------------\n"
            "# Training grid of every state-edge: slews_ps are table slews, loads_ff\n"
            "# loads, each strictly increasing inside the kit's index range of the cell.\n"
            "# inserted_slews and inserted_loads count the lines that the refinement\n"
            "# added to the base grid of 6 slews by 5 loads (datasheet section 4).\n";
    auto list = [](const std::vector<double> &values) {
        std::string out = "[";
        for (std::size_t i = 0; i < values.size(); ++i) out += (i ? ", " : "") + exact_number(values[i]);
        return out + "]";
    };
    for (const auto &row : rows) {
        text += "\n[[edge]]\n";
        text += "cell           = \"" + row.cell + "\"\n";
        text += "arc            = \"" + row.arc + "\"\n";
        text += "output         = \"" + row.output_edge + "\"\n";
        text += "slews_ps       = " + list(row.grid.slews_ps) + "\n";
        text += "loads_ff       = " + list(row.grid.loads_ff) + "\n";
        text += "inserted_slews = " + std::to_string(row.inserted_slews) + "\n";
        text += "inserted_loads = " + std::to_string(row.inserted_loads) + "\n";
    }
    return text;
}

bool near_fixed(double value, const std::vector<double> &fixed) {
    for (double each : fixed) {
        double ratio = value > each ? value / each : each / value;
        if (ratio < 1 + fixed_clearance) return true;
    }
    return false;
}

}  // namespace kw
