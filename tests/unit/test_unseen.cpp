// ----------------------------------------------------------------------
// test_unseen.cpp    Unseen-point comparison of models and tables
// ----------------------------------------------------------------------
#include "proofs/unseen.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "liberty/writer.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw::Error;

using kw_test::error_of;
using kw_test::expect_mentions;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

// ======================================================================
// Error ratio
// ======================================================================

TEST(ErrorRatio, FloorOfTwoPicoseconds) {
    // 5 % of 10 ps is 0.5 ps, so the 2 ps floor holds
    EXPECT_GT(kw::error_ratio(12.01, 10), 1);
    EXPECT_LT(kw::error_ratio(11.99, 10), 1);
    EXPECT_GT(kw::error_ratio(7.99, 10), 1);
    EXPECT_LT(kw::error_ratio(8.01, 10), 1);
    EXPECT_NEAR(kw::error_ratio(12.01, 10), 2.01 / 2, 1e-12);
}

TEST(ErrorRatio, FivePercentAtOneHundredPicoseconds) {
    EXPECT_LT(kw::error_ratio(104.99, 100), 1);
    EXPECT_GT(kw::error_ratio(105.01, 100), 1);
    EXPECT_LT(kw::error_ratio(95.01, 100), 1);
    EXPECT_GT(kw::error_ratio(94.99, 100), 1);
    EXPECT_NEAR(kw::error_ratio(105.01, 100), 5.01 / 5, 1e-12);
}

TEST(ErrorRatio, BoundTakesTheSimulatedValue) {
    // 2.1 ps apart: the bound is 2 ps at a simulated 40 ps and 2.105 ps at a simulated 42.1 ps
    EXPECT_GT(kw::error_ratio(42.1, 40), 1);
    EXPECT_LT(kw::error_ratio(40, 42.1), 1);
}

// ======================================================================
// Worst
// ======================================================================

TEST(WorstTake, LargestGivenFirstOrLast) {
    kw::Worst first;
    first.take(3.0, "p1");
    first.take(1.0, "p2");
    first.take(2.0, "p3");
    EXPECT_EQ(first.value, 3.0);
    EXPECT_EQ(first.at, "p1");
    EXPECT_EQ(first.count, 3);

    kw::Worst last;
    last.take(1.0, "p1");
    last.take(2.0, "p2");
    last.take(3.0, "p3");
    EXPECT_EQ(last.value, 3.0);
    EXPECT_EQ(last.at, "p3");
    EXPECT_EQ(last.count, 3);
}

TEST(WorstTake, FirstRatioIsKeptEvenWhenZero) {
    kw::Worst worst;
    worst.take(0.0, "p1");
    EXPECT_EQ(worst.at, "p1");
    EXPECT_EQ(worst.count, 1);
}

TEST(WorstTake, NonFiniteRatioThrows) {
    kw::Worst worst;
    worst.take(0.5, "p1");
    std::string message = error_of([&] { worst.take(std::numeric_limits<double>::quiet_NaN(), "slew 10 ps"); });
    EXPECT_CONTAINS(message, "slew 10 ps");
    EXPECT_CONTAINS(message, "not finite");
    EXPECT_CONTAINS(error_of([&] { worst.take(std::numeric_limits<double>::infinity(), "p3"); }), "p3");
    EXPECT_EQ(worst.value, 0.5);
    EXPECT_EQ(worst.at, "p1");
}

// ======================================================================
// Unseen rows
// ======================================================================

using kw_test::made_up_spec;

kw::Arc state(bool s) {
    kw::Arc arc;
    arc.cell = "kwcase_pass";
    arc.related = "A";
    arc.output = "Y";
    arc.side = {{"S", s}};
    arc.positive = true;
    return arc;
}

