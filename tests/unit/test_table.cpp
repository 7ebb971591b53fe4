// ----------------------------------------------------------------------
// test_table.cpp    Bilinear lookup and grid point insertion
// ----------------------------------------------------------------------
#include "common/table.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include "support.hpp"

namespace {

using kw::Error;
using Function = std::function<double(double, double)>;

using kw_test::error_of;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

// Every entry differs and no cell is a plane, so the cross term of the bilinear form is exercised.
kw::Table sample_table() {
    kw::Table table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 50};
    table.values = {{1, 3, 8},
                    {2, 5, 11},
                    {4, 9, 20}};
    return table;
}

// ======================================================================
// Lookup
// ======================================================================

TEST(TableAt, GridPointsReturnEntries) {
    auto table = sample_table();
    EXPECT_EQ(table.at(1, 10), 1.0);
    EXPECT_EQ(table.at(2, 20), 5.0);
    EXPECT_EQ(table.at(4, 50), 20.0);
    EXPECT_EQ(table.at(4, 10), 4.0);
    EXPECT_EQ(table.at(1, 50), 8.0);
}

TEST(TableAt, OffGridInFirstAndLastIntervals) {
    auto table = sample_table();

    // t = 0.5, u = 0.2 over corners 1, 3, 2, 5
    EXPECT_NEAR(table.at(1.5, 12), 2.0, 1e-12);

    // t = 0.5, u = 2/3 over corners 5, 11, 9, 20
    EXPECT_NEAR(table.at(3, 40), 76.0 / 6.0, 1e-12);

    // first slew interval, last load interval: t = 0.25, u = 0.5 over 3, 8, 5, 11
    EXPECT_NEAR(table.at(1.25, 35), 6.125, 1e-12);

    // last slew interval, first load interval: t = 0.75, u = 0.5 over 2, 5, 4, 9
    EXPECT_NEAR(table.at(3.5, 15), 5.75, 1e-12);

    // on the last slew point, between loads
    EXPECT_NEAR(table.at(4, 15), 6.5, 1e-12);
}

TEST(TableAt, JustPastEachEnd) {
    auto table = sample_table();
    EXPECT_CONTAINS(error_of([&] { table.at(1 - 1e-9, 20); }), "index_1 (slew)");
    EXPECT_CONTAINS(error_of([&] { table.at(4 + 1e-9, 20); }), "index_1 (slew)");
    EXPECT_CONTAINS(error_of([&] { table.at(2, 10 - 1e-9); }), "index_2 (load)");
    EXPECT_CONTAINS(error_of([&] { table.at(2, 50 + 1e-9); }), "index_2 (load)");
    EXPECT_CONTAINS(error_of([&] { table.at(std::nan(""), 20); }), "index_1 (slew)");

    // inside the relative edge tolerance
    EXPECT_NEAR(table.at(4 * (1 + 1e-13), 50 * (1 + 1e-13)), 20.0, 1e-9);
    EXPECT_NEAR(table.at(1 * (1 - 1e-13), 10 * (1 - 1e-13)), 1.0, 1e-9);
}

TEST(TableAt, GarbledTables) {
    auto short_rows = sample_table();
    short_rows.values.pop_back();
    EXPECT_CONTAINS(error_of([&] { short_rows.at(2, 20); }), "2 rows for 3 points of index_1");

    auto short_row = sample_table();
    short_row.values[1].pop_back();
    EXPECT_CONTAINS(error_of([&] { short_row.at(2, 20); }), "row 2 holds 2 values for 3 points of index_2");

    auto descending = sample_table();
    std::swap(descending.index_2[0], descending.index_2[1]);
    EXPECT_CONTAINS(error_of([&] { descending.at(2, 20); }), "index_2 is not ascending at point 2");

    kw::Table empty;
    EXPECT_CONTAINS(error_of([&] { empty.at(0, 0); }), "index_1 holds 0 points");
}

// ======================================================================
// Refinement
// ======================================================================

Function bilinear = [](double x, double y) { return 1 + 2 * x + 3 * y + 4 * x * y; };
Function slew_hinge = [](double x, double) { return std::max(0.0, x - 2); };
Function load_hinge = [](double, double y) { return std::max(0.0, y - 2); };

