// ----------------------------------------------------------------------
// test_review_points.cpp    Committed review points and their runs
// ----------------------------------------------------------------------
#include "catalogue/review_points.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "fit/training.hpp"
#include "proofs/unseen.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::kit_like_range;
using kw_test::project_catalogue;

std::string review_case(const std::string &name) { return kw_test::case_file("review_points", name); }

std::vector<kw::ReviewPoint> review_file(const std::string &name) {
    return kw::read_review_points(review_case(name), project_catalogue(), kit_like_range);
}

std::string review_error(const std::string &name) {
    return error_of([&] { review_file(name); });
}

// ======================================================================
// Reader
// ======================================================================

TEST(ReadReviewPoints, RowsInFileOrder) {
    auto points = review_file("good.toml");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].name(), "fa_1 CIN-SUM-A=1,B=1 output rise at 904.35 ps, 0.8188 fF");
    EXPECT_TRUE(points[0].output_rise());
    EXPECT_DOUBLE_EQ(points[0].slew_ps, 904.35);
    EXPECT_DOUBLE_EQ(points[0].load_ff, 0.8188);
    EXPECT_EQ(points[0].note, "first case");
    EXPECT_EQ(points[1].cell, "a221oi_1");
    EXPECT_FALSE(points[1].output_rise());

    auto fa = kw::review_points_of(points, "fa_1");
    ASSERT_EQ(fa.size(), 1u);
    EXPECT_EQ(fa[0].arc, "CIN-SUM-A=1,B=1");
    EXPECT_TRUE(kw::review_points_of(points, "inv_1").empty());
}

TEST(ReadReviewPoints, CommittedFileReadsAgainstTheKitGrid) {
    auto points = kw::read_review_points(std::string(KW_SOURCE_DIR) + "/cells/review_points.toml", project_catalogue(),
                                         kw_test::kit_range);
    std::vector<std::string> hand;
    for (const auto &point : points) {
        if (!point.found.empty()) {
            EXPECT_EQ(point.found, "refine");
            EXPECT_FALSE(point.condition.empty()) << point.name();
            continue;
        }
        hand.push_back(point.cell + " " + point.arc + " " + point.output_edge + " " + point.condition);
    }
    EXPECT_EQ(hand, (std::vector<std::string>{"fa_1 CIN-SUM-A=1,B=1 rise ", "fa_1 CIN-SUM-A=1,B=1 rise ",
                                              "fa_1 CIN-SUM-A=0,B=0 fall tt", "fa_1 CIN-SUM-A=0,B=0 fall tt",
                                              "fa_1 CIN-SUM-A=0,B=0 fall tt"}));
}

TEST(ReadReviewPoints, RowsOfTheRefinementStandAtTheirConditionAlone) {
    auto points = review_file("refine_rows.toml");
    ASSERT_EQ(points.size(), 3u);
    EXPECT_TRUE(points[0].condition.empty());
    EXPECT_EQ(points[1].found, "refine");
    EXPECT_EQ(points[1].condition, "tt");

    auto tt = kw::review_points_at(points, "tt");
    ASSERT_EQ(tt.size(), 2u);
    EXPECT_EQ(tt[0].note, "hand row");
    EXPECT_EQ(tt[1].note, "refinement at tt");
    auto other = kw::review_points_at(points, "nokit_100C_1v60");
    ASSERT_EQ(other.size(), 2u);
    EXPECT_EQ(other[1].note, "refinement at another condition");
}

TEST(ReviewConditions, UnknownConditionOfARowThrows) {
    auto points = review_file("refine_rows.toml");
    EXPECT_NO_THROW(kw::check_review_conditions(points, {"tt", "nokit_100C_1v60"}, "refine_rows.toml"));
    expect_mentions(error_of([&] { kw::check_review_conditions(points, {"tt"}, "refine_rows.toml"); }),
                    {"refine_rows.toml", "nokit_100C_1v60", "908.8 ps"});
    expect_mentions(error_of([&] { kw::check_review_conditions(points, {"nokit_100C_1v60"}, "refine_rows.toml"); }),
                    {"condition tt"});
    EXPECT_NO_THROW(kw::check_review_conditions(review_file("good.toml"), {}, "good.toml"));
}

TEST(ReadReviewPoints, RefinementRowWithoutItsConditionOrOtherFinderThrows) {
    expect_mentions(review_error("found_without_condition.toml"), {"found_without_condition.toml", "row 1", "condition"});
    expect_mentions(review_error("found_other.toml"), {"found_other.toml", "row 1", "hand", "not refine"});
    expect_mentions(review_error("repeated_at_condition.toml"), {"repeated_at_condition.toml", "row 2", "row 1"});
}

