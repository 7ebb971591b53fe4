// ----------------------------------------------------------------------
// test_study.cpp    Unit tests of the slew knees and the training study
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "fit/study.hpp"
#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::kRampPerSlew;
using kw_test::project_catalogue;

std::string study_edges_case(const std::string &name) { return kw_test::case_file("study", name); }

// stage of the slew-by-hand test of test_fit.cpp: R 2 kOhm, Cp 1 fF, vt 0.5, alpha 1
kw::EdgeModel hand_model(kw::SlewKnee knee, std::vector<double> tail) {
    kw::EdgeModel model;
    model.knee = knee;
    model.ramp_per_slew = kRampPerSlew;
    model.slew_params = {2.0, 1.0, 0.5, 1.0};
    model.slew_params.insert(model.slew_params.end(), tail.begin(), tail.end());
    return model;
}

// points of a model on a 9 by 5 geometric grid over 10 to 1500 ps and 0.5 to 180 fF
std::vector<kw::Point> dense_points(const kw::EdgeModel &model) { return kw_test::grid_points(model, 9); }

}  // namespace

// ----------------------------------------------------------------------
// Knees by hand
// ----------------------------------------------------------------------
// Slew 60 ps (T = 100 ps) and load 4 fF (x = 10 ps) give a spread of 20 ps, as in SlewByHand.
// Sharp, m 0.1, knee 50 ps, n 3: u = 2, share 8 / 9, floor 10 * 8 / 9 = 8.888889 ps.
// Sharp, knee 200 ps: u = 0.5, share 0.125 / 1.125 = 1 / 9, floor 1.111111 ps.
// Hinge, m 0.1, knee 80 ps, w 10 ps: z = 2, floor 0.1 * 10 * ln(1 + e^2) = 2.126928 ps.
// Hinge far past the knee (knee 20 ps, w 1 ps): z = 80, floor 0.1 * 1 * 80 = 8 ps.
TEST(SlewKnee, SharpByHandOnBothSidesOfTheKnee) {
    EXPECT_NEAR(hand_model(kw::SlewKnee::Sharp, {0.1, 50.0, 3.0}).slew(60.0, 4.0), 20.0 + 80.0 / 9.0, 1e-9);
    EXPECT_NEAR(hand_model(kw::SlewKnee::Sharp, {0.1, 200.0, 3.0}).slew(60.0, 4.0), 20.0 + 10.0 / 9.0, 1e-9);
    EXPECT_NEAR(hand_model(kw::SlewKnee::Sharp, {0.1, 50.0, 3.0}).slew(0.0, 4.0), 12.0, 1e-12);
}

TEST(SlewKnee, HingeByHandNearAndFarFromTheKnee) {
    EXPECT_NEAR(hand_model(kw::SlewKnee::Hinge, {0.1, 80.0, 10.0}).slew(60.0, 4.0), 20.0 + std::log1p(std::exp(2.0)),
                1e-9);
    EXPECT_NEAR(hand_model(kw::SlewKnee::Hinge, {0.1, 80.0, 10.0}).slew(60.0, 4.0), 22.126928, 1e-6);
    EXPECT_NEAR(hand_model(kw::SlewKnee::Hinge, {0.1, 20.0, 1.0}).slew(60.0, 4.0), 28.0, 1e-9);
}

// With T20 0, beta 1, gamma 1, x0 far above the charge and s0 0, the two-stage slew is the
// one-stage slew, which holds only when the first stage's five are read after the knee's n.
TEST(SlewKnee, TwoStageReadsItsFirstStageAfterTheShape) {
    kw::EdgeModel model = hand_model(kw::SlewKnee::Sharp, {0.1, 50.0, 3.0, 0.0, 1.0, 1.0, 1e12, 0.0});
    model.form = kw::Form::TwoStage;
    EXPECT_NEAR(model.slew(60.0, 4.0), 20.0 + 80.0 / 9.0, 1e-6);
    EXPECT_EQ(model.slew_param_names()[6], "n");
    EXPECT_EQ(model.slew_param_names()[7], "T20");
    EXPECT_EQ(model.slew_param_names().size(), model.slew_params.size());
}

