// ----------------------------------------------------------------------
// test_drift.cpp    Unit tests of drift rows and generated tolerances
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <string>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "spice/points.hpp"
#include "watch/drift.hpp"
#include "watch/tolerances.hpp"
#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::nand_rise;

const std::string inv_fall = "inv_1/A-Y/fall";

kw::EdgeValues edge_values(const std::string &cell, const std::string &arc, const std::string &output) {
    kw::EdgeValues edge;
    edge.edge = {cell, arc, output};
    edge.input_edge = output == "rise" ? "fall" : "rise";
    edge.sense = "negative_unate";
    edge.form = "one-stage";
    edge.g = 1.25;
    edge.p = 1.5;
    edge.k = 0.5;
    edge.cin_ff = 2.0;
    edge.delay_ps = 64.0;
    edge.slew_ps = 48.0;
    return edge;
}

// two state-edges, in the given order
kw::WatchValues watch_values(const std::string &condition, bool nand_first = true) {
    kw::WatchValues values;
    values.condition = condition;
    values.tau_ps = 10.877;
    values.p_inv = 0.824;
    values.edges = {edge_values("nand3_2", "A-Y-B=1,C=1", "rise"), edge_values("inv_1", "A-Y", "fall")};
    if (!nand_first) std::reverse(values.edges.begin(), values.edges.end());
    return values;
}

kw::EdgeValues &edge_of(kw::WatchValues &values, const std::string &name) {
    for (auto &edge : values.edges)
        if (edge.edge.name() == name) return edge;
    throw kw::Error("no " + name);
}

kw::Tolerances uniform_tolerances(double relative, double absolute) {
    kw::Tolerances tolerances;
    for (const auto &value : kw::numeric_value_names())
        tolerances.items.push_back({value, kw::kind_of(value), value == "k" ? absolute : relative});
    return tolerances;
}

const kw::DriftRow &row_of(const std::vector<kw::DriftRow> &rows, const std::string &item, const std::string &value) {
    for (const auto &row : rows)
        if (row.item == item && row.value == value) return row;
    throw kw::Error("no row " + item + " " + value);
}

// the drift row of one edge value moved to `now`
kw::DriftRow moved(const std::string &value, double baseline_number, double now_number, const kw::Tolerances &tolerances) {
    kw::WatchValues baseline = watch_values("tt");
    kw::WatchValues now = watch_values("ss");
    auto set = [&](kw::EdgeValues &edge, double number) {
        if (value == "delay") edge.delay_ps = number;
        if (value == "k") edge.k = number;
    };
    set(edge_of(baseline, nand_rise), baseline_number);
    set(edge_of(now, nand_rise), now_number);
    return row_of(kw::drift_rows(baseline, now, tolerances), nand_rise, value);
}

}  // namespace

// ----------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------
TEST(DriftRows, RelativeToleranceEachSide) {
    // 1/16 and 64 ps keep the change at the limit exact in binary
    kw::Tolerances tolerances = uniform_tolerances(0.0625, 1.0);
    EXPECT_FALSE(moved("delay", 64.0, 68.0, tolerances).outside);
    EXPECT_FALSE(moved("delay", 64.0, 60.0, tolerances).outside);
    EXPECT_TRUE(moved("delay", 64.0, 68.0001, tolerances).outside);
    EXPECT_TRUE(moved("delay", 64.0, 59.9999, tolerances).outside);
    EXPECT_FALSE(moved("delay", 64.0, 67.9999, tolerances).outside);
    EXPECT_DOUBLE_EQ(moved("delay", 64.0, 68.0, tolerances).change, 0.0625);
}

TEST(DriftRows, AbsoluteToleranceOfKEachSide) {
    kw::Tolerances tolerances = uniform_tolerances(1.0, 0.0078125);
    EXPECT_FALSE(moved("k", 0.5, 0.5078125, tolerances).outside);
    EXPECT_FALSE(moved("k", 0.5, 0.4921875, tolerances).outside);
    EXPECT_TRUE(moved("k", 0.5, 0.5079, tolerances).outside);
    EXPECT_TRUE(moved("k", 0.5, 0.4921, tolerances).outside);
    EXPECT_FALSE(moved("k", 0.5, 0.5078, tolerances).outside);

    // absolute, so the same step from a k near zero is no larger
    EXPECT_FALSE(moved("k", 0.001, 0.0088, tolerances).outside);
}

TEST(DriftRows, ZeroBaselineAndNaN) {
    kw::Tolerances tolerances = uniform_tolerances(0.03, 0.005);
    EXPECT_EQ(kw::change_of(0.0, 0.0, kw::ToleranceKind::Relative), 0.0);
    EXPECT_TRUE(std::isinf(kw::change_of(0.0, 1e-9, kw::ToleranceKind::Relative)));
    EXPECT_FALSE(moved("delay", 0.0, 0.0, tolerances).outside);
    EXPECT_TRUE(moved("delay", 0.0, 1e-9, tolerances).outside);
    EXPECT_TRUE(moved("delay", 64.0, std::numeric_limits<double>::quiet_NaN(), tolerances).outside);
}

