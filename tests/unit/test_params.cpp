// ----------------------------------------------------------------------
// test_params.cpp    Effort numbers, parameter files and the step bench
// ----------------------------------------------------------------------
#include "fit/params.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "proofs/effort.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>
#include "support.hpp"

namespace {

using kw::Error;

using kw_test::error_of;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

kw::Arc inverter_arc() {
    kw::Arc arc;
    arc.cell = "inv_1";
    arc.related = "A";
    arc.output = "Y";
    arc.positive = false;
    return arc;
}

// one-stage model whose asymptote is S = r_kohm and D0 = r_kohm * cp_ff + d0_ps
kw::EdgeModel model_with(double r_kohm, double cp_ff, double d0_ps) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.ramp_per_slew = 1.0 / 0.6;
    model.delay_params = {r_kohm, cp_ff, 0.45, 1.1, d0_ps, 0.08, 0.0, 1.0};
    model.slew_params = {r_kohm * 1.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    model.knee = kw::SlewKnee::Fade;
    return model;
}

kw::FittedEdge inverter_edge(bool input_rise, const kw::EdgeModel &model) {
    kw::FittedEdge edge;
    edge.arc = inverter_arc();
    edge.input_rise = input_rise;
    edge.output_rise = !input_rise;
    edge.model = model;
    return edge;
}

// output fall: S = 5, D0 = 5 * 0.4 + 2 = 4; output rise: S = 8, D0 = 8 * 0.5 + 2 = 6
kw::FittedCell made_up_inverter(double rise_ff, double fall_ff) {
    kw::FittedCell cell;
    cell.cell = "inv_1";
    cell.edges = {inverter_edge(true, model_with(5, 0.4, 2)), inverter_edge(false, model_with(8, 0.5, 2))};
    cell.pins["A"] = {rise_ff, fall_ff};
    return cell;
}

// ======================================================================
// Reference inverter
// ======================================================================

TEST(ReferenceNumbers, ByHand) {
    kw::FittedCell inverter = made_up_inverter(2.0, 1.5);
    ASSERT_DOUBLE_EQ(inverter.edges[0].model.asymptote().slope_ps_per_ff, 5);
    ASSERT_DOUBLE_EQ(inverter.edges[0].model.asymptote().intercept_ps, 4);
    ASSERT_DOUBLE_EQ(inverter.edges[1].model.asymptote().slope_ps_per_ff, 8);
    ASSERT_DOUBLE_EQ(inverter.edges[1].model.asymptote().intercept_ps, 6);

    // The output fall is driven by the input rise (2.0 fF), the output rise by the input fall (1.5 fF):
    //   tau   = (2.0 * 5 + 1.5 * 8) / 2 = (10 + 12) / 2 = 11 ps
    //   p_inv = ((4 + 6) / 2) / 11 = 5 / 11
    kw::Reference reference = kw::reference_numbers(inverter);
    EXPECT_NEAR(reference.tau_ps, 11.0, 1e-9);
    EXPECT_NEAR(reference.p_inv, 5.0 / 11.0, 1e-9);

    // a factor of two on tau lies far outside the comparison above
    EXPECT_GT(std::fabs(2 * reference.tau_ps - 11.0), 1e-9);
    EXPECT_GT(std::fabs(reference.p_inv / 2 - 5.0 / 11.0), 1e-9);
}

TEST(ReferenceNumbers, SwappedCapacitancesChangeTau) {
    // tau = (1.5 * 5 + 2.0 * 8) / 2 = (7.5 + 16) / 2 = 11.75 ps
    kw::Reference reference = kw::reference_numbers(made_up_inverter(1.5, 2.0));
    EXPECT_NEAR(reference.tau_ps, 11.75, 1e-9);
    EXPECT_NEAR(reference.p_inv, 5.0 / 11.75, 1e-9);
}

TEST(ReferenceNumbers, EdgeOrderDoesNotMatter) {
    kw::FittedCell inverter = made_up_inverter(2.0, 1.5);
    std::swap(inverter.edges[0], inverter.edges[1]);
    kw::Reference reference = kw::reference_numbers(inverter);
    EXPECT_NEAR(reference.tau_ps, 11.0, 1e-9);
    EXPECT_NEAR(reference.p_inv, 5.0 / 11.0, 1e-9);
}

TEST(ReferenceNumbers, EdgeCountAndTau) {
    kw::FittedCell one_edge = made_up_inverter(2.0, 1.5);
    one_edge.edges.pop_back();
    EXPECT_CONTAINS(error_of([&] { kw::reference_numbers(one_edge); }), "exactly two edges");

    kw::FittedCell three_edges = made_up_inverter(2.0, 1.5);
    three_edges.edges.push_back(three_edges.edges.front());
    EXPECT_CONTAINS(error_of([&] { kw::reference_numbers(three_edges); }), "exactly two edges");

    kw::FittedCell no_drive = made_up_inverter(2.0, 1.5);
    no_drive.edges[0].model.delay_params[0] = 0;
    no_drive.edges[1].model.delay_params[0] = 0;
    EXPECT_CONTAINS(error_of([&] { kw::reference_numbers(no_drive); }), "tau is not positive");
}

// ======================================================================
// Effort of one edge
// ======================================================================

TEST(EffortNumbers, ByHand) {
    kw::FittedCell cell;
    cell.cell = "nand2_1";
    cell.pins["A"] = {2.4, 2.2};
    cell.pins["B"] = {2.6, 2.5};
    kw::FittedEdge edge = inverter_edge(true, model_with(3, 2, 3));
    edge.arc.cell = "nand2_1";

    // S = 3, D0 = 3 * 2 + 3 = 9, Cin of the input rise 2.4 fF, tau 11 ps:
    //   g = 2.4 * 3 / 11 = 7.2 / 11,  p = 9 / 11
    kw::Reference reference{11.0, 0.5};
    auto [g, p] = kw::effort_numbers(edge, cell, reference);
    EXPECT_NEAR(g, 7.2 / 11, 1e-9);
    EXPECT_NEAR(p, 9.0 / 11, 1e-9);

    // the input fall takes 2.2 fF
    edge.input_rise = false;
    edge.output_rise = true;
    std::tie(g, p) = kw::effort_numbers(edge, cell, reference);
    EXPECT_NEAR(g, 2.2 * 3 / 11, 1e-9);
    EXPECT_NEAR(p, 9.0 / 11, 1e-9);
}

TEST(DrivingCapacitance, InputEdgePicksItsOwn) {
    kw::FittedCell rise_larger = made_up_inverter(2.0, 1.5);
    EXPECT_EQ(kw::driving_capacitance(rise_larger.edges[0], rise_larger), 2.0);
    EXPECT_EQ(kw::driving_capacitance(rise_larger.edges[1], rise_larger), 1.5);

    kw::FittedCell fall_larger = made_up_inverter(1.5, 2.0);
    EXPECT_EQ(kw::driving_capacitance(fall_larger.edges[0], fall_larger), 1.5);
    EXPECT_EQ(kw::driving_capacitance(fall_larger.edges[1], fall_larger), 2.0);
}

TEST(DrivingCapacitance, PinWithoutCapacitance) {
    kw::FittedCell cell = made_up_inverter(2.0, 1.5);
    cell.edges[0].arc.related = "B";
    std::string message = error_of([&] { kw::driving_capacitance(cell.edges[0], cell); });
    EXPECT_CONTAINS(message, "pin B");
    EXPECT_CONTAINS(message, "inv_1");
    EXPECT_CONTAINS(error_of([&] { kw::reference_numbers(cell); }), "pin B");
}

// ======================================================================
// Parameter files
// ======================================================================

TEST(ModelJson, RoundTrip) {
    kw::EdgeModel model = model_with(6.25, 1.75, 3.125);
    model.delay_params[3] = 1.0 / 3.0;
    kw::Json parsed = kw::Json::parse(kw::model_json(model).dump());
    kw::EdgeModel back = kw::model_from_json(parsed, "params.json");
    EXPECT_EQ(back.form, model.form);
    EXPECT_EQ(back.ramp_per_slew, model.ramp_per_slew);
    EXPECT_EQ(back.delay_params, model.delay_params);
    EXPECT_EQ(back.slew_params, model.slew_params);
    EXPECT_EQ(back.delay(120, 15), model.delay(120, 15));
}

TEST(ModelJson, MissingFieldNamesIt) {
    for (const char *name : {"form", "ramp_per_slew", "delay_params", "slew_params"}) {
        kw::Json json = kw::model_json(model_with(5, 0.4, 2));
        json.erase(name);
        std::string message = error_of([&] { kw::model_from_json(json, "params.json"); });
        EXPECT_CONTAINS(message, std::string("missing field ") + name);
        EXPECT_CONTAINS(message, "params.json");
    }
}

TEST(ModelJson, UnknownForm) {
    kw::Json json = kw::model_json(model_with(5, 0.4, 2));
    json["form"] = "three-stage";
    EXPECT_CONTAINS(error_of([&] { kw::model_from_json(json, "params.json"); }), "three-stage");
}

TEST(ModelJson, NonFiniteParameterIsNotWritten) {
    kw::EdgeModel model = model_with(5, 0.4, 2);
    model.slew_params[4] = std::numeric_limits<double>::infinity();
    std::string message = error_of([&] { kw::model_json(model); });
    EXPECT_CONTAINS(message, "output slew parameter m");
    EXPECT_CONTAINS(message, "not a finite number");

    model = model_with(5, 0.4, 2);
    model.delay_params[0] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_CONTAINS(error_of([&] { kw::model_json(model); }), "delay parameter R");
}

TEST(ModelJson, NullOrTextParameterNamesTheFile) {
    for (const kw::Json &bad : {kw::Json(nullptr), kw::Json("3.5"), kw::Json::array()}) {
        SCOPED_TRACE(bad.dump());
        kw::Json json = kw::model_json(model_with(5, 0.4, 2));
        json["slew_params"][2] = bad;
        std::string message = error_of([&] { kw::model_from_json(json, "params.json"); });
        EXPECT_CONTAINS(message, "params.json");
        EXPECT_CONTAINS(message, "slew_params");
    }

    kw::Json json = kw::model_json(model_with(5, 0.4, 2));
    json["delay_params"] = 4.0;
    EXPECT_CONTAINS(error_of([&] { kw::model_from_json(json, "params.json"); }), "delay_params is not a list");
}

TEST(ModelJson, RampPerSlewMustBePositive) {
    for (const kw::Json &bad : {kw::Json(0.0), kw::Json(-1.6), kw::Json(nullptr)}) {
        kw::Json json = kw::model_json(model_with(5, 0.4, 2));
        json["ramp_per_slew"] = bad;
        std::string message = error_of([&] { kw::model_from_json(json, "params.json"); });
        EXPECT_CONTAINS(message, "params.json");
        EXPECT_CONTAINS(message, "ramp_per_slew");
    }
}

TEST(ReadParams, MissingFile) {
    std::string path = std::string(KW_SOURCE_DIR) + "/tests/cases/project/absent_params.json";
    EXPECT_CONTAINS(error_of([&] { kw::read_params(path); }), path);
}

// ======================================================================
// Step bench
// ======================================================================

// step rows of inv_1 on d = S C + D0, output fall: S 5, D0 4; output rise: S 8, D0 6, at
// the given loads each, with a training row off both lines that must be ignored
kw::Json step_points(const std::vector<double> &loads) {
    struct Edge {
        bool input_rise;
        double s, d0;
    };
    const Edge edges[] = {{true, 5, 4}, {false, 8, 6}};
    kw::Json rows = kw::Json::array();
    int id = 0;
    for (const auto &edge : edges)
        for (double load : loads) {
            kw::BenchPoint point;
            point.id = id++;
            point.arc = inverter_arc();
            point.input_rise = edge.input_rise;
            point.slew_ps = 0.6;
            point.load_ff = load;
            point.kind = kw::PointKind::Step;
            kw::Json row = kw::point_json(point);
            row["output_edge"] = edge.input_rise ? "fall" : "rise";
            row["delay_ps"] = edge.s * load + edge.d0;
            row["out_slew_ps"] = 2 * edge.s * load;
            rows.push_back(row);
        }

    kw::BenchPoint training;
    training.id = id++;
    training.arc = inverter_arc();
    training.slew_ps = 10;
    training.load_ff = 50;
    kw::Json row = kw::point_json(training);
    row["output_edge"] = "fall";
    row["delay_ps"] = 1000.0;
    row["out_slew_ps"] = 1000.0;
    rows.push_back(row);
    return {{"cell", "inv_1"}, {"points", rows}};
}

TEST(StepLines, ThreePointsGiveTheLine) {
    auto lines = kw::step_lines(step_points({40, 80, 160}), "points.json");
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_FALSE(lines[0].output_rise);
    EXPECT_TRUE(lines[0].input_rise);
    EXPECT_NEAR(lines[0].slope_ps_per_ff, 5.0, 1e-12);
    EXPECT_NEAR(lines[0].intercept_ps, 4.0, 1e-9);
    EXPECT_NEAR(lines[1].slope_ps_per_ff, 8.0, 1e-12);
    EXPECT_NEAR(lines[1].intercept_ps, 6.0, 1e-9);
}

// off a line at 1, 2 and 4 fF: 10, 13 and 20 ps give S = 47 / 14 and D0 = 6.5 by hand, in
// either order of the rows
TEST(StepLines, LeastSquaresOffALineInEitherOrder) {
    kw::Json measured = step_points({1, 2, 4});
    const double delays[] = {10, 13, 20};
    for (int i = 0; i < 3; ++i) measured["points"][i]["delay_ps"] = delays[i];
    kw::Json reversed = measured;
    std::reverse(reversed["points"].begin(), reversed["points"].end());
    for (const auto &rows : {measured, reversed}) {
        auto lines = kw::step_lines(rows, "points.json");
        ASSERT_EQ(lines.size(), 2u);
        const kw::StepLine &fall = lines[0].output_rise ? lines[1] : lines[0];
        EXPECT_NEAR(fall.slope_ps_per_ff, 47.0 / 14.0, 1e-12);
        EXPECT_NEAR(fall.intercept_ps, 6.5, 1e-12);
    }
}

TEST(StepLines, TwoOrFourPointsOrARepeatedLoadThrow) {
    EXPECT_CONTAINS(error_of([&] { kw::step_lines(step_points({40, 80}), "points.json"); }), "has 2 step points");
    EXPECT_CONTAINS(error_of([&] { kw::step_lines(step_points({40, 80, 160, 320}), "points.json"); }),
                    "has 4 step points");
    std::string message = error_of([&] { kw::step_lines(step_points({40, 80, 40}), "points.json"); });
    EXPECT_CONTAINS(message, "A-Y output fall");
    EXPECT_CONTAINS(message, "no line");
    EXPECT_TRUE(kw::step_lines(kw::Json{{"points", kw::Json::array()}}, "points.json").empty());
    EXPECT_THROW(kw::step_lines(kw::Json::object(), "points.json"), Error);
}

TEST(StepLines, NonFiniteOrMissingDelayThrows) {
    kw::Json infinite = step_points({40, 80, 160});
    infinite["points"][1]["delay_ps"] = HUGE_VAL;
    EXPECT_CONTAINS(error_of([&] { kw::step_lines(infinite, "points.json"); }), "no line");
    kw::Json missing = step_points({40, 80, 160});
    missing["points"][2].erase("delay_ps");
    EXPECT_THROW(kw::step_lines(missing, "points.json"), Error);
    kw::Json garbled = step_points({40, 80, 160});
    garbled["points"][0]["load_ff"] = "40";
    EXPECT_THROW(kw::step_lines(garbled, "points.json"), std::exception);
}

// tau = (Cin rise * S fall + Cin fall * S rise) / 2 = (2.0 * 5 + 1.5 * 8) / 2 = 11 ps,
// p_inv = ((4 + 6) / 2) / 11; the model of made_up_inverter carries the same lines
TEST(StepReference, ByHandAndAgainstTheModel) {
    kw::FittedCell inverter = made_up_inverter(2.0, 1.5);
    kw::Reference bench = kw::step_reference(kw::step_lines(step_points({40, 80, 160}), "p"), inverter);
    EXPECT_NEAR(bench.tau_ps, 11.0, 1e-9);
    EXPECT_NEAR(bench.p_inv, 5.0 / 11.0, 1e-9);

    kw::Reference model = kw::reference_numbers(inverter);
    EXPECT_NEAR(model.tau_ps, bench.tau_ps, 1e-9);
    EXPECT_NEAR(model.p_inv, bench.p_inv, 1e-9);
}

// swapped input edges give (1.5 * 5 + 2.0 * 8) / 2 = 11.75 ps
TEST(StepReference, SwappedCapacitancesChangeTau) {
    kw::Reference bench =
        kw::step_reference(kw::step_lines(step_points({40, 80, 160}), "p"), made_up_inverter(1.5, 2.0));
    EXPECT_NEAR(bench.tau_ps, 11.75, 1e-9);
}

TEST(StepReference, MissingEdgeOrPinThrows) {
    auto lines = kw::step_lines(step_points({40, 80, 160}), "p");
    auto one = lines;
    one.pop_back();
    EXPECT_CONTAINS(error_of([&] { kw::step_reference(one, made_up_inverter(2.0, 1.5)); }), "one line for each");
    auto same = lines;
    same[1].output_rise = same[0].output_rise;
    EXPECT_THROW(kw::step_reference(same, made_up_inverter(2.0, 1.5)), Error);
    kw::FittedCell no_pin = made_up_inverter(2.0, 1.5);
    no_pin.pins.clear();
    EXPECT_CONTAINS(error_of([&] { kw::step_reference(lines, no_pin); }), "pin A");
}

// model lines S 5, D0 4 and S 8, D0 6 against bench lines moved each side of the tolerances
TEST(LineChecks, EachSideOfTheTolerances) {
    kw::FittedCell inverter = made_up_inverter(2.0, 1.5);
    auto lines = kw::step_lines(step_points({40, 80, 160}), "p");
    for (const auto &check : kw::line_checks(inverter, lines)) EXPECT_TRUE(check.ok) << check.arc;

    struct Case {
        double slope_scale, intercept_scale;
        bool ok;
    };
    const double s = kw::tau_tolerance, p = kw::p_tolerance;
    const Case cases[] = {{1 / (1 + s * 0.99), 1, true}, {1 / (1 + s * 1.01), 1, false},
                          {1, 1 / (1 - p * 0.99), true}, {1, 1 / (1 - p * 1.01), false}};
    for (const auto &c : cases) {
        auto moved = lines;
        moved[0].slope_ps_per_ff *= c.slope_scale;
        moved[0].intercept_ps *= c.intercept_scale;
        auto checks = kw::line_checks(inverter, moved);
        EXPECT_EQ(checks[0].ok, c.ok) << c.slope_scale << " " << c.intercept_scale;
        EXPECT_TRUE(checks[1].ok);
    }

    auto orphan = lines;
    orphan[0].arc.related = "B";
    EXPECT_CONTAINS(error_of([&] { kw::line_checks(inverter, orphan); }), "no fitted model");
}

kw::Json charge_rows(const std::vector<std::pair<bool, double>> &values) {
    kw::Json rows = kw::Json::array();
    for (const auto &[rise, value] : values) {
        kw::BenchPoint point;
        point.arc = inverter_arc();
        point.input_rise = rise;
        kw::Json row = kw::point_json(point);
        row["capacitance_ff"] = value;
        rows.push_back(row);
    }
    return rows;
}

TEST(CapacitanceChecks, EachSideOfTheToleranceAndMissingRows) {
    const double c = kw::capacitance_tolerance;
    kw::Json measured = {{"charges", charge_rows({{true, 2.0 * (1 + 0.99 * c)}, {false, 2.0 * (1 + 1.01 * c)}})},
                         {"series_charges", charge_rows({{true, 2.0}, {false, 2.0}})}};
    auto checks = kw::capacitance_checks("inv_1", measured, "p");
    ASSERT_EQ(checks.size(), 2u);
    for (const auto &check : checks) EXPECT_EQ(check.ok, check.input_rise) << check.input_rise;

    kw::Json one_series = {{"charges", charge_rows({{true, 2.0}, {false, 2.0}})},
                           {"series_charges", charge_rows({{true, 2.0}})}};
    EXPECT_CONTAINS(error_of([&] { kw::capacitance_checks("inv_1", one_series, "p"); }), "A-Y input fall");
    kw::Json no_series = {{"charges", charge_rows({{true, 2.0}})}, {"series_charges", kw::Json::array()}};
    EXPECT_CONTAINS(error_of([&] { kw::capacitance_checks("inv_1", no_series, "p"); }), "no series-resistor");
    kw::Json extra = {{"charges", charge_rows({{true, 2.0}})}, {"series_charges", charge_rows({{true, 2.0}, {false, 2.0}})}};
    EXPECT_THROW(kw::capacitance_checks("inv_1", extra, "p"), Error);

    // the charge rows are read as strictly as for the written pin capacitance
    kw::Json garbled = {{"charges", charge_rows({{true, 2.0}, {false, 2.0}})},
                        {"series_charges", charge_rows({{true, 2.0}, {false, 2.0}})}};
    garbled["series_charges"][1]["capacitance_ff"] = "2.0";
    EXPECT_CONTAINS(error_of([&] { kw::capacitance_checks("inv_1", garbled, "p"); }), "not a finite positive number");
    kw::Json twice = {{"charges", charge_rows({{true, 2.0}, {false, 2.0}, {true, 2.1}})},
                      {"series_charges", charge_rows({{true, 2.0}, {false, 2.0}})}};
    EXPECT_CONTAINS(error_of([&] { kw::capacitance_checks("inv_1", twice, "p"); }), "A-Y input rise is given twice");
}

TEST(PinCapacitance, EachEdgeAndAMissingPin) {
    kw::FittedCell cell;
    cell.cell = "inv_1";
    cell.pins["A"] = {2.0, 1.9};
    EXPECT_EQ(kw::pin_capacitance(cell, "A", true), 2.0);
    EXPECT_EQ(kw::pin_capacitance(cell, "A", false), 1.9);
    std::string message = error_of([&] { kw::pin_capacitance(cell, "B", true); });
    EXPECT_CONTAINS(message, "inv_1");
    EXPECT_CONTAINS(message, "no capacitance of pin B");
}

// ======================================================================
// Pin capacitance
// ======================================================================

// A passes to Y under either level of S; S has one sensitising state
kw::CellSpec pin_cell() {
    kw::CellSpec cell;
    cell.name = "kwcase_pins";
    cell.inputs = {"A", "S"};
    cell.outputs = {{"Y", kw::Function::parse("(A&S)|(A&!S)")}};
    return cell;
}

kw::Arc pin_arc(const std::string &related, const std::string &side, bool level) {
    kw::Arc arc;
    arc.cell = "kwcase_pins";
    arc.related = related;
    arc.output = "Y";
    arc.side = {{side, level}};
    arc.positive = true;
    return arc;
}

kw::Json charge_row(const kw::Arc &arc, const kw::Json &edge, const kw::Json &value) {
    kw::BenchPoint point;
    point.arc = arc;
    kw::Json row = kw::point_json(point);
    row["input_edge"] = edge;
    row["capacitance_ff"] = value;
    return row;
}

// A at S=0 and S=1 with the given rise and fall values, then S at A=1
kw::Json pin_rows(double rise_s0, double fall_s0, double rise_s1, double fall_s1) {
    return {charge_row(pin_arc("A", "S", false), "rise", rise_s0), charge_row(pin_arc("A", "S", false), "fall", fall_s0),
            charge_row(pin_arc("A", "S", true), "rise", rise_s1),  charge_row(pin_arc("A", "S", true), "fall", fall_s1),
            charge_row(pin_arc("S", "A", true), "rise", 1.5),      charge_row(pin_arc("S", "A", true), "fall", 1.6)};
}

kw::Json reversed(const kw::Json &rows) {
    kw::Json out = kw::Json::array();
    for (auto it = rows.rbegin(); it != rows.rend(); ++it) out.push_back(*it);
    return out;
}

TEST(PinCapacitances, LargestStatePerEdgeInEitherOrder) {
    struct Case {
        kw::Json rows;
        double rise, fall;
    };

    // rise is largest in one state and fall in the other, so a single maximum over both
    // edges, or the edges swapped, gives other numbers
    const Case cases[] = {{pin_rows(2.0, 1.1, 1.4, 1.7), 2.0, 1.7}, {pin_rows(1.4, 1.7, 2.0, 1.1), 2.0, 1.7},
                          {pin_rows(1.1, 2.0, 1.7, 1.4), 1.7, 2.0}, {pin_rows(1.7, 1.4, 1.1, 2.0), 1.7, 2.0}};
    for (const auto &c : cases)
        for (const kw::Json &rows : {c.rows, reversed(c.rows)}) {
            SCOPED_TRACE(rows.dump());
            auto pins = kw::pin_capacitances(rows, pin_cell(), "points.json");
            ASSERT_EQ(pins.size(), 2u);
            EXPECT_EQ(pins["A"].first, c.rise);
            EXPECT_EQ(pins["A"].second, c.fall);
            EXPECT_EQ(pins["S"].first, 1.5);
            EXPECT_EQ(pins["S"].second, 1.6);
        }
}

TEST(PinCapacitances, MissingPinOrEdgeThrows) {
    for (int drop : {0, 1, 2, 3, 4, 5}) {
        kw::Json rows = pin_rows(2.0, 1.1, 1.4, 1.7);
        rows.erase(drop);
        if (drop < 4) {
            // the other state of A still gives the edge
            EXPECT_NO_THROW(kw::pin_capacitances(rows, pin_cell(), "points.json")) << drop;
            continue;
        }
        std::string message = error_of([&] { kw::pin_capacitances(rows, pin_cell(), "points.json"); });
        EXPECT_CONTAINS(message, "points.json");
        EXPECT_CONTAINS(message, "no capacitance of pin S for both edges");
    }

    kw::Json no_fall = pin_rows(2.0, 1.1, 1.4, 1.7);
    no_fall.erase(3);
    no_fall.erase(1);
    std::string message = error_of([&] { kw::pin_capacitances(no_fall, pin_cell(), "points.json"); });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "pin A");