// the two states of A to Y, S=1 the slower; the cell name is that of the arcs too
kw::FittedCell made_up_fit(const std::string &cell = "kwcase_pass") {
    kw::FittedCell fitted;
    fitted.cell = cell;
    for (bool s : {false, true}) {
        kw::FittedEdge edge;
        edge.arc = state(s);
        edge.arc.cell = cell;
        edge.input_rise = true;
        edge.output_rise = true;
        edge.model = s ? kw_test::one_stage_model(7.0, 6.0) : kw_test::one_stage_model(4.0, 3.0);
        fitted.edges.push_back(edge);
    }
    fitted.pins["A"] = {2.0, 1.9};
    fitted.pins["S"] = {1.5, 1.6};
    return fitted;
}

// Planar written tables in ns of ns and pF, so bilinear lookup returns them exactly off the grid.
double table_delay(double s, double c) { return 0.012 + 0.21 * s + 6.3 * c; }
double table_slew(double s, double c) { return 0.018 + 0.34 * s + 9.1 * c; }

class UnseenRows : public ::testing::Test {
protected:
    void SetUp() override {
        kw::CellView view;
        view.name = made_up_spec().full_name();
        view.area = 5.0;
        view.inputs = {{"A", 0.002, 0.0019}, {"S", 0.0015, 0.0016}};
        kw::OutputPin output;
        output.name = "Y";
        output.function = "(A&S)|(A&!S)";
        output.max_capacitance = 0.2;
        kw::TimingGroup group;
        group.related = "A";
        group.sense = "positive_unate";
        group.cell_rise = table_delay;
        group.cell_fall = [](double s, double c) { return table_delay(s, c) + 0.003; };
        group.rise_transition = table_slew;
        group.fall_transition = [](double s, double c) { return table_slew(s, c) + 0.004; };
        output.timing = {group};
        view.outputs = {output};
        written_ = kw_test::written_library(scratch_.path("written.lib"), {view});
    }

    // One row per state at each point, as run_measure writes them. At even points S=1 is the
    // slower state and at odd points S=0. The slower run equals the written table, and the
    // faster run lies 30 percent below it, past the bound at every point.
    kw::Json measured(bool slower_first) const {
        kw::Json rows = kw::Json::array();
        int id = 0;
        for (size_t i = 0; i < points_.size(); ++i) {
            bool slower_s = i % 2 == 0;
            auto [slew, load] = points_[i];
            for (int order = 0; order < 2; ++order) {
                bool slower = (order == 0) == slower_first;
                bool s = slower ? slower_s : !slower_s;
                rows.push_back(row(id++, s, slew, load, simulated_delay(i, s), simulated_slew(i, s),
                                   i < 4 ? kw::PointKind::Midpoint : kw::PointKind::Drawn));
            }
        }

        // a training row of one state alone, which the comparison must pass over
        rows.push_back(row(id++, true, 15, 2, 500, 500, kw::PointKind::Training));
        return {{"cell", "kwcase_pass"}, {"condition", "typical"}, {"points", rows}, {"charges", kw::Json::array()}};
    }

    double simulated_delay(size_t i, bool s) const {
        auto [slew, load] = points_[i];
        return 1000 * table_delay(slew / 1000, load / 1000) * ((i % 2 == 0) == s ? 1 : 0.7);
    }

    double simulated_slew(size_t i, bool s) const {
        auto [slew, load] = points_[i];
        return 1000 * table_slew(slew / 1000, load / 1000) * ((i % 2 == 0) == s ? 1 : 0.7);
    }

    static kw::Json row(int id, bool s, double slew, double load, double delay, double out_slew, kw::PointKind kind) {
        kw::BenchPoint point;
        point.id = id;
        point.arc = state(s);
        point.input_rise = true;
        point.slew_ps = slew;
        point.load_ff = load;
        point.kind = kind;
        kw::Json json = kw::point_json(point);
        json["output_edge"] = "rise";
        json["delay_ps"] = delay;
        json["out_slew_ps"] = out_slew;
        return json;
    }