// ----------------------------------------------------------------------
// Figures by hand
// ----------------------------------------------------------------------
// delay 41.20 ps to 43.05 ps is 1.85 / 41.20 = 4.490 percent, past 3 percent
TEST(DriftRows, DelayRowByHand) {
    kw::DriftRow row = moved("delay", 41.20, 43.05, uniform_tolerances(0.03, 0.005));
    EXPECT_NEAR(100 * row.change, 4.490, 5e-4);
    EXPECT_EQ(row.tolerance, 0.03);
    EXPECT_TRUE(row.outside);
    EXPECT_EQ(row.condition, "ss");
    EXPECT_EQ(row.baseline_condition, "tt");
    EXPECT_EQ(row.baseline_text, "41.2");
    EXPECT_EQ(row.now_text, "43.05");

    std::string text = kw::drift_text({row});
    expect_mentions(text, {"| ss | tt | " + nand_rise + " | delay (ps) | 41.2 | 43.05 | +4.49 % | 3 % | yes |",
                           "1 of 1 rows lie outside", "delay of " + nand_rise + " at ss"});
}

// k 0.212 to 0.209 is -0.003 ps/ps, inside 0.005; to 0.219 is +0.007, outside
TEST(DriftRows, KRowByHand) {
    kw::Tolerances tolerances = uniform_tolerances(0.03, 0.005);
    kw::DriftRow inside = moved("k", 0.212, 0.209, tolerances);
    EXPECT_NEAR(inside.change, -0.003, 1e-12);
    EXPECT_FALSE(inside.outside);
    kw::DriftRow outside = moved("k", 0.212, 0.219, tolerances);
    EXPECT_NEAR(outside.change, 0.007, 1e-12);
    EXPECT_EQ(outside.tolerance, 0.005);
    EXPECT_TRUE(outside.outside);
    expect_mentions(kw::drift_text({inside, outside}), {"| -0.003 ps/ps | 0.005 ps/ps | no |",
                                                        "| +0.007 ps/ps | 0.005 ps/ps | yes |"});
}

// nand3_2 A to Y (B and C high, output fall) from baseline/tt.json (extracted) to
// baseline/plain.json, both written by make baseline on the first plain run: the delay at the
// fixed point goes from 56.8093 to 49.7441 ps, a change of -7.0652 / 56.8093 = -12.437 percent,
// and Cin from 4.727406 to 4.112506 fF, -0.614900 / 4.727406 = -13.007 percent.
TEST(DriftRows, PlainRowByHand) {
    kw::Tolerances tolerances = uniform_tolerances(0.000161042, 0.000344);
    kw::WatchValues extracted = watch_values("tt");
    kw::WatchValues plain = watch_values("plain");
    const std::string nand_fall = "nand3_2/A-Y-B=1,C=1/fall";
    for (auto *values : {&extracted, &plain}) values->edges.front().edge.output_edge = "fall";
    edge_of(extracted, nand_fall).delay_ps = 56.809318781237714;
    edge_of(plain, nand_fall).delay_ps = 49.74410091212527;
    edge_of(extracted, nand_fall).cin_ff = 4.727405555555556;
    edge_of(plain, nand_fall).cin_ff = 4.112505555555556;

    auto rows = kw::drift_rows(extracted, plain, tolerances);
    const kw::DriftRow &delay = row_of(rows, nand_fall, "delay");
    EXPECT_NEAR(100 * delay.change, -12.437, 5e-4);
    EXPECT_TRUE(delay.outside);
    EXPECT_EQ(kw::table_change(delay), "-12.437 *");
    const kw::DriftRow &cin = row_of(rows, nand_fall, "Cin");
    EXPECT_NEAR(100 * cin.change, -13.007, 5e-4);
    EXPECT_EQ(delay.condition, "plain");
    EXPECT_EQ(delay.baseline_condition, "tt");

    std::string section = kw::drift_section(10, "tt", "plain", "plain simulates the kit's SPICE netlists.", rows);
    expect_mentions(section, {"## 10 plain", "plain simulates the kit's SPICE netlists.", "from tt to plain",
                              "| " + nand_fall + " |", "| -12.437 * |", "The largest change is Cin of " + nand_fall,
                              "-13.007 % against a tolerance of 0.0161 %, 808 of its tolerance"});

    // a share past a thousand is written whole, with a separator
    edge_of(plain, nand_fall).cin_ff = 2.0;
    section = kw::drift_section(10, "tt", "plain", "", kw::drift_rows(extracted, plain, tolerances));
    expect_mentions(section, {"-57.693 % against a tolerance of 0.0161 %, 3,583 of its tolerance"});
}

// ----------------------------------------------------------------------
// Digits and the largest share of a tolerance
// ----------------------------------------------------------------------
TEST(DriftTable, DecimalsShowTheToleranceToTwoDigits) {
    EXPECT_EQ(kw::change_decimals(0.0161), 3);      // delay, percent
    EXPECT_EQ(kw::change_decimals(0.484), 2);       // p_inv, percent
    EXPECT_EQ(kw::change_decimals(0.000344), 5);    // k, ps per ps
    EXPECT_EQ(kw::change_decimals(0.1), 2);
    EXPECT_EQ(kw::change_decimals(0.0999), 3);
    EXPECT_EQ(kw::change_decimals(2.0), 1);
    EXPECT_EQ(kw::change_decimals(40.0), 1);
    for (double bad : {0.0, -0.01, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()})
        expect_mentions(error_of([&] { kw::change_decimals(bad); }), {"tolerance"});
}

