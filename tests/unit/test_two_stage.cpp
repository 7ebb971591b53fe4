// ----------------------------------------------------------------------
// test_two_stage.cpp    Unit tests of the two-stage form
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

// buf_8-like arc: a first stage with a fixed internal load ahead of a strong output stage
kw::EdgeModel two_stage_model() {
    kw::EdgeModel model;
    model.form = kw::Form::TwoStage;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {0.8, 20.0, 0.4, 1.2, 4.0, 0.02, 3.0, 10.0, 30.0, 0.03, 25.0, 0.35, 1.1};
    model.slew_params = {1.0, 15.0, 0.45, 1.1, 0.2, 300.0, 20.0, 0.5, 0.6, 40.0, 2.0};
    model.knee = kw::SlewKnee::Fade;
    return model;
}

kw::EdgeModel one_stage_model() {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {3.5, 2.0, 0.45, 1.1, 5.0, 0.08, 4.0, 6.0};
    model.slew_params = {4.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    model.knee = kw::SlewKnee::Fade;
    return model;
}

using kw_test::error_of;
using kw_test::grid_points;
using kw_test::expect_mentions;

}  // namespace

// ----------------------------------------------------------------------
// Model by hand
// ----------------------------------------------------------------------
// Output stage R 2 kOhm, Cp 1 fF, vt 0.5, alpha 1, d0 3 ps, kT 0.1, no lag; first stage T20 20 ps,
// beta 0.5, q1 4 ps, vt1 0.5, alpha1 1. Slew 60 ps, so T = 100 ps and T2 = 20 + 50 = 70 ps.
// First stage: joint at 25 ps, t(4) = 50 + 50 sqrt(8 / 50) = 70 ps, so it adds 70 - 50 = 20 ps.
// Load 19 fF: x = 40 ps, past the output joint of 17.5 ps, so t = 70 + 40 - 17.5 = 92.5 ps,
//   and d = 20 + 92.5 - 35 + 3 + 10 = 90.5 ps.
// Load 4 fF: x = 10 ps, t = 35 + 35 sqrt(20 / 35) = 61.4575 ps, d = 20 + 26.4575 + 13 = 59.4575 ps.
TEST(TwoStage, DelayByHand) {
    kw::EdgeModel model;
    model.form = kw::Form::TwoStage;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {2.0, 1.0, 0.5, 1.0, 3.0, 0.1, 0.0, 1.0, 20.0, 0.5, 4.0, 0.5, 1.0};

    EXPECT_NEAR(model.delay(60.0, 19.0), 90.5, 1e-9);
    EXPECT_NEAR(model.delay(60.0, 4.0), 33.0 + 35.0 * std::sqrt(20.0 / 35.0), 1e-9);
    EXPECT_NEAR(model.delay(60.0, 4.0), 59.4575, 1e-4);
}

// Output stage R 2, Cp 1, vt 0.5, alpha 1, m 0.1, knee 100 ps; T20 20 ps, beta 0.5, gamma 0.5,
// x0 20 ps, s0 1.5 ps. Slew 60 ps: T = 100 ps, T2 = 20 + 0.5 * 10 = 25 ps, joint 6.25 ps.
// Load 4 fF, x = 10 ps: t(16) = 25 + 16 - 6.25 = 34.75 ps, t(4) = 12.5 + 12.5 sqrt(8 / 12.5) = 22.5 ps,
// spread 12.25 ps; floor 0.1 * 25^3 / (25^2 + 100^2) = 0.147059 ps, faded by 1 + 10 / 20 to
// 0.098039 ps; slew 12.25 + 0.098039 + 1.5 = 13.848039 ps.
TEST(TwoStage, SlewByHand) {
    kw::EdgeModel model;
    model.form = kw::Form::TwoStage;
    model.ramp_per_slew = kRampPerSlew;
    model.slew_params = {2.0, 1.0, 0.5, 1.0, 0.1, 100.0, 20.0, 0.5, 0.5, 20.0, 1.5};
    model.knee = kw::SlewKnee::Fade;

    EXPECT_NEAR(model.slew(60.0, 4.0), 13.848039, 1e-6);
}

// With the hand model above, D0 = R Cp + T20 (1/2 - (1 - vt) / (alpha + 1)) + d0 + L + q1
// = 2 + 20 * 0.25 + 3 + 4 = 14 ps and S = R = 2 ps/fF.
TEST(TwoStage, AsymptoteByHandAndAtHeavyLoad) {
    kw::EdgeModel model;
    model.form = kw::Form::TwoStage;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {2.0, 1.0, 0.5, 1.0, 3.0, 0.1, 0.0, 1.0, 20.0, 0.5, 4.0, 0.5, 1.0};

    kw::Asymptote line = model.asymptote();
    EXPECT_NEAR(line.slope_ps_per_ff, 2.0, 1e-12);
    EXPECT_NEAR(line.intercept_ps, 14.0, 1e-12);
    for (double load : {500.0, 1000.0})
        EXPECT_NEAR(model.delay(0.0, load), line.slope_ps_per_ff * load + line.intercept_ps, 1e-9);
}