    // worst ratio of one state's model over its own runs
    double own_worst(const kw::FittedCell &fitted, bool s, bool delay) const {
        const kw::EdgeModel &model = fitted.edges[s ? 1 : 0].model;
        double worst = 0;
        for (size_t i = 0; i < points_.size(); ++i) {
            auto [slew, load] = points_[i];
            double ratio = delay ? kw::error_ratio(model.delay(slew, load), simulated_delay(i, s))
                                 : kw::error_ratio(model.slew(slew, load), simulated_slew(i, s));
            worst = std::max(worst, ratio);
        }
        return worst;
    }

    kw_test::Scratch scratch_{"unseen"};
    kw::LibHeader header_ = kw_test::tt_like_header();
    std::shared_ptr<kw::LibGroup> written_;
    std::vector<std::pair<double, double>> points_ = {{23, 1.2}, {71, 6.5}, {260, 31}, {1120, 140},
                                                      {44, 170}, {900, 2.7}};
};

TEST_F(UnseenRows, TableTakesTheSlowerStateGivenFirstOrLast) {
    for (bool slower_first : {true, false}) {
        SCOPED_TRACE(slower_first ? "slower first" : "slower last");
        auto rows = kw::unseen_rows("kwcase_pass", made_up_spec(), measured(slower_first), made_up_fit(), *written_,
                                    header_, "points.json");
        ASSERT_EQ(rows.size(), 3u);
        const kw::UnseenRow &table = rows[2];
        EXPECT_EQ(table.what, "table");
        EXPECT_EQ(table.arc, "A-Y");
        EXPECT_TRUE(table.output_rise);
        EXPECT_EQ(table.delay.count, 6);
        EXPECT_EQ(table.slew.count, 6);

        // the slower run agrees with the table to print precision; the faster one misses by 3 bounds or more
        EXPECT_LT(table.delay.value, 1e-3);
        EXPECT_LT(table.slew.value, 1e-3);
    }
}

TEST_F(UnseenRows, ModelsMeetTheirOwnRuns) {
    kw::FittedCell fitted = made_up_fit();
    auto rows = kw::unseen_rows("kwcase_pass", made_up_spec(), measured(true), fitted, *written_, header_,
                                "points.json");
    ASSERT_EQ(rows.size(), 3u);
    for (bool s : {false, true}) {
        const kw::UnseenRow &row = rows[s ? 1 : 0];
        SCOPED_TRACE(row.arc);
        EXPECT_EQ(row.what, "model");
        EXPECT_EQ(row.arc, s ? "A-Y-S=1" : "A-Y-S=0");
        EXPECT_EQ(row.delay.count, 6);
        EXPECT_NEAR(row.delay.value, own_worst(fitted, s, true), 1e-9);
        EXPECT_NEAR(row.slew.value, own_worst(fitted, s, false), 1e-9);
    }

    // the two models differ enough that a swap of runs would show
    EXPECT_GT(std::fabs(own_worst(fitted, false, true) - own_worst(fitted, true, true)), 1);

    // the same with the slower state given last
    auto reversed = kw::unseen_rows("kwcase_pass", made_up_spec(), measured(false), fitted, *written_, header_,
                                    "points.json");
    EXPECT_NEAR(reversed[0].delay.value, rows[0].delay.value, 1e-12);
    EXPECT_NEAR(reversed[1].delay.value, rows[1].delay.value, 1e-12);
}

TEST_F(UnseenRows, PointOfOneStateThrows) {
    kw::Json json = measured(true);
    json["points"].erase(3);
    std::string message = error_of([&] {
        kw::unseen_rows("kwcase_pass", made_up_spec(), json, made_up_fit(), *written_, header_, "points.json");
    });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "A-Y");
    EXPECT_CONTAINS(message, "1 of 2 states");
}

