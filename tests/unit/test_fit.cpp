// ----------------------------------------------------------------------
// test_fit.cpp    Unit tests of the delay model and its fit
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "fit/model.hpp"
#include "support.hpp"

namespace {

using kw_test::kRampPerSlew;

kw::EdgeModel known_model(double d0_ps = 5.0) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {3.5, 2.0, 0.45, 1.1, d0_ps, 0.08, 4.0, 6.0};
    model.slew_params = {4.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    model.knee = kw::SlewKnee::Fade;
    return model;
}

struct Worst {
    double ratio = 0;
    size_t index = 0;
};

Worst worst_of(const kw::EdgeModel &model, const std::vector<kw::Point> &points, bool delay) {
    Worst worst;
    for (size_t i = 0; i < points.size(); ++i) {
        const kw::Point &point = points[i];
        double measured = delay ? point.delay_ps : point.out_slew_ps;
        double modelled = delay ? model.delay(point.slew_ps, point.load_ff) : model.slew(point.slew_ps, point.load_ff);
        double ratio = std::fabs(modelled - measured) / kw::bound_ps(measured);
        if (ratio > worst.ratio) worst = {ratio, i};
    }
    return worst;
}

using kw_test::error_of;
using kw_test::grid_points;

}  // namespace

// ----------------------------------------------------------------------
// Charge time
// ----------------------------------------------------------------------
TEST(ChargeTime, ContinuousValueAndSlopeAtJoint) {
    double ramp = 100.0, vt = 0.4, alpha = 1.3;
    double joint = ramp * (1.0 - vt) / (alpha + 1.0);
    double step = 1e-4;

    EXPECT_NEAR(kw::charge_time(joint, ramp, vt, alpha), ramp, 1e-9);
    EXPECT_NEAR(kw::charge_time(joint - 1e-9, ramp, vt, alpha), kw::charge_time(joint + 1e-9, ramp, vt, alpha), 1e-6);

    double below = (kw::charge_time(joint, ramp, vt, alpha) - kw::charge_time(joint - step, ramp, vt, alpha)) / step;
    double above = (kw::charge_time(joint + step, ramp, vt, alpha) - kw::charge_time(joint, ramp, vt, alpha)) / step;
    EXPECT_NEAR(below, 1.0, 1e-3);
    EXPECT_NEAR(above, 1.0, 1e-9);
}

TEST(ChargeTime, ZeroRampIsCharge) {
    EXPECT_EQ(kw::charge_time(0.0, 0.0, 0.4, 1.3), 0.0);
    EXPECT_EQ(kw::charge_time(7.5, 0.0, 0.4, 1.3), 7.5);
    EXPECT_TRUE(std::isfinite(kw::charge_time(1e-12, 0.0, 0.4, 1.3)));
}

TEST(ChargeTime, NoChargeWaitsForThreshold) {
    EXPECT_NEAR(kw::charge_time(0.0, 200.0, 0.35, 1.0), 70.0, 1e-12);
}

// ----------------------------------------------------------------------
// Model by hand
// ----------------------------------------------------------------------
// R 2 kOhm, Cp 1 fF, vt 0.5, alpha 1, d0 3 ps, kT 0.1, lag L 6 ps with CL 4 fF, slew 60 ps so
// T = 100 ps, joint at q = 25 ps.
// Load 4 fF: x = 2 (4 + 1) = 10 ps, below the joint, so t = 50 + 50 sqrt(2 * 10 / 50) = 81.6228 ps,
//   lag 6 * 4 / 8 = 3 ps, d = 81.6228 - 50 + 3 + 10 + 3 = 47.6228 ps.
// Load 19 fF: x = 40 ps, past the joint, so t = 100 + 40 - 25 = 115 ps, lag 6 * 19 / 23 = 4.956522 ps,
//   d = 115 - 50 + 3 + 10 + 4.956522 = 82.956522 ps.
// A charge of 2 x in place of x would give 60.72 ps at 4 fF.
TEST(EdgeModel, DelayByHand) {
    kw::EdgeModel model;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {2.0, 1.0, 0.5, 1.0, 3.0, 0.1, 6.0, 4.0};

    EXPECT_NEAR(model.delay(60.0, 4.0), 16.0 + 50.0 * std::sqrt(0.4), 1e-9);
    EXPECT_NEAR(model.delay(60.0, 4.0), 47.6228, 1e-4);
    EXPECT_NEAR(model.delay(60.0, 19.0), 82.956522, 1e-6);
}