    message = error_of([&] { kw::pin_capacitances(kw::Json::array(), pin_cell(), "points.json"); });
    EXPECT_CONTAINS(message, "no capacitance of pin A");

    kw::Json no_value = pin_rows(2.0, 1.1, 1.4, 1.7);
    no_value[2].erase("capacitance_ff");
    message = error_of([&] { kw::pin_capacitances(no_value, pin_cell(), "points.json"); });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "missing field capacitance_ff");

    EXPECT_CONTAINS(error_of([&] { kw::pin_capacitances(kw::Json::object(), pin_cell(), "points.json"); }),
                    "points.json");
}

TEST(PinCapacitances, GarbledEdgeThrows) {
    for (const kw::Json &edge : {kw::Json("rising"), kw::Json("Rise"), kw::Json(""), kw::Json(1)}) {
        kw::Json rows = pin_rows(2.0, 1.1, 1.4, 1.7);
        rows[1]["input_edge"] = edge;
        std::string message = error_of([&] { kw::pin_capacitances(rows, pin_cell(), "points.json"); });
        EXPECT_CONTAINS(message, "points.json");
        EXPECT_CONTAINS(message, "A-Y-S=0");
        EXPECT_CONTAINS(message, edge.dump());
    }
}

TEST(PinCapacitances, ValueMustBeFiniteAndPositive) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    for (const kw::Json &value : {kw::Json(0.0), kw::Json(-1e-6), kw::Json(-1.4), kw::Json(nan), kw::Json(inf),
                                  kw::Json("1.4"), kw::Json(nullptr)}) {
        kw::Json rows = pin_rows(2.0, 1.1, 1.4, 1.7);
        rows[2]["capacitance_ff"] = value;
        std::string message = error_of([&] { kw::pin_capacitances(rows, pin_cell(), "points.json"); });
        EXPECT_CONTAINS(message, "points.json");
        EXPECT_CONTAINS(message, "A-Y-S=1 input rise");
        EXPECT_CONTAINS(message, "not a finite positive number");
    }
    kw::Json nan_rows = pin_rows(2.0, 1.1, nan, 1.7);
    EXPECT_CONTAINS(error_of([&] { kw::pin_capacitances(nan_rows, pin_cell(), "points.json"); }), "is nan fF");

    // just above zero is taken
    auto pins = kw::pin_capacitances(pin_rows(1e-6, 1.1, 1e-6, 1.7), pin_cell(), "points.json");
    EXPECT_EQ(pins["A"].first, 1e-6);
}

