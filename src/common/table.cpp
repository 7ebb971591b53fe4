// ----------------------------------------------------------------------
// table.cpp    Bilinear table lookup and grid point insertion
// ----------------------------------------------------------------------
#include "common/table.hpp"

#include "common/error.hpp"

#include <algorithm>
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
        double slew = first_index ? position : line;
        double load = first_index ? line : position;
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

void split(std::vector<double> &index, const std::vector<std::size_t> &intervals, int &inserted, int max_inserted,
           const char *name) {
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
        if (slew_failures.empty() && load_failures.empty()) break;
        split(index_1, slew_failures, result.inserted_1, max_inserted, "slew");
        split(index_2, load_failures, result.inserted_2, max_inserted, "load");
    }

    result.index_1 = std::move(index_1);
    result.index_2 = std::move(index_2);
    return result;
}

}  // namespace kw