// a delay change of 0.005 percent beside a tolerance of 0.0161 percent no longer prints as +0.0
TEST(DriftTable, SmallChangeShowsBesideItsTolerance) {
    kw::Tolerances tolerances = uniform_tolerances(0.000161, 0.000344);
    kw::DriftRow delay = moved("delay", 64.0, 64.0032, tolerances);
    EXPECT_EQ(kw::table_change(delay), "+0.005");
    kw::DriftRow k = moved("k", 0.5, 0.50012, tolerances);
    EXPECT_EQ(kw::table_change(k), "+0.00012");
    kw::DriftRow outside = moved("delay", 64.0, 63.98, tolerances);
    EXPECT_EQ(kw::table_change(outside), "-0.031 *");
}

TEST(DriftTable, LargestShareInEitherOrder) {
    kw::Tolerances tolerances = uniform_tolerances(0.01, 0.004);
    kw::DriftRow delay = moved("delay", 64.0, 64.32, tolerances);   // 0.5 percent, 0.5 of 1 percent
    kw::DriftRow k = moved("k", 0.5, 0.503, tolerances);           // 0.003, 0.75 of 0.004
    EXPECT_NEAR(kw::share_of_tolerance(delay), 0.5, 1e-9);
    EXPECT_NEAR(kw::share_of_tolerance(k), 0.75, 1e-9);
    EXPECT_EQ(kw::largest_share({delay, k})->value, "k");
    EXPECT_EQ(kw::largest_share({k, delay})->value, "k");

    // a larger change with a larger tolerance can be the smaller share
    kw::DriftRow wide = moved("delay", 64.0, 60.8, uniform_tolerances(0.1, 0.004));   // 5 percent, 0.5 of 10
    EXPECT_EQ(kw::largest_share({wide, k})->value, "k");
    EXPECT_EQ(kw::largest_share({k, wide})->value, "k");

    kw::DriftRow sense;
    sense.exact = true;
    EXPECT_EQ(kw::largest_share({sense}), nullptr);
    expect_mentions(error_of([&] { kw::share_of_tolerance(sense); }), {"exact"});
    kw::DriftRow untoleranced = delay;
    untoleranced.tolerance = 0;
    expect_mentions(error_of([&] { kw::largest_share({delay, untoleranced}); }), {"tolerance"});
}

TEST(DriftTable, SectionGivesTheLargestShareAndEveryChange) {
    kw::Tolerances tolerances = uniform_tolerances(0.01, 0.004);
    kw::WatchValues baseline = watch_values("tt");
    kw::WatchValues now = watch_values("gear");
    edge_of(now, inv_fall).delay_ps = 64.32;
    auto rows = kw::drift_rows(baseline, now, tolerances);
    std::string section = kw::drift_section(3, "tt", "gear", "", rows);
    expect_mentions(section, {"## 3 gear", "0 of " + std::to_string(rows.size()) + " rows lie outside",
                              "The largest change is delay of " + inv_fall + ", +0.5 % against a tolerance of 1 %, 0.5 of its tolerance",
                              "| " + inv_fall + " |  |  | +0.0 | +0.0 | +0.0000 | +0.0 | +0.5 | +0.0 | same | same |"});
}

// ----------------------------------------------------------------------
// Rows and text
// ----------------------------------------------------------------------
TEST(DriftRows, RowOrder) {
    auto rows = kw::drift_rows(watch_values("tt"), watch_values("ss"), uniform_tolerances(0.03, 0.005));
    ASSERT_EQ(rows.size(), 2u + 2 * 8);
    EXPECT_EQ(rows[0].item, "inv_1");
    EXPECT_EQ(rows[0].value, "tau");
    EXPECT_EQ(rows[1].value, "p_inv");
    const std::vector<std::string> order{"g", "p", "k", "Cin", "delay", "slew", "sense", "form"};
    for (std::size_t i = 0; i < order.size(); ++i) {
        EXPECT_EQ(rows[2 + i].item, nand_rise);
        EXPECT_EQ(rows[2 + i].value, order[i]);
        EXPECT_EQ(rows[10 + i].item, inv_fall);
    }
    EXPECT_EQ(kw::outside_count(rows), 0u);
    expect_mentions(kw::drift_text(rows), {"Every one of the 18 rows lies inside its tolerance."});
}

TEST(DriftRows, EveryRowOutsideIsNamedInEitherOrder) {
    for (bool nand_first : {true, false}) {
        kw::WatchValues baseline = watch_values("tt", nand_first);
        kw::WatchValues now = watch_values("ff", nand_first);
        edge_of(now, nand_rise).delay_ps = 64.0 * 1.05;
        edge_of(now, inv_fall).slew_ps = 48.0 * 0.8;
        now.tau_ps = 10.877 * 1.001;

        auto rows = kw::drift_rows(baseline, now, uniform_tolerances(0.03, 0.005));
        EXPECT_EQ(kw::outside_count(rows), 2u);
        std::string text = kw::drift_text(rows);
        expect_mentions(text, {"2 of 18 rows lie outside", "delay of " + nand_rise + " at ff (+5 %)",
                               "slew of " + inv_fall + " at ff (-20 %)"});
        EXPECT_EQ(text.find("tau of"), std::string::npos);

        std::string lines = kw::drift_lines(rows);
        EXPECT_EQ(std::count(lines.begin(), lines.end(), '\n'), 18);
        std::size_t flagged = 0;
        for (auto at = lines.find("OUTSIDE"); at != std::string::npos; at = lines.find("OUTSIDE", at + 1)) ++flagged;
        EXPECT_EQ(flagged, 2u) << lines;
    }
}