TEST_F(UnseenRows, NoUnseenPointsThrows) {
    kw::Json json = measured(true);
    kw::Json training = kw::Json::array();
    for (const auto &row : json["points"])
        if (row["kind"] == "training") training.push_back(row);
    json["points"] = training;
    std::string message = error_of([&] {
        kw::unseen_rows("kwcase_pass", made_up_spec(), json, made_up_fit(), *written_, header_, "points.json");
    });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "no unseen points");

    json.erase("points");
    message = error_of([&] {
        kw::unseen_rows("kwcase_pass", made_up_spec(), json, made_up_fit(), *written_, header_, "points.json");
    });
    EXPECT_CONTAINS(message, "missing field points");
}

TEST_F(UnseenRows, StateWithoutRunsThrows) {
    kw::FittedCell fitted = made_up_fit();
    fitted.edges[1].arc.side = {{"S", true}, {"T", false}};
    std::string message = error_of([&] {
        kw::unseen_rows("kwcase_pass", made_up_spec(), measured(true), fitted, *written_, header_, "points.json");
    });
    EXPECT_CONTAINS(message, "no unseen point of A-Y-S=1,T=0");
}

// ======================================================================
// Review points
// ======================================================================

// The review point lies between the grid points of the written table, at 600 ps and 20 fF.
class ReviewUnseenRows : public UnseenRows {
protected:
    static constexpr double review_slew = 600, review_load = 20;

    // one run of each state at the review point: S=1 at `slower` times the table and S=0 at 0.7
    // times it, placed before or after the other rows
    kw::Json with_review(kw::Json json, double slower, bool review_first) const {
        double delay = 1000 * table_delay(review_slew / 1000, review_load / 1000);
        double slew = 1000 * table_slew(review_slew / 1000, review_load / 1000);
        kw::Json runs = kw::Json::array();
        runs.push_back(row(100, true, review_slew, review_load, slower * delay, slower * slew, kw::PointKind::Review));
        runs.push_back(row(101, false, review_slew, review_load, 0.7 * delay, 0.7 * slew, kw::PointKind::Review));
        kw::Json &points = json["points"];
        for (const auto &run : runs) points.insert(review_first ? points.begin() : points.end(), run);
        return json;
    }

    // the slower run of the drawn point at 44 ps and 170 fF (S=1) scaled by `scale`
    static void scale_drawn(kw::Json &json, double scale) {
        for (auto &point : json["points"])
            if (point["kind"] == "drawn" && point["slew_ps"] == 44.0 && point["arc"]["id"] == "A-Y-S=1") {
                point["delay_ps"] = scale * point["delay_ps"].get<double>();
                point["out_slew_ps"] = scale * point["out_slew_ps"].get<double>();
            }
    }

    std::vector<kw::UnseenRow> judge(const kw::Json &json, const kw::FittedCell &fitted) const {
        return kw::unseen_rows("kwcase_pass", made_up_spec(), json, fitted, *written_, header_, "points.json");
    }
};

TEST_F(ReviewUnseenRows, TableWorstAtTheReviewPointGivenFirstOrLast) {
    for (bool review_first : {true, false}) {
        SCOPED_TRACE(review_first ? "review runs first" : "review runs last");
        kw::Json json = with_review(measured(true), 1.2, review_first);
        scale_drawn(json, 1.1);
        auto rows = judge(json, made_up_fit());
        ASSERT_EQ(rows.size(), 3u);
        const kw::UnseenRow &table = rows[2];
        ASSERT_EQ(table.what, "table");
        EXPECT_EQ(table.delay.count, 7);

        // 0.2 of the run over 5 % of it at the review point, 0.1 over 5.5 % at the drawn point
        EXPECT_NEAR(table.delay.value, 0.2 / 0.06, 1e-6);
        EXPECT_NEAR(table.slew.value, 0.2 / 0.06, 1e-6);
        EXPECT_EQ(table.delay.at, "slew 600.0 ps, load 20.00 fF (review)");
        EXPECT_EQ(table.slew.at, "slew 600.0 ps, load 20.00 fF (review)");
    }
}