TEST(SlewKnee, ParameterCountFollowsTheKnee) {
    expect_mentions(error_of([] { hand_model(kw::SlewKnee::Hinge, {0.1, 80.0}).slew(60.0, 4.0); }),
                    {"hinge knee", "holds 6 parameters, needs 7"});
    expect_mentions(error_of([] { hand_model(kw::SlewKnee::Fade, {0.1, 80.0, 10.0}).slew(60.0, 4.0); }),
                    {"fade knee", "holds 7 parameters, needs 6"});
    EXPECT_EQ(hand_model(kw::SlewKnee::Hinge, {0.1, 80.0, 10.0}).slew_param_names().back(), "w");
}

TEST(SlewKnee, NamesRoundTripAndUnknownThrows) {
    for (kw::SlewKnee knee : {kw::SlewKnee::Fade, kw::SlewKnee::Sharp, kw::SlewKnee::Hinge})
        EXPECT_EQ(kw::parse_knee(kw::knee_name(knee)), knee);
    expect_mentions(error_of([] { kw::parse_knee("soft"); }), {"unknown slew knee 'soft'"});
}

TEST(SlewKnee, ModelFileCarriesTheKnee) {
    kw::EdgeModel model = kw_test::one_stage_model(3.0, 5.0);
    model.knee = kw::SlewKnee::Hinge;
    model.slew_params.push_back(40.0);
    kw::Json json = kw::model_json(model);
    EXPECT_EQ(json["slew_knee"], "hinge");
    EXPECT_EQ(kw::model_from_json(json, "made-up.json").knee, kw::SlewKnee::Hinge);

    json["slew_knee"] = "soft";
    expect_mentions(error_of([&] { kw::model_from_json(json, "made-up.json"); }), {"made-up.json", "soft"});
    json.erase("slew_knee");
    expect_mentions(error_of([&] { kw::model_from_json(json, "made-up.json"); }), {"made-up.json", "slew_knee"});
}

// ----------------------------------------------------------------------
// Fits with a knee
// ----------------------------------------------------------------------
// A sharp knee that the fade form cannot follow: the sharp fit lands within a tenth of the bound
// on its own points, and the fade fit of the same points does not.
TEST(SlewKnee, SharpFitFollowsASharpKnee) {
    kw::EdgeModel truth = kw_test::one_stage_model(3.0, 5.0);
    truth.knee = kw::SlewKnee::Sharp;
    truth.slew_params = {3.6, 3.0, 0.5, 0.9, 0.03, 500.0, 8.0};
    auto points = dense_points(truth);

    kw::FitResult fade = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew, nullptr, kw::SlewKnee::Fade);
    kw::FitResult sharp = kw::refit_slew(points, fade, kw::SlewKnee::Sharp);
    EXPECT_EQ(sharp.model.knee, kw::SlewKnee::Sharp);
    EXPECT_EQ(sharp.model.delay_params, fade.model.delay_params);
    EXPECT_LT(sharp.worst_slew_ratio, 0.1);
    EXPECT_GT(fade.worst_slew_ratio, sharp.worst_slew_ratio);
    EXPECT_EQ(sharp.worst_delay_ratio, fade.worst_delay_ratio);
}

