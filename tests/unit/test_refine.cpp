// ----------------------------------------------------------------------
// test_refine.cpp    Insertion rule of the grid refinement
// ----------------------------------------------------------------------
#include "fit/refine.hpp"

#include "catalogue/grids.hpp"

#include "common/error.hpp"
#include "common/project.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;

// slews 10, 100, 1000 and 10000 ps, loads 1, 10 and 100 fF: midpoints at 31.62, 316.2 and 3162 ps
// and at 3.162 and 31.62 fF
kw::GridRow made_up_row() {
    return {"fa_1", "A-COUT-B=0,CIN=1", "fall", {{10, 100, 1000, 10000}, {1, 10, 100}}, 0, 0};
}

double middle(double low, double high) { return std::sqrt(low * high); }

kw::PointError at(double slew_low, double slew_high, double load_low, double load_high, double ratio) {
    return {middle(slew_low, slew_high), middle(load_low, load_high), ratio};
}

kw::PointError review_at(double slew_ps, double load_ff, double ratio) { return {slew_ps, load_ff, ratio, true}; }

std::vector<double> values(const kw::Insertion &insertion, bool slew_axis) {
    std::vector<double> out;
    for (const auto &line : insertion.lines)
        if (line.slew_axis == slew_axis) out.push_back(line.value);
    return out;
}

kw::Insertion plan(const kw::GridRow &row, const std::vector<kw::PointError> &errors, int round = 1) {
    return kw::plan_insertion(row, errors, round, {}, {});
}

// ======================================================================
// Share of the bound
// ======================================================================

TEST(PlanInsertion, MidpointJustPastTheShareInsertsALineOnEachAxis) {
    auto insertion = plan(made_up_row(), {at(100, 1000, 1, 10, 0.81), at(10, 100, 10, 100, 0.3)});
    EXPECT_EQ(values(insertion, true), (std::vector<double>{middle(100, 1000)}));
    EXPECT_EQ(values(insertion, false), (std::vector<double>{middle(1, 10)}));
    EXPECT_DOUBLE_EQ(insertion.lines.front().cause.ratio, 0.81);
    EXPECT_TRUE(insertion.refused.empty());
}

TEST(PlanInsertion, MidpointAtTheShareInsertsNothing) {
    EXPECT_TRUE(plan(made_up_row(), {at(100, 1000, 1, 10, 0.80)}).lines.empty());
    EXPECT_TRUE(plan(made_up_row(), {at(100, 1000, 1, 10, 0.0)}).lines.empty());
}

TEST(PlanInsertion, TwoMissesInOneIntervalInsertOneLine) {
    auto insertion = plan(made_up_row(), {at(100, 1000, 1, 10, 0.9), at(100, 1000, 10, 100, 1.4)});
    EXPECT_EQ(values(insertion, true), (std::vector<double>{middle(100, 1000)}));
    EXPECT_EQ(values(insertion, false), (std::vector<double>{middle(1, 10), middle(10, 100)}));
    EXPECT_DOUBLE_EQ(insertion.lines.front().cause.ratio, 1.4);
}

TEST(PlanInsertion, MissesInEitherOrderGiveTheSameGrid) {
    kw::GridRow row = made_up_row();
    row.inserted_slews = 1;
    row.grid.slews_ps.insert(row.grid.slews_ps.begin() + 1, 31.6227766);
    std::vector<kw::PointError> errors{at(10, 31.6227766, 1, 10, 0.7), at(100, 1000, 10, 100, 0.95),
                                          at(1000, 10000, 1, 10, 2.1), at(31.6227766, 100, 10, 100, 0.95)};
    std::vector<kw::PointError> reversed(errors.rbegin(), errors.rend());
    kw::GridRow one = kw::apply_insertion(row, plan(row, errors));
    kw::GridRow other = kw::apply_insertion(row, plan(row, reversed));
    EXPECT_EQ(one.grid.slews_ps, other.grid.slews_ps);
    EXPECT_EQ(one.grid.loads_ff, other.grid.loads_ff);

    // three slew intervals ask and two lines are free: the worst two win, then the lower of equals
    EXPECT_EQ(one.inserted_slews, 3);
    EXPECT_EQ(one.grid.slews_ps, (std::vector<double>{10, 31.6227766, middle(31.6227766, 100), 100, 1000,
                                                      middle(1000, 10000), 10000}));
    EXPECT_EQ(one.grid.loads_ff, (std::vector<double>{1, middle(1, 10), 10, middle(10, 100), 100}));
    EXPECT_EQ(plan(row, errors).refused.size(), 1u);
}