TEST_F(ReviewUnseenRows, TableWorstElsewhereGivenFirstOrLast) {
    for (bool review_first : {true, false}) {
        SCOPED_TRACE(review_first ? "review runs first" : "review runs last");
        kw::Json json = with_review(measured(false), 1.1, review_first);
        scale_drawn(json, 1.2);
        auto rows = judge(json, made_up_fit());
        const kw::UnseenRow &table = rows[2];
        ASSERT_EQ(table.what, "table");
        EXPECT_EQ(table.delay.count, 7);
        EXPECT_NEAR(table.delay.value, 0.2 / 0.06, 1e-6);
        EXPECT_EQ(table.delay.at, "slew 44.0 ps, load 170.00 fF");
        EXPECT_EQ(table.slew.at, "slew 44.0 ps, load 170.00 fF");
    }
}

// S=1's run at the review point is a third of its model, or equal to it
TEST_F(ReviewUnseenRows, ModelWorstTakesTheReviewPoint) {
    kw::FittedCell fitted = made_up_fit();
    const kw::EdgeModel &model = fitted.edges[1].model;
    double delay = model.delay(review_slew, review_load), slew = model.slew(review_slew, review_load);
    double own_delay = own_worst(fitted, true, true), own_slew = own_worst(fitted, true, false);
    double far_delay = kw::error_ratio(delay, delay / 3), far_slew = kw::error_ratio(slew, slew / 3);
    ASSERT_GT(far_delay, own_delay + 1);
    ASSERT_GT(far_slew, own_slew + 1);

    for (bool review_first : {true, false})
        for (bool far : {true, false}) {
            SCOPED_TRACE(std::string(review_first ? "review runs first" : "review runs last") +
                         (far ? ", run a third of the model" : ", run equal to the model"));
            double scale = far ? 1.0 / 3 : 1.0;
            kw::Json json = measured(true);
            kw::Json &points = json["points"];
            kw::Json run = row(100, true, review_slew, review_load, scale * delay, scale * slew, kw::PointKind::Review);
            kw::Json other = row(101, false, review_slew, review_load, 1, 1, kw::PointKind::Review);
            for (const auto &added : {run, other}) points.insert(review_first ? points.begin() : points.end(), added);

            auto rows = judge(json, fitted);
            const kw::UnseenRow &model_row = rows[1];
            ASSERT_EQ(model_row.arc, "A-Y-S=1");
            EXPECT_EQ(model_row.delay.count, 7);
            if (far) {
                EXPECT_NEAR(model_row.delay.value, far_delay, 1e-9);
                EXPECT_NEAR(model_row.slew.value, far_slew, 1e-9);
                EXPECT_EQ(model_row.delay.at, "slew 600.0 ps, load 20.00 fF (review)");
                EXPECT_EQ(model_row.slew.at, "slew 600.0 ps, load 20.00 fF (review)");
            } else {
                EXPECT_NEAR(model_row.delay.value, own_delay, 1e-9);
                EXPECT_NEAR(model_row.slew.value, own_slew, 1e-9);
                EXPECT_EQ(model_row.delay.at.find("(review)"), std::string::npos) << model_row.delay.at;
                EXPECT_EQ(model_row.slew.at.find("(review)"), std::string::npos) << model_row.slew.at;
            }
        }
}

// a review point at a drawn point's slew and load is judged on its own
TEST_F(ReviewUnseenRows, ReviewPointAtADrawnPointIsKeptApart) {
    kw::Json json = measured(true);
    auto [slew, load] = points_[4];
    double delay = 1000 * table_delay(slew / 1000, load / 1000), out_slew = 1000 * table_slew(slew / 1000, load / 1000);
    json["points"].push_back(row(100, true, slew, load, 1.2 * delay, 1.2 * out_slew, kw::PointKind::Review));
    json["points"].push_back(row(101, false, slew, load, delay, out_slew, kw::PointKind::Review));
    auto rows = judge(json, made_up_fit());
    const kw::UnseenRow &table = rows[2];
    EXPECT_EQ(table.delay.count, 7);
    EXPECT_NEAR(table.delay.value, 0.2 / 0.06, 1e-6);
    EXPECT_EQ(table.delay.at, "slew 44.0 ps, load 170.00 fF (review)");
}

