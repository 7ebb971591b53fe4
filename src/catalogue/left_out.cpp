// ----------------------------------------------------------------------
// left_out.cpp    State-edges left out of the written library
// ----------------------------------------------------------------------
#include "catalogue/left_out.hpp"

#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/pending.hpp"
#include "common/rows.hpp"

namespace kw {

int state_count(const CellSpec &cell, const std::string &arc_id) {
    int states = 0;
    const Arc *named = nullptr;
    auto arcs = enumerate_arcs(cell);
    for (const auto &arc : arcs)
        if (arc.id() == arc_id) named = &arc;
    if (!named) throw Error(cell.name + ": no state " + arc_id);
    for (const auto &arc : arcs)
        if (arc.related == named->related && arc.output == named->output) ++states;
    return states;
}

std::vector<LeftOut> read_left_out(const std::string &path, const std::vector<CellSpec> &catalogue) {
    std::vector<LeftOut> rows;
    std::set<std::string> seen;
    for (const auto &entry : read_rows(path, "edge", {"cell", "arc", "output", "figure", "worst", "found"})) {
        auto cell = entry["cell"].value<std::string>();
        auto arc = entry["arc"].value<std::string>();
        auto output = entry["output"].value<std::string>();
        auto figure = entry["figure"].value<std::string>();
        auto worst = entry["worst"].value<double>();
        auto found = entry["found"].value<std::string>();
        if (!cell || !arc || !output || !figure || !worst || !found)
            throw Error(path + ": an [[edge]] row lacks one of cell, arc, output, figure, worst, found");

        LeftOut row{*cell, *arc, *output, *figure, *worst, *found};
        const std::string where = path + ": " + row.name();
        const CellSpec *spec = nullptr;
        try {
            spec = &find_state_edge(catalogue, row.cell, row.arc, row.output_edge);
        } catch (const Error &error) {
            throw Error(where + ": " + error.what());
        }

        // A table without when holds the slowest state, so one state cannot be dropped from it. An
        // arc with a single state is its own table, and its edge is left out as a conditional one is.
        if (!spec->conditional && state_count(*spec, row.arc) > 1)
            throw Error(where + ": " + row.cell + " has no when and " + row.arc +
                        " shares its table with other states, so only the whole cell can be left out");
        if (row.figure != "delay" && row.figure != "slew") throw Error(where + ": figure must be delay or slew");
        if (row.found != "unseen" && row.found != "signoff") throw Error(where + ": found must be unseen or signoff");
        if (!std::isfinite(row.worst) || !(row.worst > 1))
            throw Error(where + ": worst " + std::to_string(row.worst) + " is within the bound, so the edge is written");
        if (!seen.insert(row.name()).second) throw Error(where + " is listed twice");
        rows.push_back(row);
    }
    return rows;
}

const LeftOut *find_left_out(const std::vector<LeftOut> &rows, const std::string &cell, const std::string &arc,
                             bool output_rise) {
    for (const auto &row : rows)
        if (row.cell == cell && row.arc == arc && (row.output_edge == "rise") == output_rise) return &row;
    return nullptr;
}

std::vector<LeftOut> read_pending_left_out(const std::string &path, const std::vector<CellSpec> &catalogue,
                                           const std::string &pending) {
    auto rows = read_left_out(path, catalogue);
    std::vector<std::string> listed;
    for (const auto &row : rows) listed.push_back(row.pending_item());
    check_pending(pending, "miss:left-out:", listed);
    return rows;
}

}  // namespace kw