TEST(PinCapacitances, UnknownPinThrows) {
    kw::Json rows = pin_rows(2.0, 1.1, 1.4, 1.7);
    rows.push_back(charge_row(pin_arc("B", "S", true), "rise", 1.2));
    std::string message = error_of([&] { kw::pin_capacitances(rows, pin_cell(), "points.json"); });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "pin B");
    EXPECT_CONTAINS(message, "kwcase_pins");

    // the output is no input either
    rows = pin_rows(2.0, 1.1, 1.4, 1.7);
    rows[0]["arc"]["related"] = "Y";
    EXPECT_CONTAINS(error_of([&] { kw::pin_capacitances(rows, pin_cell(), "points.json"); }), "pin Y");
}

// ======================================================================
// Agreement
// ======================================================================

TEST(Agrees, EachSideOfTolerance) {
    EXPECT_TRUE(kw::agrees(10.99, 10, 0.10));
    EXPECT_FALSE(kw::agrees(11.01, 10, 0.10));
    EXPECT_TRUE(kw::agrees(9.01, 10, 0.10));
    EXPECT_FALSE(kw::agrees(8.99, 10, 0.10));

    // a negative hand number scales by its size
    EXPECT_TRUE(kw::agrees(-10.99, -10, 0.10));
    EXPECT_FALSE(kw::agrees(-11.01, -10, 0.10));
}