TEST_F(ReviewUnseenRows, ReviewPointOfOneStateThrows) {
    kw::Json json = with_review(measured(true), 1.2, false);
    json["points"].erase(json["points"].size() - 1);
    expect_mentions(error_of([&] { judge(json, made_up_fit()); }),
                    {"points.json", "slew 600.0 ps, load 20.00 fF (review)", "1 of 2 states"});
}

// ======================================================================
// Unseen rows of a conditional cell
// ======================================================================

// A passes to Y under either level of S, with its own written group for each state.
kw::CellSpec conditional_spec() {
    kw::CellSpec spec = made_up_spec();
    spec.name = "kwcase_cond";
    spec.conditional = true;
    return spec;
}

kw::Arc conditional_state(bool s) {
    kw::Arc arc = state(s);
    arc.cell = "kwcase_cond";
    return arc;
}

// S=1 takes the planar tables above and S=0 six tenths of them, at least 4 bounds apart at every point
double state_scale(bool s) { return s ? 1.0 : 0.6; }

class ConditionalUnseenRows : public ::testing::Test {
protected:
    // written Liberty with one timing group for each state given, in that order
    std::shared_ptr<kw::LibGroup> written(const std::vector<bool> &states) const {
        kw::CellView view;
        view.name = conditional_spec().full_name();
        view.area = 5.0;
        view.inputs = {{"A", 0.002, 0.0019}, {"S", 0.0015, 0.0016}};
        kw::OutputPin output;
        output.name = "Y";
        output.function = "(A&S)|(A&!S)";
        output.max_capacitance = 0.2;
        for (bool s : states) {
            double scale = state_scale(s);
            kw::TimingGroup group;
            group.related = "A";
            group.sense = "positive_unate";
            group.when = s ? "S" : "!S";
            group.sdf_cond = s ? "S == 1'b1" : "S == 1'b0";
            group.cell_rise = [scale](double slew, double load) { return scale * table_delay(slew, load); };
            group.cell_fall = [scale](double slew, double load) { return scale * table_delay(slew, load) + 0.003; };
            group.rise_transition = [scale](double slew, double load) { return scale * table_slew(slew, load); };
            group.fall_transition = [scale](double slew, double load) {
                return scale * table_slew(slew, load) + 0.004;
            };
            output.timing.push_back(group);
        }
        view.outputs = {output};
        return kw_test::written_library(scratch_.path("written.lib"), {view});
    }

    // Each state's runs equal its own table. With swapped set, the runs of S=1 are filed
    // under S=0 and the reverse.
    kw::Json measured(bool s0_first, bool swapped) const {
        kw::Json rows = kw::Json::array();
        int id = 0;
        for (size_t i = 0; i < points_.size(); ++i) {
            auto [slew, load] = points_[i];
            for (bool s : {!s0_first, s0_first}) {
                bool ran = swapped ? !s : s;
                double scale = state_scale(ran);
                kw::BenchPoint point;
                point.id = id++;
                point.arc = conditional_state(s);
                point.input_rise = true;
                point.slew_ps = slew;
                point.load_ff = load;
                point.kind = i < 4 ? kw::PointKind::Midpoint : kw::PointKind::Drawn;
                kw::Json json = kw::point_json(point);
                json["output_edge"] = "rise";
                json["delay_ps"] = 1000 * scale * table_delay(slew / 1000, load / 1000);
                json["out_slew_ps"] = 1000 * scale * table_slew(slew / 1000, load / 1000);
                rows.push_back(json);
            }
        }
        return {{"cell", "kwcase_cond"}, {"condition", "typical"}, {"points", rows}, {"charges", kw::Json::array()}};
    }

    kw::FittedCell fitted() const { return made_up_fit("kwcase_cond"); }