TEST(DriftRows, SenseAndFormCompareExactly) {
    kw::Tolerances wide = uniform_tolerances(1e9, 1e9);
    kw::WatchValues baseline = watch_values("tt");
    kw::WatchValues now = watch_values("ss");
    edge_of(now, nand_rise).sense = "positive_unate";
    edge_of(now, inv_fall).form = "two-stage";

    auto rows = kw::drift_rows(baseline, now, wide);
    EXPECT_TRUE(row_of(rows, nand_rise, "sense").outside);
    EXPECT_TRUE(row_of(rows, nand_rise, "sense").exact);
    EXPECT_FALSE(row_of(rows, nand_rise, "form").outside);
    EXPECT_TRUE(row_of(rows, inv_fall, "form").outside);
    EXPECT_FALSE(row_of(rows, inv_fall, "sense").outside);
    EXPECT_EQ(kw::outside_count(rows), 2u);
    expect_mentions(kw::drift_text(rows),
                    {"| negative_unate | positive_unate | differs | exact | yes |", "sense of " + nand_rise,
                     "form of " + inv_fall});
}

TEST(DriftRows, DifferentStateEdgesThrowNamingBothConditions) {
    kw::Tolerances tolerances = uniform_tolerances(0.03, 0.005);
    kw::WatchValues baseline = watch_values("tt");
    kw::WatchValues fewer = watch_values("ss");
    fewer.edges.pop_back();
    expect_mentions(error_of([&] { kw::drift_rows(baseline, fewer, tolerances); }), {"ss", "tt", inv_fall});
    expect_mentions(error_of([&] { kw::drift_rows(fewer, baseline, tolerances); }), {"ss", "tt", inv_fall});

    kw::WatchValues twice = watch_values("ss");
    twice.edges[1] = twice.edges[0];
    expect_mentions(error_of([&] { kw::drift_rows(baseline, twice, tolerances); }), {"ss", "tt", nand_rise});
}

TEST(DriftRows, ToleranceLookup) {
    kw::Tolerances tolerances = uniform_tolerances(0.03, 0.005);
    EXPECT_EQ(tolerances.of("k").kind, kw::ToleranceKind::Absolute);
    EXPECT_EQ(tolerances.of("Cin").kind, kw::ToleranceKind::Relative);
    expect_mentions(error_of([&] { tolerances.of("sense"); }), {"sense"});
    expect_mentions(error_of([&] { tolerances.of("leakage"); }), {"leakage"});
    expect_mentions(error_of([&] { kw::kind_of("form"); }), {"form"});
}

// ----------------------------------------------------------------------
// Convergence figures
// ----------------------------------------------------------------------
namespace {

// reference and two runs: delay moves 1 and 2 percent in the first run and -3 and 0.5 percent
// in the second, tau 0.1 and -0.2 percent, k +0.001 and -0.004 ps/ps
std::vector<kw::ConvergenceFigure> figures_of(bool nand_first, bool runs_in_order) {
    kw::WatchValues reference = watch_values("tt", nand_first);
    kw::WatchValues reltol = watch_values("tt_reltol_1e-5", nand_first);
    kw::WatchValues step = watch_values("tt_step_half", !nand_first);
    reltol.tau_ps *= 1.001;
    step.tau_ps *= 0.998;
    edge_of(reltol, nand_rise).delay_ps = 64.0 * 1.01;
    edge_of(reltol, inv_fall).delay_ps = 64.0 * 1.02;
    edge_of(step, nand_rise).delay_ps = 64.0 * 0.97;
    edge_of(step, inv_fall).delay_ps = 64.0 * 1.005;
    edge_of(reltol, inv_fall).k = 0.501;
    edge_of(step, nand_rise).k = 0.496;
    std::vector<kw::WatchValues> runs{reltol, step};
    if (!runs_in_order) std::reverse(runs.begin(), runs.end());
    return kw::convergence_figures(reference, runs);
}

const kw::ConvergenceFigure &figure_of(const std::vector<kw::ConvergenceFigure> &figures, const std::string &value) {
    for (const auto &figure : figures)
        if (figure.value == value) return figure;
    throw kw::Error("no figure " + value);
}

std::string toleranced_report(const std::vector<kw::ConvergenceFigure> &figures) {
    return kw::convergence_report(figures, {"tt_reltol_1e-5", "tt_step_half", "tt_start_moved"},
                                  "make tolerances (kornerwatch tolerances)");
}

// the two simulated runs of figures_of and the moved-start run, which moves the inverter's
// falling delay by delay_share and tau by tau_share; the moved-start run first or last
std::vector<kw::ConvergenceFigure> figures_with_moved_start(double delay_share, double tau_share, bool nand_first,
                                                            bool moved_first) {
    kw::WatchValues reference = watch_values("tt", nand_first);
    kw::WatchValues reltol = watch_values("tt_reltol_1e-5", nand_first);
    kw::WatchValues step = watch_values("tt_step_half", !nand_first);
    kw::WatchValues moved = watch_values("tt_start_moved", nand_first);
    step.tau_ps *= 0.998;
    edge_of(reltol, inv_fall).delay_ps = 64.0 * 1.02;
    edge_of(step, nand_rise).delay_ps = 64.0 * 0.97;
    moved.tau_ps *= 1.0 + tau_share;
    edge_of(moved, inv_fall).delay_ps = 64.0 * (1.0 + delay_share);
    std::vector<kw::WatchValues> runs{reltol, step};
    runs.insert(moved_first ? runs.begin() : runs.end(), moved);
    return kw::convergence_figures(reference, runs);
}

}  // namespace