TEST(ReadReviewPoints, FileWithoutRowsHoldsNone) { EXPECT_TRUE(review_file("empty.toml").empty()); }

TEST(ReadReviewPoints, EndsOfTheRangeAreInside) {
    auto points = review_file("ends.toml");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].slew_ps, 10);
    EXPECT_DOUBLE_EQ(points[1].load_ff, 156.565);
}

TEST(ReadReviewPoints, JustPastEachEndOfTheRangeThrows) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"slew_below.toml", "slew 9.99 ps lies outside the kit's range 10 to 1500 ps"},
        {"slew_above.toml", "slew 1500.01 ps lies outside the kit's range 10 to 1500 ps"},
        {"load_below.toml", "load 0.499 fF lies outside the kit's range 0.5 to 156.565 fF"},
        {"load_above.toml", "load 156.57 fF lies outside the kit's range 0.5 to 156.565 fF"}};
    for (const auto &[name, fragment] : cases) {
        SCOPED_TRACE(name);
        expect_mentions(review_error(name), {name, "row 1 (fa_1 CIN-SUM-A=1,B=1 output rise)", fragment});
    }
}

TEST(ReadReviewPoints, SamePointOnAnotherStateEdgeIsNoRepeat) {
    EXPECT_EQ(review_file("same_point_other_edge.toml").size(), 3u);
}

TEST(ReadReviewPoints, BadRowsNameTheFileAndRow) {
    const std::vector<std::pair<std::string, std::vector<std::string>>> cases = {
        {"unknown_arc.toml", {"row 2 (fa_1 CIN-SUM-A=1,B=2 output rise)", "fa_1 has no arc CIN-SUM-A=1,B=2"}},
        {"unknown_cell.toml", {"row 1", "the catalogue has no cell nokit_1"}},
        {"bad_edge.toml", {"row 1", "output edge must be rise or fall"}},
        {"repeated.toml", {"row 3", "the same point as row 1"}},
        {"unknown_key.toml", {"row 2", "unknown key seed"}},
        {"stray_key.toml", {"unknown key note"}},
        {"wrong_type.toml", {"row 1", "slew_ps is not a number"}},
        {"missing_note.toml", {"row 2", "lacks note"}},
        {"empty_note.toml", {"row 1", "note is empty"}},
        {"slew_nan.toml", {"row 1", "slew nan is not a finite positive number"}},
        {"slew_zero.toml", {"row 1", "slew 0 is not a finite positive number"}},
        {"load_inf.toml", {"row 1", "load inf is not a finite positive number"}},
        {"load_negative.toml", {"row 1", "load -1 is not a finite positive number"}}};
    for (const auto &[name, fragments] : cases) {
        SCOPED_TRACE(name);
        std::string message = review_error(name);
        expect_mentions(message, {"tests/cases/review_points/" + name});
        expect_mentions(message, fragments);
    }
}

TEST(ReadReviewPoints, MissingOrGarbledFileThrows) {
    expect_mentions(review_error("absent.toml"), {"absent.toml", "no such file"});
    expect_mentions(review_error("garbled.toml"), {"garbled.toml", "line 10"});
}

// ======================================================================
// Fit
// ======================================================================

kw::Json measured_row(int id, const kw::Arc &arc, bool input_rise, double slew, double load, double delay,
                      kw::PointKind kind) {
    kw::BenchPoint point;
    point.id = id;
    point.arc = arc;
    point.input_rise = input_rise;
    point.slew_ps = slew;
    point.load_ff = load;
    point.kind = kind;
    kw::Json json = kw::point_json(point);
    json["output_edge"] = input_rise == arc.positive ? "rise" : "fall";
    json["delay_ps"] = delay;
    json["out_slew_ps"] = delay;
    return json;
}