// Same stage with m 0.1 and knee 100 ps, slew 60 ps (T = 100 ps), load 4 fF (x = 10 ps):
//   t(16) = 50 + 50 sqrt(32 / 50) = 90 ps, t(4) = 50 + 50 sqrt(8 / 50) = 70 ps, spread 20 ps,
//   floor 0.1 * 100^3 / (100^2 + 100^2) = 5 ps, slew 25 ps.
// At slew 0 the floor is gone and the slew is 1.2 x = 12 ps.
TEST(EdgeModel, SlewByHand) {
    kw::EdgeModel model;
    model.ramp_per_slew = kRampPerSlew;
    model.slew_params = {2.0, 1.0, 0.5, 1.0, 0.1, 100.0};
    model.knee = kw::SlewKnee::Fade;

    EXPECT_NEAR(model.slew(60.0, 4.0), 25.0, 1e-9);
    EXPECT_NEAR(model.slew(0.0, 4.0), 12.0, 1e-12);
}

TEST(EdgeModel, WrongParameterCountThrows) {
    kw::EdgeModel model = known_model();
    model.delay_params.pop_back();
    EXPECT_NE(error_of([&] { model.delay(10.0, 1.0); }).find("holds 7 parameters, needs 8"), std::string::npos);

    model = known_model();
    model.slew_params.push_back(1.0);
    EXPECT_NE(error_of([&] { model.slew(10.0, 1.0); }).find("holds 7 parameters, needs 6"), std::string::npos);
}

TEST(EdgeModel, BadQueryThrows) {
    kw::EdgeModel model = known_model();
    EXPECT_NE(error_of([&] { model.delay(10.0, -1.0); }).find("load -1 fF"), std::string::npos);
    EXPECT_NE(error_of([&] { model.slew(std::nan(""), 1.0); }).find("slew nan ps"), std::string::npos);
}

TEST(EdgeModel, ParameterNames) {
    kw::EdgeModel model = known_model();
    EXPECT_EQ(model.delay_param_names().size(), model.delay_params.size());
    EXPECT_EQ(model.slew_param_names().size(), model.slew_params.size());
    EXPECT_EQ(model.delay_param_names().front(), "R");
    EXPECT_EQ(model.slew_param_names().back(), "knee");
}

// ----------------------------------------------------------------------
// Asymptote
// ----------------------------------------------------------------------
TEST(EdgeModel, AsymptoteMatchesFastInputDelay) {
    kw::EdgeModel model = known_model();
    double light = 1e6, heavy = 2e6;
    double delay_light = model.delay(0.0, light);
    double delay_heavy = model.delay(0.0, heavy);
    double slope = (delay_heavy - delay_light) / (heavy - light);
    double intercept = delay_light - slope * light;

    kw::Asymptote line = model.asymptote();
    EXPECT_NEAR(line.slope_ps_per_ff, slope, 1e-9);
    EXPECT_NEAR(line.intercept_ps, intercept, 1e-3);
    EXPECT_NEAR(line.slope_ps_per_ff, 3.5, 1e-12);
    EXPECT_NEAR(line.intercept_ps, 3.5 * 2.0 + 5.0 + 4.0, 1e-12);
}

// ----------------------------------------------------------------------
// Bound
// ----------------------------------------------------------------------
TEST(Bound, EachSideOfKnee) {
    EXPECT_DOUBLE_EQ(kw::bound_ps(39.9), 2.0);
    EXPECT_DOUBLE_EQ(kw::bound_ps(40.0), 2.0);
    EXPECT_DOUBLE_EQ(kw::bound_ps(40.1), 2.005);
    EXPECT_DOUBLE_EQ(kw::bound_ps(0.0), 2.0);
    EXPECT_DOUBLE_EQ(kw::bound_ps(-60.0), 3.0);
}