TEST(Agrees, NonFiniteAndZeroHand) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(kw::agrees(nan, 10, 0.10));
    EXPECT_FALSE(kw::agrees(10, nan, 0.10));
    EXPECT_FALSE(kw::agrees(inf, 10, 0.10));
    EXPECT_FALSE(kw::agrees(0, 0, 0.10));
    EXPECT_FALSE(kw::agrees(1e-12, 0, 0.10));
}

// ======================================================================
// Listed step-bench misses
// ======================================================================

std::string effort_case(const std::string &name) { return std::string(KW_SOURCE_DIR) + "/tests/cases/effort/" + name; }

TEST(ListedLines, ReadsRows) {
    auto rows = kw::read_listed_lines(effort_case("good.toml"));
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].cell, "xnor2_1");
    EXPECT_EQ(rows[0].arc, "B-Y-A=0");
    EXPECT_EQ(rows[0].output_edge, "fall");
    EXPECT_TRUE(kw::read_listed_lines(effort_case("empty.toml")).empty());
}

TEST(ListedLines, BadFilesNameThemselves) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"absent.toml", "no such file"},           {"garbled.toml", "garbled.toml"},
        {"bad_edge.toml", "rise or fall"},         {"repeated.toml", "listed twice"},
        {"unknown_key.toml", "unknown key worst"}, {"no_note.toml", "lacks one of"}};
    for (const auto &[name, fragment] : cases) {
        SCOPED_TRACE(name);
        std::string message = error_of([&] { kw::read_listed_lines(effort_case(name)); });
        EXPECT_CONTAINS(message, name);
        EXPECT_CONTAINS(message, fragment);
    }
}

// a listed line that comes to agree must leave the list
TEST(ListedLines, ListedMustStillMiss) {
    EXPECT_TRUE(kw::line_passes(true, false));
    EXPECT_FALSE(kw::line_passes(false, false));
    EXPECT_TRUE(kw::line_passes(false, true));
    EXPECT_FALSE(kw::line_passes(true, true));
}

}  // namespace