// the committed knee fitted to points of a known hinge model lands within a hundredth of the bound
TEST(SlewKnee, HingeFitRecoversAHinge) {
    ASSERT_EQ(kw::committed_knee, kw::SlewKnee::Hinge);
    kw::EdgeModel truth = kw_test::one_stage_model(3.0, 5.0);
    truth.knee = kw::SlewKnee::Hinge;
    truth.slew_params = {3.6, 3.0, 0.5, 0.9, 0.02, 600.0, 150.0};
    kw::FitResult fit = kw::fit_edge(dense_points(truth), kw::Form::OneStage, kRampPerSlew);
    EXPECT_EQ(fit.model.knee, kw::SlewKnee::Hinge);
    EXPECT_EQ(fit.model.slew_params.size(), 7u);
    EXPECT_LT(fit.worst_slew_ratio, 0.01);
}

TEST(SlewKnee, TwoStageRefitNeedsTheOneStageAnswerOfItsKnee) {
    kw::EdgeModel truth = kw_test::one_stage_model(3.0, 5.0);
    auto points = dense_points(truth);
    kw::FitResult one = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew, nullptr, kw::SlewKnee::Fade);
    kw::FitResult two;
    two.model = one.model;
    two.model.form = kw::Form::TwoStage;
    two.model.delay_params.insert(two.model.delay_params.end(), {1.0, 1.0, 1.0, 0.5, 1.0});
    two.model.slew_params.insert(two.model.slew_params.end(), {1.0, 1.0, 0.5, 10.0, 1.0});

    expect_mentions(error_of([&] { kw::refit_slew(points, two, kw::SlewKnee::Hinge); }), {"one-stage answer"});
    expect_mentions(error_of([&] { kw::refit_slew(points, two, kw::SlewKnee::Hinge, &one.model); }),
                    {"fade knee", "hinge knee"});
}

// ----------------------------------------------------------------------
// Worst ratios of a model
// ----------------------------------------------------------------------
// The hand model of SlewByHand gives 25 ps of slew at 60 ps and 4 fF. Points 3 ps and 1 ps
// above it are 3 / 2 and 1 / 2 of the 2 ps floor off; the worst is 1.5 in either order.
TEST(Judged, WorstOfUnequalPointsInEitherOrder) {
    kw::EdgeModel model = hand_model(kw::SlewKnee::Fade, {0.1, 100.0});
    model.delay_params = {2.0, 1.0, 0.5, 1.0, 3.0, 0.1, 6.0, 4.0};
    double delay = model.delay(60.0, 4.0);
    kw::Point far{60.0, 4.0, delay + 0.2, 28.0}, near{60.0, 4.0, delay - 0.1, 26.0};
    for (auto points : {std::vector<kw::Point>{far, near}, std::vector<kw::Point>{near, far}}) {
        kw::FitResult result = kw::judged(model, points);
        EXPECT_NEAR(result.worst_slew_ratio, 1.5, 1e-9);
        EXPECT_NEAR(result.worst_delay_ratio, 0.2 / kw::bound_ps(delay + 0.2), 1e-9);
    }
    EXPECT_EQ(kw::judged(model, {}).worst_slew_ratio, 0.0);
}

// ----------------------------------------------------------------------
// Choice of the study
// ----------------------------------------------------------------------
TEST(ChooseStudy, CheapestWithinTheMargin) {
    std::vector<kw::StudyCase> cases{{5, kw::SlewKnee::Fade, 5000, 1.24},
                                     {6, kw::SlewKnee::Fade, 6000, 0.79},
                                     {8, kw::SlewKnee::Fade, 8000, 0.50}};
    EXPECT_EQ(kw::choose_study(cases).slews, 6);
    std::vector<kw::StudyCase> reversed(cases.rbegin(), cases.rend());
    EXPECT_EQ(kw::choose_study(reversed).slews, 6);
}

TEST(ChooseStudy, MarginEachSide) {
    std::vector<kw::StudyCase> cases{{6, kw::SlewKnee::Fade, 6000, 0.8}, {8, kw::SlewKnee::Fade, 8000, 0.5}};
    EXPECT_EQ(kw::choose_study(cases).slews, 6);
    cases[0].worst_training = 0.8 * (1 + 1e-9);
    EXPECT_EQ(kw::choose_study(cases).slews, 8);
}