// ----------------------------------------------------------------------
// Fit
// ----------------------------------------------------------------------
TEST(Fit, RecoversKnownParameters) {
    kw::EdgeModel truth = known_model();
    kw::FitResult result = kw::fit_edge(grid_points(truth), kw::Form::OneStage, kRampPerSlew, nullptr, kw::SlewKnee::Fade);

    ASSERT_EQ(result.model.delay_params.size(), truth.delay_params.size());
    ASSERT_EQ(result.model.slew_params.size(), truth.slew_params.size());
    for (size_t i = 0; i < truth.delay_params.size(); ++i)
        EXPECT_NEAR(result.model.delay_params[i], truth.delay_params[i], 1e-3 * std::fabs(truth.delay_params[i]))
            << "delay parameter " << i;
    for (size_t i = 0; i < truth.slew_params.size(); ++i)
        EXPECT_NEAR(result.model.slew_params[i], truth.slew_params[i], 1e-3 * std::fabs(truth.slew_params[i]))
            << "slew parameter " << i;
    EXPECT_LT(result.worst_delay_ratio, 1e-3);
    EXPECT_LT(result.worst_slew_ratio, 1e-3);
    EXPECT_EQ(result.model.ramp_per_slew, kRampPerSlew);
    EXPECT_EQ(result.model.form, kw::Form::OneStage);
}

TEST(Fit, NegativeDelaysAreAccepted) {
    kw::EdgeModel truth = known_model(-30.0);
    std::vector<kw::Point> points = grid_points(truth);
    ASSERT_LT(points.front().delay_ps, 0.0);

    kw::FitResult result = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
    EXPECT_NEAR(result.model.delay_params[4], -30.0, 0.03);
    EXPECT_LT(result.worst_delay_ratio, 1e-3);
}

// The fastest slew holds one load only, so the seed line is taken over every point.
TEST(Fit, FastestSlewWithOneLoad) {
    kw::EdgeModel truth = known_model();
    std::vector<kw::Point> points = grid_points(truth);
    points.erase(points.begin() + 1, points.begin() + 5);

    kw::FitResult result = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew, nullptr, kw::SlewKnee::Fade);
    EXPECT_LT(result.worst_delay_ratio, 1e-3);
    EXPECT_LT(result.worst_slew_ratio, 1e-3);
    EXPECT_NEAR(result.model.delay_params[0], truth.delay_params[0], 1e-3 * truth.delay_params[0]);
}

TEST(Fit, SameInputSameBits) {
    std::vector<kw::Point> points = grid_points(known_model());
    points[7].delay_ps *= 1.03;
    points[12].out_slew_ps *= 0.96;

    kw::FitResult first = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
    kw::FitResult second = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
    EXPECT_EQ(first.model.delay_params, second.model.delay_params);
    EXPECT_EQ(first.model.slew_params, second.model.slew_params);
    EXPECT_EQ(first.worst_delay_ratio, second.worst_delay_ratio);
    EXPECT_EQ(first.worst_slew_ratio, second.worst_slew_ratio);
}

// One point is pulled far off and another a little, once with the far one first and once last.
TEST(Fit, WorstDelayRatioFirstAndLast) {
    for (bool far_first : {true, false}) {
        std::vector<kw::Point> points = grid_points(known_model());
        size_t far = far_first ? 0 : points.size() - 1;
        size_t near = far_first ? points.size() - 1 : 0;
        points[far].delay_ps *= 1.4;
        points[near].delay_ps *= 1.1;

        kw::FitResult result = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
        Worst worst = worst_of(result.model, points, true);
        EXPECT_EQ(worst.index, far) << "far point first: " << far_first;
        EXPECT_DOUBLE_EQ(result.worst_delay_ratio, worst.ratio) << "far point first: " << far_first;
        EXPECT_GT(result.worst_delay_ratio, 1.0);
    }
}