// ======================================================================
// Lines an axis and rounds
// ======================================================================

TEST(PlanInsertion, FourthLineOnAnAxisIsRefusedWhileTheOtherAxisTakesLines) {
    kw::GridRow row{"fa_1", "A-COUT-B=0,CIN=1", "fall", {{10, 20, 40, 80, 1000}, {1, 10, 100}}, 3, 0};
    auto insertion = plan(row, {at(80, 1000, 10, 100, 1.5)}, 2);
    EXPECT_TRUE(values(insertion, true).empty());
    EXPECT_EQ(values(insertion, false), (std::vector<double>{middle(10, 100)}));
    ASSERT_EQ(insertion.refused.size(), 1u);
    expect_mentions(insertion.refused[0], {"slew line", "3 inserted lines"});

    // with two held, the third still goes in
    row.inserted_slews = 2;
    EXPECT_EQ(values(plan(row, {at(80, 1000, 10, 100, 1.5)}, 2), true), (std::vector<double>{middle(80, 1000)}));
}

TEST(PlanInsertion, ThirdRoundIsNotRun) {
    EXPECT_NO_THROW(plan(made_up_row(), {}, 2));
    expect_mentions(error_of([] { plan(made_up_row(), {at(100, 1000, 1, 10, 2)}, 3); }),
                    {"fa_1 A-COUT-B=0,CIN=1 output fall", "round 3", "2 rounds"});
    EXPECT_THROW(plan(made_up_row(), {}, 0), kw::Error);
}

TEST(ApplyInsertion, LinesGoInOrderAndAreCounted) {
    kw::GridRow row = made_up_row();
    kw::GridRow refined = kw::apply_insertion(row, plan(row, {at(1000, 10000, 10, 100, 1.1), at(10, 100, 1, 10, 0.9)}));
    EXPECT_EQ(refined.grid.slews_ps, (std::vector<double>{10, middle(10, 100), 100, 1000, middle(1000, 10000), 10000}));
    EXPECT_EQ(refined.grid.loads_ff, (std::vector<double>{1, middle(1, 10), 10, middle(10, 100), 100}));
    EXPECT_EQ(refined.inserted_slews, 2);
    EXPECT_EQ(refined.inserted_loads, 2);
}

// ======================================================================
// Watched fixed point (DR4)
// ======================================================================

TEST(PlanInsertion, LineNearAWatchedFixedValueIsRefusedAndTakesNoPlace) {
    kw::GridRow row = made_up_row();
    double line = middle(10, 100);
    auto near = kw::plan_insertion(row, {at(10, 100, 1, 10, 1.2)}, 1, {line * 1.019}, {});
    EXPECT_TRUE(values(near, true).empty());
    EXPECT_EQ(values(near, false).size(), 1u);
    ASSERT_EQ(near.refused.size(), 1u);
    expect_mentions(near.refused[0], {"DR4"});

    auto clear = kw::plan_insertion(row, {at(10, 100, 1, 10, 1.2)}, 1, {line * 1.021}, {middle(1, 10) / 1.021});
    EXPECT_EQ(values(clear, true), (std::vector<double>{line}));
    EXPECT_EQ(values(clear, false).size(), 1u);

    auto load_near = kw::plan_insertion(row, {at(10, 100, 1, 10, 1.2)}, 1, {}, {middle(1, 10) / 1.019});
    EXPECT_TRUE(values(load_near, false).empty());
}

// ======================================================================
// Garbled errors
// ======================================================================

TEST(PlanInsertion, PointOffTheMidpointsOrRatioNotFiniteThrows) {
    expect_mentions(error_of([] { plan(made_up_row(), {{50, middle(1, 10), 2}}); }), {"slew 50", "not the middle"});
    expect_mentions(error_of([] { plan(made_up_row(), {{middle(10, 100), 5, 2}}); }), {"load 5", "not the middle"});
    EXPECT_THROW(plan(made_up_row(), {at(10, 100, 1, 10, std::nan(""))}), kw::Error);
    EXPECT_THROW(plan(made_up_row(), {at(10, 100, 1, 10, -0.1)}), kw::Error);
}