TEST(ChooseStudy, EqualCostTakesTheSmallerResidualInEitherOrder) {
    kw::StudyCase fade{8, kw::SlewKnee::Fade, 8000, 0.7};
    kw::StudyCase hinge{8, kw::SlewKnee::Hinge, 8000, 0.6};
    EXPECT_EQ(kw::choose_study({fade, hinge}).knee, kw::SlewKnee::Hinge);
    EXPECT_EQ(kw::choose_study({hinge, fade}).knee, kw::SlewKnee::Hinge);
}

TEST(ChooseStudy, NoneWithinTakesTheSmallestResidualInEitherOrder) {
    kw::StudyCase five{5, kw::SlewKnee::Fade, 5000, 1.3};
    kw::StudyCase nine{9, kw::SlewKnee::Sharp, 9000, 1.1};
    EXPECT_EQ(kw::choose_study({five, nine}).slews, 9);
    EXPECT_EQ(kw::choose_study({nine, five}).slews, 9);
    kw::StudyCase cheap_nine{9, kw::SlewKnee::Fade, 8000, 1.1};
    EXPECT_EQ(kw::choose_study({nine, cheap_nine}).knee, kw::SlewKnee::Fade);
    EXPECT_EQ(kw::choose_study({cheap_nine, nine}).knee, kw::SlewKnee::Fade);
}

TEST(ChooseStudy, UnusableCasesThrow) {
    expect_mentions(error_of([] { kw::choose_study({}); }), {"no case"});
    double nan = std::numeric_limits<double>::quiet_NaN();
    expect_mentions(error_of([&] { kw::choose_study({{6, kw::SlewKnee::Fade, 6000, nan}}); }),
                    {"6 slews", "fade knee", "unusable"});
    expect_mentions(error_of([] { kw::choose_study({{1, kw::SlewKnee::Fade, 6000, 0.5}}); }), {"1 slews"});
    expect_mentions(error_of([] { kw::choose_study({{6, kw::SlewKnee::Hinge, -1, 0.5}}); }), {"hinge knee"});
}

// ----------------------------------------------------------------------
// Studied state-edges
// ----------------------------------------------------------------------
TEST(StudyEdges, GoodFileAndTheCommittedOneRead) {
    auto rows = kw::read_study_edges(study_edges_case("good.toml"), project_catalogue());
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].cell, "xnor2_1");
    EXPECT_EQ(rows[0].arc, "B-Y-A=1");
    EXPECT_EQ(rows[0].output_edge, "fall");
    EXPECT_EQ(rows[1].reason, "least margin");
    EXPECT_EQ(kw::read_study_edges(std::string(KW_SOURCE_DIR) + "/cells/training_study.toml", project_catalogue()).size(), 12u);
}

TEST(StudyEdges, BadFilesThrowNamingFileAndRow) {
    struct Case {
        const char *file;
        std::vector<std::string> fragments;
    };
    const Case cases[] = {
        {"unknown_edge.toml", {"unknown_edge.toml", "xnor2_1 B-Y-A=2 output fall"}},
        {"bad_output.toml", {"bad_output.toml", "output falling"}},
        {"garbled.toml", {"garbled.toml"}},
        {"wrong_type.toml", {"wrong_type.toml", "lacks"}},
        {"repeated.toml", {"repeated.toml", "buf_8 A-X output fall", "twice"}},
        {"empty_reason.toml", {"empty_reason.toml", "buf_8 A-X output fall", "reason is empty"}},
        {"unknown_key.toml", {"unknown_key.toml", "slews"}},
        {"empty.toml", {"empty.toml", "no [[edge]] row"}},
        {"missing.toml", {"missing.toml", "no such file"}},
    };
    for (const auto &one : cases)
        expect_mentions(error_of([&] { kw::read_study_edges(study_edges_case(one.file), project_catalogue()); }), one.fragments);
}