TEST(Convergence, LargestChangeInAnyOrder) {
    for (bool nand_first : {true, false})
        for (bool runs_in_order : {true, false}) {
            auto figures = figures_of(nand_first, runs_in_order);
            ASSERT_EQ(figures.size(), 8u);
            const auto &delay = figure_of(figures, "delay");
            EXPECT_NEAR(delay.largest_change, 0.03, 1e-12);
            EXPECT_EQ(delay.item, nand_rise);
            EXPECT_EQ(delay.run, "tt_step_half");
            const auto &tau = figure_of(figures, "tau");
            EXPECT_NEAR(tau.largest_change, 0.002, 1e-12);
            EXPECT_EQ(tau.item, "inv_1");
            EXPECT_EQ(tau.run, "tt_step_half");
            const auto &k = figure_of(figures, "k");
            EXPECT_EQ(k.kind, kw::ToleranceKind::Absolute);
            EXPECT_NEAR(k.largest_change, 0.004, 1e-12);
            EXPECT_EQ(k.item, nand_rise);
            EXPECT_EQ(figure_of(figures, "slew").largest_change, 0.0);
        }
}

// the moved-start run moves the delay 4 percent and tau 0.3 percent, past the simulated runs'
// 3 and 0.2 percent, and then 2.5 and 0.15 percent, short of them
TEST(Convergence, MovedStartRunCountsWhereItIsLargest) {
    for (bool nand_first : {true, false})
        for (bool moved_first : {true, false}) {
            SCOPED_TRACE(std::string(nand_first ? "nand first" : "inverter first") +
                         (moved_first ? ", moved start first" : ", moved start last"));
            auto largest = figures_with_moved_start(0.04, 0.003, nand_first, moved_first);
            EXPECT_NEAR(figure_of(largest, "delay").largest_change, 0.04, 1e-12);
            EXPECT_EQ(figure_of(largest, "delay").item, inv_fall);
            EXPECT_EQ(figure_of(largest, "delay").run, "tt_start_moved");
            EXPECT_NEAR(figure_of(largest, "tau").largest_change, 0.003, 1e-12);
            EXPECT_EQ(figure_of(largest, "tau").run, "tt_start_moved");
            EXPECT_NEAR(kw::tolerances_from(largest).of("delay").amount, 0.12, 1e-12);

            auto smaller = figures_with_moved_start(0.025, 0.0015, nand_first, moved_first);
            EXPECT_NEAR(figure_of(smaller, "delay").largest_change, 0.03, 1e-12);
            EXPECT_EQ(figure_of(smaller, "delay").item, nand_rise);
            EXPECT_EQ(figure_of(smaller, "delay").run, "tt_step_half");
            EXPECT_NEAR(figure_of(smaller, "tau").largest_change, 0.002, 1e-12);
            EXPECT_EQ(figure_of(smaller, "tau").run, "tt_step_half");
            EXPECT_NEAR(kw::tolerances_from(smaller).of("delay").amount, 0.09, 1e-12);
        }
}

TEST(Convergence, RunThatChangesStateEdgesSenseOrFormThrows) {
    kw::WatchValues reference = watch_values("tt");
    kw::WatchValues fewer = watch_values("tt_step_half");
    fewer.edges.pop_back();
    expect_mentions(error_of([&] { kw::convergence_figures(reference, {watch_values("tt_reltol_1e-5"), fewer}); }),
                    {"tt_step_half", inv_fall});

    kw::WatchValues sense = watch_values("tt_step_half");
    edge_of(sense, inv_fall).sense = "positive_unate";
    expect_mentions(error_of([&] { kw::convergence_figures(reference, {sense}); }),
                    {"tt_step_half", inv_fall, "sense"});

    kw::WatchValues form = watch_values("tt_reltol_1e-5");
    edge_of(form, nand_rise).form = "two-stage";
    expect_mentions(error_of([&] { kw::convergence_figures(reference, {form}); }),
                    {"tt_reltol_1e-5", nand_rise, "form"});

    kw::WatchValues zero = watch_values("tt");
    edge_of(zero, nand_rise).p = 0;
    expect_mentions(error_of([&] { kw::convergence_figures(zero, {watch_values("tt_step_half")}); }),
                    {"tt_step_half", nand_rise, "p moves from 0"});

    expect_mentions(error_of([&] { kw::convergence_figures(reference, {}); }), {"no convergence run"});
}

