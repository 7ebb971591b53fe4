// ----------------------------------------------------------------------
// review_points.cpp    Committed review points of state-edges
// ----------------------------------------------------------------------
#include "catalogue/review_points.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>

#include "common/error.hpp"
#include "common/rows.hpp"

namespace kw {

namespace {

std::string point_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void check_value(double value, const std::vector<double> &index, const std::string &what, const std::string &unit,
                 const std::string &where) {
    if (!std::isfinite(value) || !(value > 0))
        throw Error(where + ": " + what + " " + point_number(value) + " is not a finite positive number");
    if (index.empty()) throw Error(where + ": the kit grid has no " + what + " index");
    if (value < index.front() || value > index.back())
        throw Error(where + ": " + what + " " + point_number(value) + " " + unit + " lies outside the kit's range " +
                    point_number(index.front()) + " to " + point_number(index.back()) + " " + unit);
}

}  // namespace

std::string ReviewPoint::name() const {
    return cell + " " + arc + " output " + output_edge + " at " + point_number(slew_ps) + " ps, " + point_number(load_ff) + " fF";
}

std::vector<ReviewPoint> read_review_points(const std::string &path, const std::vector<CellSpec> &catalogue,
                                            const CellRange &range) {
    std::vector<ReviewPoint> points;
    auto rows = read_rows(path, "point", {"cell", "arc", "output", "slew_ps", "load_ff", "note", "condition", "found"});
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const toml::table &row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);

        ReviewPoint point;
        point.cell = required_value<std::string>(row, "cell", "a string", where);
        point.arc = required_value<std::string>(row, "arc", "a string", where);
        point.output_edge = required_value<std::string>(row, "output", "a string", where);
        where += " (" + point.cell + " " + point.arc + " output " + point.output_edge + ")";
        point.slew_ps = required_value<double>(row, "slew_ps", "a number", where);
        point.load_ff = required_value<double>(row, "load_ff", "a number", where);
        point.note = required_value<std::string>(row, "note", "a string", where);
        if (point.note.empty()) throw Error(where + ": note is empty; say where the point came from");
        if (row.contains("condition")) {
            point.condition = required_value<std::string>(row, "condition", "a string", where);
            if (point.condition.empty()) throw Error(where + ": condition is empty; leave the key out for every condition");
        }
        if (row.contains("found")) {
            point.found = required_value<std::string>(row, "found", "a string", where);
            if (point.found != "refine") throw Error(where + ": found is " + point.found + ", not refine");
            if (point.condition.empty()) throw Error(where + ": a point found by the refinement names its condition");
        }

        const CellSpec *spec = nullptr;
        try {
            spec = &find_state_edge(catalogue, point.cell, point.arc, point.output_edge);
        } catch (const Error &error) {
            throw Error(where + ": " + error.what());
        }

        Grid grid = range(*spec);
        check_value(point.slew_ps, grid.slew, "slew", "ps", where);
        check_value(point.load_ff, grid.load, "load", "fF", where);

        for (std::size_t j = 0; j < points.size(); ++j) {
            const ReviewPoint &other = points[j];
            if (other.cell == point.cell && other.arc == point.arc && other.output_edge == point.output_edge &&
                other.slew_ps == point.slew_ps && other.load_ff == point.load_ff &&
                (other.condition.empty() || point.condition.empty() || other.condition == point.condition))
                throw Error(where + ": the same point as row " + std::to_string(j + 1));
        }
        points.push_back(point);
    }
    return points;
}

void check_review_conditions(const std::vector<ReviewPoint> &points, const std::vector<std::string> &known,
                             const std::string &path) {
    for (const auto &point : points)
        if (!point.condition.empty() && std::find(known.begin(), known.end(), point.condition) == known.end())
            throw Error(path + ": " + point.name() + " names the condition " + point.condition +
                        ", which the conditions file does not hold");
}

std::vector<ReviewPoint> review_points_at(const std::vector<ReviewPoint> &points, const std::string &condition) {
    std::vector<ReviewPoint> out;
    for (const auto &point : points)
        if (point.condition.empty() || point.condition == condition) out.push_back(point);
    return out;
}

std::vector<ReviewPoint> review_points_of(const std::vector<ReviewPoint> &points, const std::string &cell) {
    std::vector<ReviewPoint> out;
    for (const auto &point : points)
        if (point.cell == cell) out.push_back(point);
    return out;
}

}  // namespace kw