    // table rows by arc text
    std::map<std::string, kw::UnseenRow> tables(const std::vector<kw::UnseenRow> &rows) const {
        std::map<std::string, kw::UnseenRow> out;
        for (const auto &row : rows)
            if (row.what == "table") out[row.arc] = row;
        return out;
    }

    kw_test::Scratch scratch_{"unseen_cond"};
    kw::LibHeader header_ = kw_test::tt_like_header();
    std::vector<std::pair<double, double>> points_ = {{23, 1.2}, {71, 6.5}, {260, 31}, {1120, 140},
                                                      {44, 170}, {900, 2.7}};
};

TEST_F(ConditionalUnseenRows, EachTableMeetsItsOwnStateInEitherOrder) {
    for (bool groups_s_first : {true, false})
        for (bool s0_first : {true, false}) {
            SCOPED_TRACE(std::string(groups_s_first ? "group S first" : "group !S first") +
                         (s0_first ? ", runs of S=0 first" : ", runs of S=1 first"));
            auto library = written(groups_s_first ? std::vector<bool>{true, false} : std::vector<bool>{false, true});
            auto rows = kw::unseen_rows("kwcase_cond", conditional_spec(), measured(s0_first, false), fitted(),
                                        *library, header_, "points.json");
            ASSERT_EQ(rows.size(), 4u);
            auto table = tables(rows);
            ASSERT_EQ(table.size(), 2u);
            for (const char *arc : {"A-Y when S", "A-Y when !S"}) {
                SCOPED_TRACE(arc);
                ASSERT_EQ(table.count(arc), 1u);
                const kw::UnseenRow &row = table[arc];
                EXPECT_EQ(row.cell, "kwcase_cond");
                EXPECT_TRUE(row.output_rise);
                EXPECT_EQ(row.delay.count, 6);
                EXPECT_EQ(row.slew.count, 6);
                EXPECT_LT(row.delay.value, 1e-3);
                EXPECT_LT(row.slew.value, 1e-3);
            }
        }
}

TEST_F(ConditionalUnseenRows, SwappedRunsMissBothTables) {
    auto library = written({true, false});
    for (bool s0_first : {true, false}) {
        SCOPED_TRACE(s0_first ? "runs of S=0 first" : "runs of S=1 first");
        auto rows = kw::unseen_rows("kwcase_cond", conditional_spec(), measured(s0_first, true), fitted(), *library,
                                    header_, "points.json");
        auto table = tables(rows);
        ASSERT_EQ(table.size(), 2u);
        for (const char *arc : {"A-Y when S", "A-Y when !S"}) {
            SCOPED_TRACE(arc);
            ASSERT_EQ(table.count(arc), 1u);
            EXPECT_GT(table[arc].delay.value, 1);
            EXPECT_GT(table[arc].slew.value, 1);
        }
    }
}

TEST_F(ConditionalUnseenRows, MissingStateGroupThrows) {
    for (bool kept : {true, false}) {
        std::string missing = kept ? "!S" : "S";
        SCOPED_TRACE("missing " + missing);
        auto library = written({kept});
        std::string message = error_of([&] {
            kw::unseen_rows("kwcase_cond", conditional_spec(), measured(true, false), fitted(), *library, header_,
                            "points.json");
        });
        EXPECT_CONTAINS(message, "kwcase_cond");
        EXPECT_CONTAINS(message, "when \"" + missing + "\"");
    }
}

TEST_F(ConditionalUnseenRows, LeftOutStateHasModelRowAndNoTableRow) {
    for (bool left_s : {true, false}) {
        SCOPED_TRACE(left_s ? "S=1 left out" : "S=0 left out");
        auto library = written({!left_s});
        std::vector<kw::LeftOut> left_out = {
            {"kwcase_cond", conditional_state(left_s).id(), "rise", "slew", 2.0, "unseen"}};
        auto rows = kw::unseen_rows("kwcase_cond", conditional_spec(), measured(true, false), fitted(), *library,
                                    header_, "points.json", left_out);
        ASSERT_EQ(rows.size(), 3u);
        int models = 0, left = 0;
        for (const auto &row : rows) {
            if (row.what == "model") ++models;
            if (row.left_out) {
                ++left;
                EXPECT_EQ(row.arc, conditional_state(left_s).id());
                EXPECT_EQ(row.delay.count, 6);
            }
        }
        EXPECT_EQ(models, 2);
        EXPECT_EQ(left, 1);
        auto table = tables(rows);
        ASSERT_EQ(table.size(), 1u);
        EXPECT_EQ(table.count(left_s ? "A-Y when !S" : "A-Y when S"), 1u);
    }
}