// 1.23456789e-5 prints as 1.23457e-05, and 3 times that as 3.70371e-05
TEST(Convergence, ToleranceIsTheMultipleRounded) {
    std::vector<kw::ConvergenceFigure> figures;
    for (const auto &value : kw::numeric_value_names())
        figures.push_back({value, kw::kind_of(value), 1.23456789e-5, "inv_1", "tt_step_half"});
    figures[4].largest_change = 0.0025;

    kw::Tolerances tolerances = kw::tolerances_from(figures);
    ASSERT_EQ(tolerances.items.size(), 8u);
    for (const auto &tolerance : tolerances.items) {
        if (tolerance.value == "k") {
            EXPECT_EQ(tolerance.kind, kw::ToleranceKind::Absolute);
            EXPECT_EQ(tolerance.amount, 0.0075);
        } else {
            EXPECT_EQ(tolerance.kind, kw::ToleranceKind::Relative) << tolerance.value;
            EXPECT_EQ(tolerance.amount, 3.70371e-05) << tolerance.value;
        }
    }

    auto repeated = figures;
    repeated.push_back(figures[0]);
    expect_mentions(error_of([&] { kw::tolerances_from(repeated); }), {"tau"});
    auto lacking = figures;
    lacking.erase(lacking.begin() + 6);
    expect_mentions(error_of([&] { kw::tolerances_from(lacking); }), {"delay"});
    auto relative_k = figures;
    relative_k[4].kind = kw::ToleranceKind::Relative;
    expect_mentions(error_of([&] { kw::tolerances_from(relative_k); }), {"k", "absolute"});
}

// ----------------------------------------------------------------------
// Report and tolerance files
// ----------------------------------------------------------------------
TEST(ToleranceFiles, WrittenFilesReadBackAndAgree) {
    kw_test::Scratch scratch("tolerance_files");
    auto figures = figures_of(true, true);
    kw::write_file(scratch.path("convergence.md"), toleranced_report(figures));
    auto read = kw::read_convergence(scratch.path("convergence.md"));
    ASSERT_EQ(read.size(), figures.size());
    for (std::size_t i = 0; i < figures.size(); ++i) {
        EXPECT_EQ(read[i].value, figures[i].value);
        EXPECT_EQ(read[i].kind, figures[i].kind);
        EXPECT_NEAR(read[i].largest_change, figures[i].largest_change, 1e-6 * figures[i].largest_change);
        EXPECT_EQ(read[i].item, figures[i].item);
        EXPECT_EQ(read[i].run, figures[i].run);
    }

    std::string text = kw::tolerances_text(kw::tolerances_from(read), "make tolerances (kornerwatch tolerances)");
    EXPECT_EQ(text.rfind("# Generated by `make tolerances (kornerwatch tolerances)` at commit ", 0), 0u);
    kw::write_file(scratch.path("tolerances.toml"), text);
    kw::Tolerances typed = kw::read_tolerances(scratch.path("tolerances.toml"));
    EXPECT_EQ(typed.of("k").kind, kw::ToleranceKind::Absolute);
    EXPECT_NEAR(typed.of("delay").amount, 0.09, 1e-12);
    EXPECT_NO_THROW(kw::check_tolerances(typed, scratch.path("tolerances.toml"), read, scratch.path("convergence.md")));
}

// 1.2345649e-5 prints as 1.23456e-05; 3 times the unrounded figure would print as 3.70369e-05
// and 3 times the printed one as 3.70368e-05
TEST(ToleranceFiles, FigureOnTheRoundingEdgeAgrees) {
    kw_test::Scratch scratch("tolerance_rounding");
    std::vector<kw::ConvergenceFigure> figures;
    for (const auto &value : kw::numeric_value_names())
        figures.push_back({value, kw::kind_of(value), 1.2345649e-5, "inv_1", "tt_step_half"});
    kw::write_file(scratch.path("convergence.md"), toleranced_report(figures));
    kw::write_file(scratch.path("tolerances.toml"), kw::tolerances_text(kw::tolerances_from(figures), "test"));

    auto read = kw::read_convergence(scratch.path("convergence.md"));
    kw::Tolerances typed = kw::read_tolerances(scratch.path("tolerances.toml"));
    EXPECT_EQ(typed.of("delay").amount, 3.70368e-05);
    EXPECT_NO_THROW(kw::check_tolerances(typed, scratch.path("tolerances.toml"), read, scratch.path("convergence.md")));
}

TEST(ToleranceFiles, CasePairAgrees) {
    auto figures = kw::read_convergence(kw_test::case_file("watch", "convergence.md"));
    kw::Tolerances typed = kw::read_tolerances(kw_test::case_file("watch", "tolerances.toml"));
    EXPECT_EQ(typed.of("slew").amount, 0.00222);
    EXPECT_EQ(figure_of(figures, "g").item, nand_rise);
    EXPECT_NO_THROW(kw::check_tolerances(typed, "tolerances.toml", figures, "convergence.md"));
}