// ======================================================================
// Review points listed by hand
// ======================================================================

TEST(PlanInsertion, ReviewPointJustPastTheShareAsksForTheMiddlesOfItsIntervals) {
    auto insertion = plan(made_up_row(), {review_at(700, 4, 0.81)});
    EXPECT_EQ(values(insertion, true), (std::vector<double>{middle(100, 1000)}));
    EXPECT_EQ(values(insertion, false), (std::vector<double>{middle(1, 10)}));
    EXPECT_TRUE(insertion.lines.front().cause.review);
    EXPECT_TRUE(plan(made_up_row(), {review_at(700, 4, 0.80)}).lines.empty());
}

TEST(PlanInsertion, ReviewPointOnALineAsksOnlyOnTheOtherAxis) {
    auto on_load = plan(made_up_row(), {review_at(700, 1, 1.9)});
    EXPECT_EQ(values(on_load, true), (std::vector<double>{middle(100, 1000)}));
    EXPECT_TRUE(values(on_load, false).empty());

    auto on_slew = plan(made_up_row(), {review_at(10000, 50, 1.9)});
    EXPECT_TRUE(values(on_slew, true).empty());
    EXPECT_EQ(values(on_slew, false), (std::vector<double>{middle(10, 100)}));
}

TEST(PlanInsertion, ReviewPointAndMidpointInOneIntervalAskForOneLineEitherOrder) {
    std::vector<kw::PointError> errors{at(100, 1000, 1, 10, 0.9), review_at(700, 1, 1.9)};
    std::vector<kw::PointError> reversed(errors.rbegin(), errors.rend());
    for (const auto &order : {errors, reversed}) {
        auto insertion = plan(made_up_row(), order);
        EXPECT_EQ(values(insertion, true), (std::vector<double>{middle(100, 1000)}));
        EXPECT_EQ(values(insertion, false), (std::vector<double>{middle(1, 10)}));
        ASSERT_EQ(insertion.lines.size(), 2u);
        EXPECT_TRUE(insertion.lines[0].cause.review);
        EXPECT_DOUBLE_EQ(insertion.lines[0].cause.ratio, 1.9);
        EXPECT_FALSE(insertion.lines[1].cause.review);
    }
}

TEST(PlanInsertion, ReviewPointOutsideTheGridOrOnATrainingPointThrows) {
    expect_mentions(error_of([] { plan(made_up_row(), {review_at(20000, 4, 2)}); }), {"slew 20000", "outside its grid"});
    expect_mentions(error_of([] { plan(made_up_row(), {review_at(700, 0.5, 2)}); }), {"load 0.5", "outside its grid"});
    expect_mentions(error_of([] { plan(made_up_row(), {review_at(1000, 10, 0.2)}); }), {"1000 ps", "training point"});
    EXPECT_THROW(plan(made_up_row(), {review_at(700, 4, std::nan(""))}), kw::Error);
}

kw::ReviewPoint listed(const std::string &arc, const std::string &output, const std::string &condition,
                       const std::string &found = "") {
    kw::ReviewPoint point;
    point.cell = "fa_1";
    point.arc = arc;
    point.output_edge = output;
    point.slew_ps = 1096.694;
    point.load_ff = 0.5;
    point.condition = condition;
    point.found = found;
    point.note = "made-up row";
    return point;
}

TEST(JudgedReviewPoints, RowsOfTheConditionAndOfEveryConditionOnlyListedByHand) {
    std::vector<kw::ReviewPoint> rows{
        listed("CIN-SUM-A=0,B=0", "fall", "tt"),        listed("CIN-SUM-A=0,B=0", "fall", ""),
        listed("CIN-SUM-A=0,B=0", "fall", "ss"),        listed("CIN-SUM-A=0,B=0", "fall", "tt", "refine"),
        listed("CIN-SUM-A=0,B=0", "rise", "tt"),        listed("CIN-SUM-A=1,B=1", "fall", "tt")};
    auto judged = kw::judged_review_points(rows, "tt", "fa_1", {"CIN-SUM-A=0,B=0"}, "fall");
    ASSERT_EQ(judged.size(), 2u);
    EXPECT_EQ(judged[0].condition, "tt");
    EXPECT_EQ(judged[1].condition, "");

    auto both = kw::judged_review_points(rows, "tt", "fa_1", {"CIN-SUM-A=1,B=1", "CIN-SUM-A=0,B=0"}, "fall");
    EXPECT_EQ(both.size(), 3u);
    EXPECT_TRUE(kw::judged_review_points(rows, "tt", "mux2i_1", {"CIN-SUM-A=0,B=0"}, "fall").empty());
}

