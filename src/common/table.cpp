// ----------------------------------------------------------------------
// table.cpp    Bilinear table lookup and grid point insertion
// ----------------------------------------------------------------------
#include "common/table.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>

namespace kw {

namespace {

constexpr double edge_tolerance = 1e-12;
constexpr int    samples        = 8;

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string interval_text(double low, double high) {
    return "[" + number_text(low) + ", " + number_text(high) + "]";
}

void check_index(const std::vector<double> &index, const std::string &name, std::size_t least) {
    if (index.size() < least)
        throw Error(name + " holds " + std::to_string(index.size()) + " points, at least " +
                    std::to_string(least) + " are needed");
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) throw Error(name + " point " + std::to_string(i + 1) + " is not finite");
        if (i > 0 && !(index[i] > index[i - 1]))
            throw Error(name + " is not ascending at point " + std::to_string(i + 1) + " (" +
                        number_text(index[i - 1]) + " then " + number_text(index[i]) + ")");
    }
}

// interval holding x and the weight of its upper end; x is clamped within the edge tolerance
std::pair<std::size_t, double> locate(const std::vector<double> &index, double x, const char *name) {
    double low = index.front();
    double high = index.back();
    double tolerance = edge_tolerance * std::max(std::fabs(low), std::fabs(high));
    if (!(x >= low - tolerance && x <= high + tolerance))
        throw Error("table lookup: " + std::string(name) + " " + number_text(x) + " is outside " +
                    interval_text(low, high));
    if (index.size() == 1) return {0, 0.0};

    x = std::clamp(x, low, high);
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin());
    std::size_t i = std::min(upper, index.size() - 1) - 1;
    double weight = (x - index[i]) / (index[i + 1] - index[i]);
    return {i, weight};
}

// blend written so that a weight of exactly 0 or 1 returns the end itself
double blend(double low, double high, double weight) { return (1 - weight) * low + weight * high; }

double split_point(double low, double high) {
    if (low <= 0) return 0.5 * (low + high);
    return std::sqrt(low * high);
}

// a quarter, half and three quarters of the way, spaced as split_point spaces them
std::array<double, 3> interior_points(double low, double high) {
    double centre = split_point(low, high);
    if (low <= 0) return {0.5 * (low + centre), centre, 0.5 * (centre + high)};
    return {std::sqrt(low * centre), centre, std::sqrt(centre * high)};
}

struct CellSplit {
    bool slew = false;
    bool load = false;
};

// ======================================================================
// Refinement
// ======================================================================

class Refiner {
public:
    Refiner(const std::vector<std::function<double(double, double)>> &fs, double rel, double abs)
        : fs_(fs), rel_(rel), abs_(abs) {}

    // Each interval is judged along lines of the other index only, so that curvature in one index
    // never inserts points in the other.
    bool interval_fails(bool first_index, double low, double high, const std::vector<double> &other) const {
        for (double line : lines(other)) {
            for (std::size_t f = 0; f < fs_.size(); ++f) {
                double at_low = value(f, first_index, low, line);
                double at_high = value(f, first_index, high, line);
                for (int k = 1; k <= samples; ++k) {
                    double weight = static_cast<double>(k) / (samples + 1);
                    double position = low + weight * (high - low);
                    double exact = value(f, first_index, position, line);
                    double error = std::fabs(blend(at_low, at_high, weight) - exact);
                    if (error > std::max(rel_ * std::fabs(exact), abs_)) return true;
                }
            }
        }
        return false;
    }

    // The four-corner value is checked at the 3 by 3 interior points of the cell. A failing cell is split in one
    // index when a split there alone would leave at most half the error left by a split in the other, and in both
    // otherwise, so curvature in one index alone, which a split of the other cannot reduce, still splits its own.
    CellSplit cell_split(double slew_low, double slew_high, double load_low, double load_high) const {
        auto slews = interior_points(slew_low, slew_high);
        auto loads = interior_points(load_low, load_high);
        bool fails = false;

        // worst error left were a point inserted at each interior slew, or at each interior load
        double left_by_slew = 0;
        double left_by_load = 0;

        for (std::size_t f = 0; f < fs_.size(); ++f) {
            double low_low = value_at(f, slew_low, load_low);
            double low_high = value_at(f, slew_low, load_high);
            double high_low = value_at(f, slew_high, load_low);
            double high_high = value_at(f, slew_high, load_high);

            // cell edges
            std::array<double, 3> on_load_low, on_load_high, on_slew_low, on_slew_high;
            for (std::size_t k = 0; k < 3; ++k) {
                on_load_low[k] = value_at(f, slews[k], load_low);
                on_load_high[k] = value_at(f, slews[k], load_high);
                on_slew_low[k] = value_at(f, slew_low, loads[k]);
                on_slew_high[k] = value_at(f, slew_high, loads[k]);
            }

            for (std::size_t a = 0; a < 3; ++a) {
                double t = (slews[a] - slew_low) / (slew_high - slew_low);
                for (std::size_t b = 0; b < 3; ++b) {
                    double u = (loads[b] - load_low) / (load_high - load_low);
                    double exact = value_at(f, slews[a], loads[b]);
                    double bilinear = blend(blend(low_low, low_high, u), blend(high_low, high_high, u), t);
                    if (std::fabs(bilinear - exact) > std::max(rel_ * std::fabs(exact), abs_)) fails = true;
                    left_by_slew = std::max(left_by_slew, std::fabs(blend(on_load_low[a], on_load_high[a], u) - exact));
                    left_by_load = std::max(left_by_load, std::fabs(blend(on_slew_low[b], on_slew_high[b], t) - exact));
                }
            }
        }

        if (!fails) return {};
        if (left_by_slew <= 0.5 * left_by_load) return {true, false};
        if (left_by_load <= 0.5 * left_by_slew) return {false, true};
        return {true, true};
    }

private:
    // grid points of the other index and the midpoints between them
    static std::vector<double> lines(const std::vector<double> &other) {
        std::vector<double> result;
        for (std::size_t j = 0; j < other.size(); ++j) {
            if (j > 0) result.push_back(0.5 * (other[j - 1] + other[j]));
            result.push_back(other[j]);
        }
        return result;
    }