TEST(ToleranceFiles, EditedToleranceStopsTheCheck) {
    kw_test::Scratch scratch("tolerance_edited");
    const auto figures = kw::read_convergence(kw_test::case_file("watch", "convergence.md"));
    std::string text = kw::read_file(kw_test::case_file("watch", "tolerances.toml"));

    for (const auto &[from, to, value] : std::vector<std::array<std::string, 3>>{
             {"amount = 0.00087", "amount = 0.00088", "delay"},
             {"amount = 0.00051", "amount = 0.000510001", "k"},
             {"amount = 6.3e-05", "amount = 0.05", "tau"}}) {
        std::string edited = text;
        edited.replace(edited.find(from), from.size(), to);
        kw::write_file(scratch.path("tolerances.toml"), edited);
        kw::Tolerances typed = kw::read_tolerances(scratch.path("tolerances.toml"));
        expect_mentions(error_of([&] {
                            kw::check_tolerances(typed, scratch.path("tolerances.toml"), figures, "reports/convergence.md");
                        }),
                        {scratch.path("tolerances.toml"), "reports/convergence.md", "tolerance of " + value + " is"});
    }
}

TEST(ToleranceFiles, BadReportRowsThrow) {
    kw_test::Scratch scratch("convergence_rows");
    const std::string text = kw::read_file(kw_test::case_file("watch", "convergence.md"));
    const std::string delay_row = "| delay | relative | 0.00029 | nand3_2/A-Y-B=1,C=1/rise | tt_step_half | 0.00087 |\n";
    const std::string tau_row = "| tau | relative | 2.1e-05 | inv_1 | tt_step_half | 6.3e-05 |\n";
    struct Case {
        std::string from, to, fragment;
    };
    const Case cases[] = {
        {delay_row, "", "lacks value delay"},
        {delay_row, delay_row + tau_row, "line 18: value tau is listed twice (line 11)"},
        {"0.00029 |", "0.0002x9 |", "line 17: largest change 0.0002x9 is not a number"},
        {"0.00029 |", "-0.00029 |", "line 17: largest change -0.00029 is not a finite"},
        {"0.00029 |", "inf |", "line 17: largest change inf is not a finite"},
        {"| tt_step_half | 0.00087 |", "| 0.00087 |", "line 17: the row does not have"},
        {"| k | absolute |", "| k | relative |", "line 15: k is absolute, not relative"},
        {"| g | relative |", "| g | absolute |", "line 13: g is relative, not absolute"},
        {"| delay |", "| latency |", "line 17: unknown value latency"},
        {"| 0.00087 |", "| 0.0009 |", "line 17: tolerance 0.0009 is not 3 times"},
        {"| Value | Kind |", "| Name | Kind |", "no table"},
        {"|---|---|---:|---|---|---:|\n", "", "line 9: the table head has no rule"}};
    for (const auto &c : cases) {
        std::string edited = text;
        edited.replace(edited.find(c.from), c.from.size(), c.to);
        kw::write_file(scratch.path("convergence.md"), edited);
        std::string message = error_of([&] { kw::read_convergence(scratch.path("convergence.md")); });
        EXPECT_NE(message.find("convergence.md"), std::string::npos) << c.fragment << ": " << message;
        EXPECT_NE(message.find(c.fragment), std::string::npos) << c.fragment << ": " << message;
    }
    expect_mentions(error_of([&] { kw::read_convergence(scratch.path("none.md")); }), {"none.md", "no such file"});
}

TEST(ToleranceFiles, BadToleranceRowsThrow) {
    kw_test::Scratch scratch("tolerance_rows");
    const std::string text = kw::read_file(kw_test::case_file("watch", "tolerances.toml"));
    const std::string slew_table = "\n[[tolerance]]\nvalue  = \"slew\"\nkind   = \"relative\"\namount = 0.00222\n";
    struct Case {
        std::string from, to, fragment;
    };
    const Case cases[] = {
        {slew_table, "", "no tolerance for value slew"},
        {slew_table, slew_table + slew_table, "row 9 (slew): value slew is listed twice"},
        {"\"delay\"", "\"latency\"", "row 7 (latency): unknown value latency"},
        {"value  = \"delay\"\n", "", "row 7: lacks value"},
        {"\"absolute\"", "\"relative\"", "row 5 (k): k is absolute, not relative"},
        {"amount = 0.00087", "amount = -0.00087", "row 7 (delay): amount -0.00087 is not a finite"},
        {"amount = 0.00087", "amount = nan", "row 7 (delay): amount nan is not a finite"},
        {"amount = 0.00087", "amount = inf", "row 7 (delay): amount inf is not a finite"},
        {"amount = 0.00087", "amount = \"0.00087\"", "row 7 (delay): amount is not a number"},
        {"amount = 0.00087\n", "", "row 7 (delay): lacks amount"},
        {"amount = 0.00087", "amount = 0.00087\nlimit  = 1.0", "row 7: unknown key limit"},
        {"amount = 0.00087", "amount = = 0.00087", "line 38"},
        {"[[tolerance]]", "[[tolerances]]", "unknown key tolerances"}};
    for (const auto &c : cases) {
        std::string edited = text;
        edited.replace(edited.find(c.from), c.from.size(), c.to);
        kw::write_file(scratch.path("tolerances.toml"), edited);
        std::string message = error_of([&] { kw::read_tolerances(scratch.path("tolerances.toml")); });
        EXPECT_NE(message.find("tolerances.toml"), std::string::npos) << c.fragment << ": " << message;
        EXPECT_NE(message.find(c.fragment), std::string::npos) << c.fragment << ": " << message;
    }
    expect_mentions(error_of([&] { kw::read_tolerances(scratch.path("none.toml")); }), {"none.toml", "no such file"});
    kw::write_file(scratch.path("empty.toml"), "");
    expect_mentions(error_of([&] { kw::read_tolerances(scratch.path("empty.toml")); }), {"no [[tolerance]] table"});
}