// ======================================================================
// Committed refinement at tt
// ======================================================================

std::string committed_report() { return kw::read_file(std::string(KW_SOURCE_DIR) + "/reports/refine_tt.md"); }

kw::GridRow committed_row(const std::string &arc) {
    auto file = kw::read_grids(std::string(KW_SOURCE_DIR) + "/cells/grids/tt.toml", kw_test::project_catalogue(),
                               kw_test::kit_range);
    return file.row_of("fa_1", arc, false);
}

// fa_1 CIN to COUT (A high, B low), falling output: reports/refine_tt.md gives 2.526 of the bound at
// the base grid's midpoint 908.829 ps, 1.0255 fF. By hand, fa_1's base slews end at 550.6 and
// 1500 ps and its first loads are 0.5 and 2.1033 fF (6 and 5 lines, geometric over 10 to 1500 ps
// and 0.5 to 156.565 fF), so the lines go in at sqrt(550.6 x 1500) = 908.8 ps and
// sqrt(0.5 x 2.1033) = 1.0255 fF.
TEST(CommittedRefinement, InsertedLineOfFa1FollowsFromItsMidpointError) {
    const double ratio = 2.526, slew_line = std::sqrt(550.6 * 1500), load_line = std::sqrt(0.5 * 2.1033);
    EXPECT_GT(ratio, kw::refine_share);
    EXPECT_NEAR(slew_line, 908.8, 0.1);
    EXPECT_NEAR(load_line, 1.0255, 1e-4);

    std::string report = committed_report();
    EXPECT_NE(report.find("| fa_1 CIN-COUT-A=1,B=0 output fall | 1 | slew | 908.829 ps | midpoint | 908.829 | 1.0255 | 2.526 |"),
              std::string::npos);
    EXPECT_NE(report.find("| fa_1 CIN-COUT-A=1,B=0 output fall | 1 | load | 1.0255 fF | midpoint | 908.829 | 1.0255 | 2.526 |"),
              std::string::npos);

    kw::GridRow row = committed_row("CIN-COUT-A=1,B=0");
    auto has = [](const std::vector<double> &lines, double value, double within) {
        return std::any_of(lines.begin(), lines.end(), [&](double line) { return std::fabs(line - value) < within; });
    };
    EXPECT_TRUE(has(row.grid.slews_ps, slew_line, 0.1));
    EXPECT_TRUE(has(row.grid.loads_ff, load_line, 1e-4));
    EXPECT_GE(row.inserted_slews, 1);
    EXPECT_GE(row.inserted_loads, 1);
}

// fa_1 CIN to SUM (A and B low), falling output: reports/refine_tt.md gives 1.887 of the bound at the
// listed review point 1,096.69 ps, 0.5 fF and 1.233 at 1,096.69 ps, 4.3 fF. By hand, 1,096.69 ps lies
// between the base slews 550.6 and 1500 ps, 0.5 fF on the first load line and 4.3 fF between the
// loads 2.1033 and 8.8477 fF, so the lines go in at sqrt(550.6 x 1500) = 908.8 ps and
// sqrt(2.1033 x 8.8477) = 4.3139 fF, and no load line comes from the point on the line.
TEST(CommittedRefinement, InsertedLinesOfFa1FollowFromItsListedReviewPoints) {
    const double slew_line = std::sqrt(550.6 * 1500), load_line = std::sqrt(2.1033 * 8.8477);
    EXPECT_NEAR(slew_line, 908.8, 0.1);
    EXPECT_NEAR(load_line, 4.3139, 1e-4);

    std::string report = committed_report();
    EXPECT_NE(report.find("| fa_1 CIN-SUM-A=0,B=0 output fall | 1 | slew | 908.829 ps | review point | 1096.69 | 0.5 | 1.887 |"),
              std::string::npos);
    EXPECT_NE(report.find("| fa_1 CIN-SUM-A=0,B=0 output fall | 1 | load | 4.31387 fF | review point | 1096.69 | 4.3 | 1.233 |"),
              std::string::npos);

    kw::GridRow row = committed_row("CIN-SUM-A=0,B=0");
    EXPECT_EQ(row.inserted_slews, 1);
    EXPECT_EQ(row.inserted_loads, 1);
    ASSERT_EQ(row.grid.slews_ps.size(), 7u);
    ASSERT_EQ(row.grid.loads_ff.size(), 6u);
    EXPECT_NEAR(row.grid.slews_ps[5], slew_line, 0.1);
    EXPECT_NEAR(row.grid.loads_ff[2], load_line, 1e-4);
    EXPECT_DOUBLE_EQ(row.grid.loads_ff[0], 0.5);
}