    double value(std::size_t f, bool first_index, double position, double line) const {
        return first_index ? value_at(f, position, line) : value_at(f, line, position);
    }

    double value_at(std::size_t f, double slew, double load) const {
        double result = fs_[f](slew, load);
        if (!std::isfinite(result))
            throw Error("refine_grid: function " + std::to_string(f + 1) + " is not finite at slew " +
                        number_text(slew) + ", load " + number_text(load));
        return result;
    }

    const std::vector<std::function<double(double, double)>> &fs_;
    double rel_;
    double abs_;
};

std::vector<std::size_t> failing(const Refiner &refiner, bool first_index, const std::vector<double> &index,
                                 const std::vector<double> &other) {
    std::vector<std::size_t> result;
    for (std::size_t i = 0; i + 1 < index.size(); ++i)
        if (refiner.interval_fails(first_index, index[i], index[i + 1], other)) result.push_back(i);
    return result;
}

void split(std::vector<double> &index, std::vector<std::size_t> intervals, int &inserted, int max_inserted,
           const char *name) {
    std::sort(intervals.begin(), intervals.end());
    intervals.erase(std::unique(intervals.begin(), intervals.end()), intervals.end());

    std::vector<double> points;
    for (std::size_t i : intervals) {
        double low = index[i];
        double high = index[i + 1];
        if (inserted + 1 > max_inserted)
            throw Error("refine_grid: " + std::string(name) + " interval " + interval_text(low, high) +
                        " still fails after " + std::to_string(inserted) + " inserted points (limit " +
                        std::to_string(max_inserted) + ")");
        double middle = split_point(low, high);
        if (!(middle > low && middle < high))
            throw Error("refine_grid: " + std::string(name) + " interval " + interval_text(low, high) +
                        " is too narrow to split");
        points.push_back(middle);
        ++inserted;
    }
    index.insert(index.end(), points.begin(), points.end());
    std::sort(index.begin(), index.end());
}

}  // namespace

// ======================================================================
// Lookup
// ======================================================================

double Table::at(double x1, double x2) const {
    check_index(index_1, "table index_1", 1);
    check_index(index_2, "table index_2", 1);
    if (values.size() != index_1.size())
        throw Error("table holds " + std::to_string(values.size()) + " rows for " + std::to_string(index_1.size()) +
                    " points of index_1");
    for (std::size_t i = 0; i < values.size(); ++i)
        if (values[i].size() != index_2.size())
            throw Error("table row " + std::to_string(i + 1) + " holds " + std::to_string(values[i].size()) +
                        " values for " + std::to_string(index_2.size()) + " points of index_2");

    auto [i, t] = locate(index_1, x1, "index_1 (slew)");
    auto [j, u] = locate(index_2, x2, "index_2 (load)");
    std::size_t i_next = std::min(i + 1, index_1.size() - 1);
    std::size_t j_next = std::min(j + 1, index_2.size() - 1);

    double low = blend(values[i][j], values[i][j_next], u);
    double high = blend(values[i_next][j], values[i_next][j_next], u);
    return blend(low, high, t);
}

Refinement refine_grid(const std::vector<std::function<double(double, double)>> &fs, std::vector<double> index_1,
                       std::vector<double> index_2, double rel, double abs, int max_inserted) {
    check_index(index_1, "refine_grid: slew index", 2);
    check_index(index_2, "refine_grid: load index", 2);
    if (!(rel >= 0) || !(abs >= 0) || !std::isfinite(rel) || !std::isfinite(abs))
        throw Error("refine_grid: limits must be finite and not negative (rel " + number_text(rel) + ", abs " +
                    number_text(abs) + ")");
    if (max_inserted < 0) throw Error("refine_grid: max_inserted is negative (" + std::to_string(max_inserted) + ")");
    for (std::size_t f = 0; f < fs.size(); ++f)
        if (!fs[f]) throw Error("refine_grid: function " + std::to_string(f + 1) + " is empty");

    Refiner refiner(fs, rel, abs);
    Refinement result;

    // Both indices are judged on the grid as it stood at the start of the sweep.
    while (true) {
        auto slew_failures = failing(refiner, true, index_1, index_2);
        auto load_failures = failing(refiner, false, index_2, index_1);

        // cell interiors
        for (std::size_t i = 0; i + 1 < index_1.size(); ++i) {
            for (std::size_t j = 0; j + 1 < index_2.size(); ++j) {
                auto cell = refiner.cell_split(index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]);
                if (cell.slew) slew_failures.push_back(i);
                if (cell.load) load_failures.push_back(j);
            }
        }

        if (slew_failures.empty() && load_failures.empty()) break;
        split(index_1, slew_failures, result.inserted_1, max_inserted, "slew");
        split(index_2, load_failures, result.inserted_2, max_inserted, "load");
    }

    result.index_1 = std::move(index_1);
    result.index_2 = std::move(index_2);
    return result;
}

}  // namespace kw