TEST(ToleranceFiles, RunTableNeedsTheFiguresOfEveryRun) {
    auto figures = figures_of(true, true);
    expect_mentions(error_of([&] {
                        kw::convergence_report(figures, {"tt_reltol_1e-5", "tt_step_half"}, "make tolerances", {figures});
                    }),
                    {"figures of 1 runs for 2 runs"});
}

TEST(ToleranceFiles, ReportNamesTheRunsAndTheMultiple) {
    std::string text = toleranced_report(figures_of(true, true));
    expect_mentions(text, {"# Convergence of the watched values", "`make tolerances (kornerwatch tolerances)`",
                           "tt_reltol_1e-5, tt_step_half and tt_start_moved", "reltol to 1e-5 instead of 1e-4",
                           "halves the largest time step", "every parameter moved up by 1 percent",
                           "Each tolerance is 3 times",
                           "| delay | relative | 0.03 | " + nand_rise + " | tt_step_half | 0.09 |",
                           "| k | absolute | 0.004 | " + nand_rise + " | tt_step_half | 0.012 |"});
}

// ----------------------------------------------------------------------
// Tolerances stage
// ----------------------------------------------------------------------

namespace {

// inv_1's params under RUN, the rising output's R and d0 multiplied by scale
void write_inverter(const kw_test::Scratch &scratch, const std::string &run, double scale) {
    kw::Arc arc = kw::enumerate_arcs(kw::find_cell(kw_test::project_catalogue(), "inv_1")).front();
    kw::Json edges = kw::Json::array();
    edges.push_back({{"arc", kw::arc_json(arc)}, {"output_edge", "rise"}, {"input_edge", "fall"},
                     {"model", kw::model_json(kw_test::one_stage_model(5 * scale, 10 * scale))}});
    edges.push_back({{"arc", kw::arc_json(arc)}, {"output_edge", "fall"}, {"input_edge", "rise"},
                     {"model", kw::model_json(kw_test::one_stage_model(3, 8))}});
    kw::Json pins = kw::Json::array({{{"pin", "A"}, {"rise_ff", 2.0}, {"fall_ff", 2.2}}});
    kw::write_json(scratch.path("build/params/" + run + "/inv_1.json"),
                   {{"cell", "inv_1"}, {"edges", edges}, {"pins", pins}});
}

}  // namespace

// The simulated runs move the inverter's rising output by 0.1 and 0.2 percent and the moved-start
// run by 0.5 percent. Without the moved-start run's params the stage stops, naming the file.
TEST(ToleranceStage, MovedStartRunIsReadAndCounted) {
    kw_test::Scratch scratch("tolerance_stage");
    kw::Settings settings;
    settings.catalogue = std::string(KW_SOURCE_DIR) + "/cells/catalogue.toml";
    settings.conditions = std::string(KW_SOURCE_DIR) + "/cells/conditions.toml";
    settings.left_out = std::string(KW_SOURCE_DIR) + "/cells/left_out.toml";
    settings.watch_list = kw_test::case_file("watch", "inverter.toml");
    settings.build = scratch.path("build");
    settings.reports = scratch.path("reports");
    settings.baseline = scratch.path("baseline");
    settings.pending = scratch.path("pending");
    kw::write_file(settings.pending, "miss:*    a listed miss\n");

    write_inverter(scratch, "tt", 1.0);
    write_inverter(scratch, "tt_reltol_1e-5", 1.001);
    write_inverter(scratch, "tt_step_half", 1.002);
    expect_mentions(error_of([&] { kw::run_tolerances(settings); }),
                    {"convergence run tt_start_moved", scratch.path("build/params/tt_start_moved/inv_1.json")});

    write_inverter(scratch, "tt_start_moved", 1.005);
    ASSERT_EQ(kw::run_tolerances(settings), 0);
    std::string report = scratch.path("reports/convergence.md");
    expect_mentions(kw::read_file(report), {"tt_reltol_1e-5, tt_step_half and tt_start_moved",
                                            "Table 2 gives the largest change of each value in each run",
                                            "| delay | tt_reltol_1e-5 | ", "| delay | tt_step_half | ",
                                            "| delay | tt_start_moved | ", "| tau | tt_start_moved | "});
    auto figures = kw::read_convergence(report);
    EXPECT_EQ(figure_of(figures, "delay").run, "tt_start_moved");
    EXPECT_EQ(figure_of(figures, "delay").item, "inv_1/A-Y/rise");
    EXPECT_EQ(figure_of(figures, "tau").run, "tt_start_moved");

    std::string tolerances = scratch.path("baseline/tolerances.toml");
    EXPECT_NO_THROW(kw::check_tolerances(kw::read_tolerances(tolerances), tolerances, figures, report));
}