// ======================================================================
// Review points of the refinement
// ======================================================================

kw::ReviewPoint refined_point(double slew_ps) {
    kw::ReviewPoint point;
    point.cell = "fa_1";
    point.arc = "A-COUT-B=0,CIN=1";
    point.output_edge = "fall";
    point.slew_ps = slew_ps;
    point.load_ff = std::sqrt(0.5 * 2.1033);
    point.note = "made-up refinement";
    return point;
}

const std::string hand_rows = "# review points\n\n[[point]]\ncell    = \"fa_1\"\narc     = \"CIN-SUM-A=1,B=1\"\n"
                              "output  = \"rise\"\nslew_ps = 904.35\nload_ff = 0.8188\nnote    = \"hand row\"\n";

TEST(RefinedPoints, SectionIsAddedThenReplacedAndOtherRowsKept) {
    std::string once = kw::with_refined_points(hand_rows, "tt", {refined_point(100), refined_point(200)}, "# head", "f");
    EXPECT_EQ(once.find(hand_rows), 0u);
    std::string other = kw::with_refined_points(once, "nokit_100C_1v60", {refined_point(300)}, "# other head", "f");
    std::string again = kw::with_refined_points(other, "tt", {refined_point(150)}, "# head", "f");

    EXPECT_NE(again.find("hand row"), std::string::npos);
    EXPECT_NE(again.find("# other head"), std::string::npos);
    EXPECT_NE(again.find("slew_ps   = 150\n"), std::string::npos);
    EXPECT_EQ(again.find("slew_ps   = 100\n"), std::string::npos);
    EXPECT_EQ(again.find("slew_ps   = 200\n"), std::string::npos);
    EXPECT_EQ(kw::with_refined_points(again, "tt", {refined_point(150)}, "# head", "f"), again);

    std::string path = ::testing::TempDir() + "refined_points.toml";
    kw::write_file(path, again);
    auto points = kw::read_review_points(path, kw_test::project_catalogue(), [](const kw::CellSpec &) {
        return kw::Grid{{10, 1500}, {0.5, 156.565}};
    });
    ASSERT_EQ(points.size(), 3u);
    EXPECT_TRUE(points[0].found.empty());
    EXPECT_EQ(points[1].condition, "nokit_100C_1v60");
    EXPECT_EQ(points[2].condition, "tt");
    EXPECT_EQ(points[2].found, "refine");
    EXPECT_EQ(points[2].load_ff, std::sqrt(0.5 * 2.1033));
}

TEST(RefinedPoints, SectionWithoutItsStartOrEndThrows) {
    std::string whole = kw::with_refined_points(hand_rows, "tt", {refined_point(100)}, "# head", "f");
    std::string start = "# ---- make refine CONDITION=tt";
    std::string cut_end = whole.substr(0, whole.find("# ---- end of"));
    expect_mentions(error_of([&] { kw::with_refined_points(cut_end, "tt", {}, "# head", "points.toml"); }),
                    {"points.toml", "tt", "a start and no end"});
    std::string cut_start = whole;
    cut_start.erase(cut_start.find(start), start.size());
    expect_mentions(error_of([&] { kw::with_refined_points(cut_start, "tt", {}, "# head", "points.toml"); }),
                    {"points.toml", "an end and no start"});
}

}  // namespace