TEST(Fit, WorstSlewRatioFirstAndLast) {
    for (bool far_first : {true, false}) {
        std::vector<kw::Point> points = grid_points(known_model());
        size_t far = far_first ? 0 : points.size() - 1;
        size_t near = far_first ? points.size() - 1 : 0;
        points[far].out_slew_ps *= 1.4;
        points[near].out_slew_ps *= 1.1;

        kw::FitResult result = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
        Worst worst = worst_of(result.model, points, false);
        EXPECT_EQ(worst.index, far) << "far point first: " << far_first;
        EXPECT_DOUBLE_EQ(result.worst_slew_ratio, worst.ratio) << "far point first: " << far_first;
        EXPECT_GT(result.worst_slew_ratio, 1.0);
    }
}

TEST(Fit, FewerPointsThanParametersThrows) {
    std::vector<kw::Point> points = grid_points(known_model());
    std::vector<kw::Point> eight = {points[0], points[6], points[12], points[18], points[24], points[4], points[20],
                                    points[2]};
    std::vector<kw::Point> seven(eight.begin(), eight.end() - 1);

    std::string message = error_of([&] { kw::fit_edge(seven, kw::Form::OneStage, kRampPerSlew); });
    EXPECT_NE(message.find("7 points"), std::string::npos) << message;
    EXPECT_NE(message.find("at least 8"), std::string::npos) << message;
    EXPECT_NO_THROW(kw::fit_edge(eight, kw::Form::OneStage, kRampPerSlew));
    EXPECT_THROW(kw::fit_edge({}, kw::Form::OneStage, kRampPerSlew), kw::Error);
}

TEST(Fit, BadValueNamesPoint) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    struct Case {
        double kw::Point::*field;
        double value;
        const char *name;
    };
    const Case cases[] = {
        {&kw::Point::slew_ps, 0.0, "has slew 0"},
        {&kw::Point::slew_ps, -10.0, "has slew -10"},
        {&kw::Point::slew_ps, nan, "has slew nan"},
        {&kw::Point::load_ff, 0.0, "has load 0"},
        {&kw::Point::load_ff, -1.0, "has load -1"},
        {&kw::Point::load_ff, nan, "has load nan"},
        {&kw::Point::out_slew_ps, 0.0, "has output slew 0"},
        {&kw::Point::out_slew_ps, -4.0, "has output slew -4"},
        {&kw::Point::out_slew_ps, nan, "has output slew nan"},
        {&kw::Point::delay_ps, nan, "has delay nan"},
        {&kw::Point::delay_ps, inf, "has delay inf"},
    };

    for (const auto &bad : cases) {
        std::vector<kw::Point> points = grid_points(known_model());
        points[3].*bad.field = bad.value;
        std::string message = error_of([&] { kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew); });
        EXPECT_NE(message.find("point 3"), std::string::npos) << bad.name << ": " << message;
        EXPECT_NE(message.find(bad.name), std::string::npos) << bad.name << ": " << message;
    }
}

TEST(Fit, BadRampPerSlewThrows) {
    std::vector<kw::Point> points = grid_points(known_model());
    EXPECT_NE(error_of([&] { kw::fit_edge(points, kw::Form::OneStage, 0.0); }).find("ramp per slew"),
              std::string::npos);
    EXPECT_THROW(kw::fit_edge(points, kw::Form::OneStage, std::nan("")), kw::Error);
}

// ----------------------------------------------------------------------
// Forms
// ----------------------------------------------------------------------
TEST(Form, NamesRoundTrip) {
    EXPECT_EQ(kw::form_name(kw::Form::OneStage), "one-stage");
    EXPECT_EQ(kw::form_name(kw::Form::TwoStage), "two-stage");
    EXPECT_EQ(kw::parse_form("one-stage"), kw::Form::OneStage);
    EXPECT_EQ(kw::parse_form("two-stage"), kw::Form::TwoStage);
    EXPECT_NE(error_of([] { kw::parse_form("three-stage"); }).find("'three-stage'"), std::string::npos);
    EXPECT_THROW(kw::parse_form(""), kw::Error);
}