TEST(RefineGrid, BilinearNeedsNothing) {
    auto result = kw::refine_grid({bilinear}, {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}, 1e-9, 1e-12, 4);
    EXPECT_EQ(result.inserted_1, 0);
    EXPECT_EQ(result.inserted_2, 0);
    EXPECT_EQ(result.index_1, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(result.index_2, (std::vector<double>{0.001, 0.01, 0.1}));
}

// The bend at 2 lies in [1, 16]: the geometric midpoints 4 and then 2 are inserted there only.
TEST(RefineGrid, BendInOneSlewInterval) {
    for (const auto &fs : {std::vector<Function>{slew_hinge, bilinear}, std::vector<Function>{bilinear, slew_hinge}}) {
        auto result = kw::refine_grid(fs, {1, 16, 64}, {0.5, 2}, 0, 1e-6, 2);
        EXPECT_EQ(result.inserted_1, 2);
        EXPECT_EQ(result.inserted_2, 0);
        EXPECT_EQ(result.index_1, (std::vector<double>{1, 2, 4, 16, 64}));
        EXPECT_EQ(result.index_2, (std::vector<double>{0.5, 2}));
    }
}

TEST(RefineGrid, BendInOneLoadInterval) {
    auto result = kw::refine_grid({load_hinge}, {0.5, 2}, {1, 16, 64}, 0, 1e-6, 2);
    EXPECT_EQ(result.inserted_1, 0);
    EXPECT_EQ(result.inserted_2, 2);
    EXPECT_EQ(result.index_1, (std::vector<double>{0.5, 2}));
    EXPECT_EQ(result.index_2, (std::vector<double>{1, 2, 4, 16, 64}));
}

TEST(RefineGrid, OneInsertionPastTheLimit) {
    std::string message = error_of([] { kw::refine_grid({slew_hinge}, {1, 16, 64}, {0.5, 2}, 0, 1e-6, 1); });
    EXPECT_CONTAINS(message, "slew interval [1, 4]");

    message = error_of([] { kw::refine_grid({load_hinge}, {0.5, 2}, {1, 16, 64}, 0, 1e-6, 1); });
    EXPECT_CONTAINS(message, "load interval [1, 4]");
}

// x squared on [0, 1] departs from its chord by 1/4 at the cell centre, more than the 20/81 at the line samples.
TEST(RefineGrid, AbsoluteLimitDecides) {
    Function square = [](double x, double) { return x * x; };
    double worst = 0.25;

    auto above = kw::refine_grid({square}, {0, 1}, {1, 2}, 0, worst * (1 + 1e-9), 3);
    EXPECT_EQ(above.inserted_1, 0);

    auto below = kw::refine_grid({square}, {0, 1}, {1, 2}, 0, worst * (1 - 1e-9), 3);
    EXPECT_EQ(below.inserted_1, 1);
    EXPECT_EQ(below.inserted_2, 0);
    EXPECT_EQ(below.index_1, (std::vector<double>{0, 0.5, 1}));
}

// x squared plus one on [0, 1] departs from its chord by at most 20/97 of itself, at the sample 4/9.
TEST(RefineGrid, RelativeLimitDecides) {
    Function square = [](double x, double) { return x * x + 1; };
    double worst = 20.0 / 97.0;

    auto above = kw::refine_grid({square}, {0, 1}, {1, 2}, worst * (1 + 1e-9), 0, 3);
    EXPECT_EQ(above.inserted_1, 0);

    auto below = kw::refine_grid({square}, {0, 1}, {1, 2}, worst * (1 - 1e-9), 0, 3);
    EXPECT_EQ(below.inserted_1, 1);
    EXPECT_EQ(below.index_1, (std::vector<double>{0, 0.5, 1}));

    // the larger of the two limits applies
    auto either = kw::refine_grid({square}, {0, 1}, {1, 2}, worst * (1 + 1e-9), 20.0 / 81.0 * (1 - 1e-9), 3);
    EXPECT_EQ(either.inserted_1, 0);
}

// The step at 0.3 is chased through 0.5, 0.25, 0.353553, 0.297302 and 0.32421.
TEST(RefineGrid, StepCannotBeMet) {
    Function step = [](double x, double) { return x < 0.3 ? 0.0 : 1.0; };
    std::string message = error_of([&] { kw::refine_grid({step}, {0, 1}, {1, 2}, 0, 0.01, 5); });
    EXPECT_CONTAINS(message, "slew interval [0.297302, 0.32421]");
    EXPECT_CONTAINS(message, "limit 5");
}

// ----------------------------------------------------------------------
// Cell interiors
// ----------------------------------------------------------------------

// worst error the line check sees: eight samples per interval along grid lines and midlines of the other index
double worst_on_lines(const Function &f, const std::vector<double> &index_1, const std::vector<double> &index_2) {
    double worst = 0;
    for (bool first : {true, false}) {
        const auto &index = first ? index_1 : index_2;
        const auto &other = first ? index_2 : index_1;
        auto at = [&](double position, double line) { return first ? f(position, line) : f(line, position); };

        std::vector<double> lines = other;
        for (size_t j = 0; j + 1 < other.size(); ++j) lines.push_back(0.5 * (other[j] + other[j + 1]));

        for (double line : lines) {
            for (size_t i = 0; i + 1 < index.size(); ++i) {
                for (int k = 1; k <= 8; ++k) {
                    double w = k / 9.0;
                    double chord = (1 - w) * at(index[i], line) + w * at(index[i + 1], line);
                    worst = std::max(worst, std::fabs(chord - at(index[i] + w * (index[i + 1] - index[i]), line)));
                }
            }
        }
    }
    return worst;
}

// worst error of the written table at the centre of every cell
double worst_at_centres(const Function &f, const std::vector<double> &index_1, const std::vector<double> &index_2) {
    kw::Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    for (double x : index_1) {
        table.values.emplace_back();
        for (double y : index_2) table.values.back().push_back(f(x, y));
    }

    auto centre = [](double low, double high) { return low > 0 ? std::sqrt(low * high) : 0.5 * (low + high); };
    double worst = 0;
    for (size_t i = 0; i + 1 < index_1.size(); ++i) {
        for (size_t j = 0; j + 1 < index_2.size(); ++j) {
            double x = centre(index_1[i], index_1[i + 1]);
            double y = centre(index_2[j], index_2[j + 1]);
            worst = std::max(worst, std::fabs(table.at(x, y) - f(x, y)));
        }
    }
    return worst;
}

// bilinear surface plus a pyramid of half-width 0.05, narrower than the gap between the line samples 4/9 and 5/9
Function bumped(double x0, double y0, double height) {
    return [=](double x, double y) {
        return bilinear(x, y) + height * std::max(0.0, 1 - (std::fabs(x - x0) + std::fabs(y - y0)) / 0.05);
    };
}

// The kink of |x - y| runs corner to corner through the diagonal cells and meets every midline between two samples.
TEST(RefineGrid, DiagonalKinkCaughtAtCellCentres) {
    Function kink = [](double x, double y) { return std::fabs(x - y); };
    std::vector<double> grid = {0, 1, 2};
    double limit = 0.47;

    // 4/9 along the lines, 1/2 and 0.485 at the centres
    EXPECT_LE(worst_on_lines(kink, grid, grid), limit);
    EXPECT_GT(worst_at_centres(kink, grid, grid), limit);

    auto result = kw::refine_grid({kink}, grid, grid, 0, limit, 4);
    EXPECT_EQ(result.inserted_1, 2);
    EXPECT_EQ(result.inserted_2, 2);
    EXPECT_LE(worst_at_centres(kink, result.index_1, result.index_2), limit);
}

TEST(RefineGrid, CentreLimitDecides) {
    Function bump = bumped(0.5, 0.5, 0.1);
    EXPECT_LT(worst_on_lines(bump, {0, 1}, {0, 1}), 1e-12);

    auto above = kw::refine_grid({bump}, {0, 1}, {0, 1}, 0, 0.1 * (1 + 1e-9), 3);
    EXPECT_EQ(above.inserted_1, 0);
    EXPECT_EQ(above.inserted_2, 0);

    // only the centre is off, so a split of either index alone leaves the same error and both are split
    auto below = kw::refine_grid({bump}, {0, 1}, {0, 1}, 0, 0.1 * (1 - 1e-9), 3);
    EXPECT_EQ(below.index_1, (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(below.index_2, (std::vector<double>{0, 0.5, 1}));
}

// The centre of the slew interval [1, 2] is geometric.
TEST(RefineGrid, CentreInsertionPastTheLimit) {
    Function bump = bumped(std::sqrt(2.0), 0.5, 0.1);
    EXPECT_LE(worst_on_lines(bump, {0, 1, 2}, {0, 1}), 0.05);

    std::string message = error_of([&] { kw::refine_grid({bump}, {0, 1, 2}, {0, 1}, 0, 0.05, 0); });
    kw_test::expect_mentions(message, {"slew interval [1, 2]", "after 0 inserted points (limit 0)"});
}

TEST(RefineGrid, GarbledInputs) {
    EXPECT_CONTAINS(error_of([] { kw::refine_grid({bilinear}, {1}, {1, 2}, 0, 0.01, 3); }),
                    "slew index holds 1 points");
    EXPECT_CONTAINS(error_of([] { kw::refine_grid({bilinear}, {1, 2}, {2, 1}, 0, 0.01, 3); }),
                    "load index is not ascending");
    EXPECT_CONTAINS(error_of([] { kw::refine_grid({bilinear}, {1, 2}, {1, 2}, -1, 0.01, 3); }),
                    "limits must be finite and not negative");
    EXPECT_CONTAINS(error_of([] { kw::refine_grid({bilinear}, {1, 2}, {1, 2}, 0, 0.01, -1); }),
                    "max_inserted is negative");
    EXPECT_CONTAINS(error_of([] { kw::refine_grid({Function()}, {1, 2}, {1, 2}, 0, 0.01, 3); }),
                    "function 1 is empty");

    Function broken = [](double x, double) { return x > 1.5 ? std::numeric_limits<double>::quiet_NaN() : x; };
    EXPECT_CONTAINS(error_of([&] { kw::refine_grid({bilinear, broken}, {1, 2}, {1, 2}, 0, 0.01, 3); }),
                    "function 2 is not finite at slew 2, load 1");
}

}  // namespace