// a review point of a conditional cell is run in its own state only, and judged against its own table
TEST_F(ConditionalUnseenRows, ReviewPointOfOneStateMeetsItsOwnTable) {
    auto library = written({true, false});
    for (bool review_first : {true, false}) {
        SCOPED_TRACE(review_first ? "review run first" : "review run last");
        kw::Json json = measured(true, false);
        kw::BenchPoint point;
        point.id = 100;
        point.arc = conditional_state(true);
        point.input_rise = true;
        point.slew_ps = 600;
        point.load_ff = 20;
        point.kind = kw::PointKind::Review;
        kw::Json run = kw::point_json(point);
        run["output_edge"] = "rise";
        run["delay_ps"] = 1.2 * 1000 * table_delay(0.6, 0.02);
        run["out_slew_ps"] = 1000 * table_slew(0.6, 0.02);
        kw::Json &points = json["points"];
        points.insert(review_first ? points.begin() : points.end(), run);

        auto table = tables(kw::unseen_rows("kwcase_cond", conditional_spec(), json, fitted(), *library, header_,
                                            "points.json"));
        ASSERT_EQ(table.size(), 2u);
        EXPECT_EQ(table["A-Y when S"].delay.count, 7);
        EXPECT_EQ(table["A-Y when !S"].delay.count, 6);
        EXPECT_NEAR(table["A-Y when S"].delay.value, 0.2 / 0.06, 1e-6);
        EXPECT_EQ(table["A-Y when S"].delay.at, "slew 600.0 ps, load 20.00 fF (review)");
        EXPECT_LT(table["A-Y when S"].slew.value, 1e-3);
        EXPECT_LT(table["A-Y when !S"].delay.value, 1e-3);
    }
}

// ======================================================================
// Pass rule
// ======================================================================

kw::UnseenRow row_with(double delay, double slew, bool left_out) {
    kw::UnseenRow row;
    row.left_out = left_out;
    row.delay.take(delay, "p1");
    row.slew.take(slew, "p1");
    return row;
}

TEST(RowPasses, WrittenRowWithinTheBound) {
    EXPECT_TRUE(kw::row_passes(row_with(1.0, 0.3, false)));
    EXPECT_TRUE(kw::row_passes(row_with(0.3, 1.0, false)));
    EXPECT_FALSE(kw::row_passes(row_with(1.001, 0.3, false)));
    EXPECT_FALSE(kw::row_passes(row_with(0.3, 1.001, false)));
}

// a left-out edge whose model comes within the bound must go back into the library
TEST(RowPasses, LeftOutRowMustStillMiss) {
    EXPECT_TRUE(kw::row_passes(row_with(0.3, 1.001, true)));
    EXPECT_TRUE(kw::row_passes(row_with(1.001, 0.3, true)));
    EXPECT_FALSE(kw::row_passes(row_with(0.3, 1.0, true)));
    EXPECT_FALSE(kw::row_passes(row_with(1.0, 0.3, true)));
}

// signoff's arcs check found the miss at its own points, which these need not repeat
TEST(RowPasses, LeftOutBySignoffIsReportedOnly) {
    for (double slew : {0.3, 1.001}) {
        kw::UnseenRow row = row_with(0.3, slew, true);
        row.found_by_signoff = true;
        EXPECT_TRUE(kw::row_passes(row));
    }
}

}  // namespace