// A review run of the same state-edge, given first and last, with values no training run has.
TEST(TrainingGroups, ReviewRunIsNotPassedToTheFit) {
    const kw::CellSpec &fa = kw::find_cell(project_catalogue(), "fa_1");
    kw::Arc arc;
    for (const auto &candidate : kw::enumerate_arcs(fa))
        if (candidate.id() == "CIN-SUM-A=1,B=1") arc = candidate;
    ASSERT_EQ(arc.id(), "CIN-SUM-A=1,B=1");

    for (bool review_first : {true, false}) {
        SCOPED_TRACE(review_first ? "review run first" : "review run last");
        kw::Json rows = kw::Json::array();
        kw::Json review = measured_row(99, arc, true, 904.35, 0.8188, 777, kw::PointKind::Review);
        if (review_first) rows.push_back(review);
        for (int i = 0; i < 4; ++i)
            rows.push_back(measured_row(i, arc, true, 10.0 * (i + 1), 1.0 + i, 20.0 + i, kw::PointKind::Training));
        rows.push_back(measured_row(4, arc, true, 50, 3, 90, kw::PointKind::Midpoint));
        rows.push_back(measured_row(5, arc, true, 70, 4, 95, kw::PointKind::Drawn));
        if (!review_first) rows.push_back(review);

        auto groups = kw::training_groups({{"points", rows}}, "points.json");
        ASSERT_EQ(groups.size(), 1u);
        EXPECT_EQ(groups[0].arc.id(), "CIN-SUM-A=1,B=1");
        EXPECT_TRUE(groups[0].output_rise);
        ASSERT_EQ(groups[0].points.size(), 4u);
        for (size_t i = 0; i < 4; ++i) {
            EXPECT_DOUBLE_EQ(groups[0].points[i].slew_ps, 10.0 * (i + 1));
            EXPECT_DOUBLE_EQ(groups[0].points[i].delay_ps, 20.0 + i);
        }
    }

    // a cell measured at review points alone gives the fit nothing
    kw::Json only = kw::Json::array({measured_row(0, arc, true, 904.35, 0.8188, 777, kw::PointKind::Review)});
    EXPECT_TRUE(kw::training_groups({{"points", only}}, "points.json").empty());
}

// fa_1 CIN to SUM with A = B = 1, the state-edge of the tests above
kw::Arc sum_arc() {
    for (const auto &candidate : kw::enumerate_arcs(kw::find_cell(project_catalogue(), "fa_1")))
        if (candidate.id() == "CIN-SUM-A=1,B=1") return candidate;
    throw kw::Error("no CIN-SUM-A=1,B=1");
}

std::vector<std::pair<double, double>> slews_and_loads(const kw::EdgePoints &group) {
    std::vector<std::pair<double, double>> out;
    for (const auto &point : group.points) out.emplace_back(point.slew_ps, point.load_ff);
    return out;
}

TEST(TrainingGroups, ScrambledRowsAreSortedBySlewThenLoad) {
    const kw::Arc arc = sum_arc();
    kw::Json rows = kw::Json::array();
    int id = 0;
    for (auto [slew, load] : std::vector<std::pair<double, double>>{{122, 9}, {10, 156}, {1500, 0.5}, {10, 0.5},
                                                                    {122, 0.5}, {1500, 9}})
        rows.push_back(measured_row(id++, arc, true, slew, load, slew + load, kw::PointKind::Training));

    auto groups = kw::training_groups({{"points", rows}}, "points.json");
    ASSERT_EQ(groups.size(), 1u);
    std::vector<std::pair<double, double>> sorted{{10, 0.5}, {10, 156}, {122, 0.5}, {122, 9}, {1500, 0.5}, {1500, 9}};
    EXPECT_EQ(slews_and_loads(groups[0]), sorted);
    for (const auto &point : groups[0].points) EXPECT_DOUBLE_EQ(point.delay_ps, point.slew_ps + point.load_ff);
}

TEST(TrainingGroups, EqualSlewsInEitherOrderSortByLoad) {
    const kw::Arc arc = sum_arc();
    kw::Json light = measured_row(0, arc, true, 35, 1.5, 40, kw::PointKind::Training);
    kw::Json heavy = measured_row(1, arc, true, 35, 12, 90, kw::PointKind::Training);
    for (bool heavy_first : {true, false}) {
        SCOPED_TRACE(heavy_first ? "heavy load first" : "light load first");
        kw::Json rows = heavy_first ? kw::Json::array({heavy, light}) : kw::Json::array({light, heavy});
        auto groups = kw::training_groups({{"points", rows}}, "points.json");
        ASSERT_EQ(groups.size(), 1u);
        ASSERT_EQ(groups[0].points.size(), 2u);
        EXPECT_DOUBLE_EQ(groups[0].points[0].load_ff, 1.5);
        EXPECT_DOUBLE_EQ(groups[0].points[0].delay_ps, 40);
        EXPECT_DOUBLE_EQ(groups[0].points[1].load_ff, 12);
        EXPECT_DOUBLE_EQ(groups[0].points[1].delay_ps, 90);
    }
}