TEST(TwoStage, WrongParameterCountThrows) {
    kw::EdgeModel model = two_stage_model();
    model.delay_params.pop_back();
    expect_mentions(error_of([&] { model.delay(10.0, 1.0); }), {"two-stage", "12", "13"});
    model = two_stage_model();
    model.slew_params = one_stage_model().slew_params;
    expect_mentions(error_of([&] { model.slew(10.0, 1.0); }), {"two-stage", "6", "11"});
}

TEST(TwoStage, ParameterNames) {
    kw::EdgeModel model = two_stage_model();
    EXPECT_EQ(model.delay_param_names().size(), model.delay_params.size());
    EXPECT_EQ(model.slew_param_names().size(), model.slew_params.size());
    EXPECT_EQ(model.delay_param_names()[10], "q1");
    EXPECT_EQ(model.slew_param_names()[8], "gamma");
}

// ----------------------------------------------------------------------
// Fit
// ----------------------------------------------------------------------
TEST(TwoStage, FitsItsOwnArc) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    kw::FitResult result = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew);
    EXPECT_EQ(result.model.form, kw::Form::TwoStage);
    EXPECT_LT(result.worst_delay_ratio, 0.1);
    EXPECT_LT(result.worst_slew_ratio, 0.1);
}

// The one-stage answer is among the two-stage starts, so the two-stage form is never worse.
TEST(TwoStage, NeverWorseThanOneStage) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    kw::FitResult one = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
    kw::FitResult two = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew);
    EXPECT_LE(two.worst_delay_ratio, one.worst_delay_ratio + 1e-9);
    EXPECT_LE(two.worst_slew_ratio, one.worst_slew_ratio + 1e-9);
}

// make forms hands the one-stage answer over rather than fitting it twice, to the same bits
TEST(TwoStage, GivenOneStageAnswerGivesTheSameFit) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    kw::FitResult one = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);
    kw::FitResult alone = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew);
    kw::FitResult given = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew, &one.model);
    EXPECT_EQ(given.model.delay_params, alone.model.delay_params);
    EXPECT_EQ(given.model.slew_params, alone.model.slew_params);
}

TEST(TwoStage, GivenAnswerOfAnotherFormOrRampThrows) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    kw::EdgeModel two = two_stage_model();
    expect_mentions(error_of([&] { kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew, &two); }),
                    {"two-stage answer"});
    kw::EdgeModel other_ramp = one_stage_model();
    other_ramp.ramp_per_slew = 2.0;
    expect_mentions(error_of([&] { kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew, &other_ramp); }),
                    {"ramp per slew of 2"});
}

// Both forms fitted to the same one-stage arc carry the same fast-input line, so the same g
// and p: with a common Cin and tau, g follows S and p follows D0. Stated tolerance: 2 percent.
TEST(TwoStage, BothFormsGiveTheSameEffort) {
    constexpr double tolerance = 0.02;
    kw::EdgeModel truth = one_stage_model();
    std::vector<kw::Point> points = grid_points(truth);
    kw::Asymptote expected = truth.asymptote();

    for (kw::Form form : {kw::Form::OneStage, kw::Form::TwoStage}) {
        kw::Asymptote line = kw::fit_edge(points, form, kRampPerSlew).model.asymptote();
        EXPECT_NEAR(line.slope_ps_per_ff, expected.slope_ps_per_ff, tolerance * expected.slope_ps_per_ff)
            << kw::form_name(form);
        EXPECT_NEAR(line.intercept_ps, expected.intercept_ps, tolerance * expected.intercept_ps) << kw::form_name(form);
    }
}

TEST(TwoStage, SameInputSameBits) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    kw::FitResult first = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew);
    kw::FitResult second = kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew);
    EXPECT_EQ(first.model.delay_params, second.model.delay_params);
    EXPECT_EQ(first.model.slew_params, second.model.slew_params);
}

// ----------------------------------------------------------------------
// Bad input
// ----------------------------------------------------------------------
TEST(TwoStage, TooFewPointsThrows) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    points.resize(12);
    expect_mentions(error_of([&] { kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew); }),
                    {"12 points", "two-stage", "13"});
    points = grid_points(two_stage_model());
    points.resize(13);
    EXPECT_NO_THROW(kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew));
}

TEST(TwoStage, NonFinitePointNamesIt) {
    std::vector<kw::Point> points = grid_points(two_stage_model());
    points[7].delay_ps = std::numeric_limits<double>::quiet_NaN();
    expect_mentions(error_of([&] { kw::fit_edge(points, kw::Form::TwoStage, kRampPerSlew); }), {"point 7", "delay"});
}