TEST(PointGroups, MixedKindsFollowTheKindsList) {
    const kw::Arc arc = sum_arc();
    kw::Json rows = kw::Json::array({measured_row(0, arc, true, 300, 2, 50, kw::PointKind::Drawn),
                                     measured_row(1, arc, true, 100, 2, 50, kw::PointKind::Midpoint),
                                     measured_row(2, arc, true, 20, 2, 50, kw::PointKind::Drawn),
                                     measured_row(3, arc, true, 60, 2, 50, kw::PointKind::Midpoint)});
    auto slews = [&](const std::vector<std::string> &kinds) {
        auto groups = kw::point_groups({{"points", rows}}, "points.json", kinds);
        std::vector<double> out;
        if (groups.size() == 1)
            for (const auto &point : groups[0].points) out.push_back(point.slew_ps);
        return out;
    };
    EXPECT_EQ(slews({"midpoint", "drawn"}), (std::vector<double>{60, 100, 20, 300}));
    EXPECT_EQ(slews({"drawn", "midpoint"}), (std::vector<double>{20, 300, 60, 100}));
}

TEST(TrainingGroups, RowWithoutSlewThrows) {
    const kw::Arc arc = sum_arc();
    kw::Json rows = kw::Json::array({measured_row(0, arc, true, 10, 1, 20, kw::PointKind::Training),
                                     measured_row(1, arc, true, 35, 1, 30, kw::PointKind::Training)});
    rows[1].erase("slew_ps");
    expect_mentions(error_of([&] { kw::training_groups({{"points", rows}}, "points.json"); }),
                    {"points.json", "slew_ps"});
}

// ======================================================================
// Runs of the review points
// ======================================================================

class ReviewRuns : public ::testing::Test {
protected:
    void SetUp() override {
        for (const auto &arc : kw::enumerate_arcs(fa_))
            if (arc.id() == "CIN-SUM-A=1,B=1") arc_ = arc;
        review_ = review_file("good.toml");
        planned_ = kw::plan_review_points(fa_, kw::enumerate_arcs(fa_), kw::review_points_of(review_, "fa_1"), 0);
    }

    kw::Json measured(const std::vector<std::pair<double, double>> &review_runs) const {
        kw::Json rows = kw::Json::array();
        rows.push_back(measured_row(0, arc_, true, 100, 2, 30, kw::PointKind::Drawn));
        int id = 1;
        for (auto [slew, load] : review_runs)
            rows.push_back(measured_row(id++, arc_, true, slew, load, 30, kw::PointKind::Review));
        return {{"points", rows}};
    }

    const kw::CellSpec &fa_ = kw::find_cell(project_catalogue(), "fa_1");
    kw::Arc arc_;
    std::vector<kw::ReviewPoint> review_;
    std::vector<kw::BenchPoint> planned_;
};

TEST_F(ReviewRuns, RunsOfThePlannedPointsPass) {
    ASSERT_EQ(planned_.size(), 1u);
    EXPECT_NO_THROW(kw::check_review_runs(measured({{904.35, 0.8188}}), "points.json", planned_, "review.toml"));
}

TEST_F(ReviewRuns, PointNotRunThrows) {
    std::string message =
        error_of([&] { kw::check_review_runs(measured({}), "points.json", planned_, "review.toml"); });
    expect_mentions(message, {"points.json", "review.toml", "CIN-SUM-A=1,B=1 input rise at 904.35 ps, 0.8188 fF",
                              "was not run"});
}

TEST_F(ReviewRuns, RunNotPlannedThrows) {
    for (bool planned_first : {true, false}) {
        SCOPED_TRACE(planned_first ? "planned run first" : "planned run last");
        auto runs = planned_first ? std::vector<std::pair<double, double>>{{904.35, 0.8188}, {730.47, 0.5769}}
                                  : std::vector<std::pair<double, double>>{{730.47, 0.5769}, {904.35, 0.8188}};
        std::string message =
            error_of([&] { kw::check_review_runs(measured(runs), "points.json", planned_, "review.toml"); });
        expect_mentions(message, {"points.json", "review.toml", "730.47 ps, 0.5769 fF", "is not planned"});
    }

    // the planned point run twice
    std::string message = error_of([&] {
        kw::check_review_runs(measured({{904.35, 0.8188}, {904.35, 0.8188}}), "points.json", planned_, "review.toml");
    });
    expect_mentions(message, {"904.35 ps, 0.8188 fF", "is not planned"});
}

}  // namespace
