// ----------------------------------------------------------------------
// test_fit_start.cpp    Unit tests of a fit started from a reference
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "fit/training.hpp"
#include "fit/warm.hpp"
#include "spice/points.hpp"
#include "support.hpp"

namespace {

constexpr double kLagCap      = 45.0;    // a quarter of the grid's heaviest load, 180 fF

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::grid_points;
using kw_test::kRampPerSlew;

// one-stage model with each knee's own slew parameters
kw::EdgeModel one_stage(kw::SlewKnee knee) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.knee = knee;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {3.5, 2.0, 0.45, 1.1, 5.0, 0.08, 4.0, 6.0};
    model.slew_params = {4.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    if (knee == kw::SlewKnee::Sharp) model.slew_params.push_back(4.5);
    if (knee == kw::SlewKnee::Hinge) model.slew_params.push_back(100.0);
    return model;
}

// buf_8-like arc with a first stage ahead of a strong output stage
kw::EdgeModel two_stage(kw::SlewKnee knee) {
    kw::EdgeModel model;
    model.form = kw::Form::TwoStage;
    model.knee = knee;
    model.ramp_per_slew = kRampPerSlew;
    model.delay_params = {0.8, 20.0, 0.4, 1.2, 4.0, 0.02, 3.0, 10.0, 30.0, 0.03, 25.0, 0.35, 1.1};
    model.slew_params = {1.0, 15.0, 0.45, 1.1, 0.2, 300.0};
    if (knee == kw::SlewKnee::Sharp) model.slew_params.push_back(3.0);
    if (knee == kw::SlewKnee::Hinge) model.slew_params.push_back(60.0);
    model.slew_params.insert(model.slew_params.end(), {20.0, 0.5, 0.6, 40.0, 2.0});
    return model;
}

// made-up arc with one side input, so that two arcs of a cell differ in their id
kw::Arc arc_of(const std::string &related, const std::string &side) {
    kw::Arc arc;
    arc.cell = "kwcase_start";
    arc.related = related;
    arc.output = "Y";
    arc.side = {{side, true}};
    return arc;
}

kw::Json edge_row(const kw::Arc &arc, bool output_rise, const kw::EdgeModel &model) {
    return {{"arc", kw::arc_json(arc)},
            {"output_edge", output_rise ? "rise" : "fall"},
            {"input_edge", output_rise ? "fall" : "rise"},
            {"model", kw::model_json(model)}};
}

// params file of the cell kwcase_start in the folder, with the given edge rows
void write_reference(const kw_test::Scratch &folder, const kw::Json &edges, const std::string &cell = "kwcase_start") {
    kw::write_json(folder.path("kwcase_start.json"),
                   {{"cell", cell}, {"edges", edges}, {"pins", kw::Json::array()}});
}

void expect_same_params(const std::vector<double> &got, const std::vector<double> &expected, const std::string &what) {
    ASSERT_EQ(got.size(), expected.size()) << what;
    for (std::size_t i = 0; i < got.size(); ++i)
        EXPECT_NEAR(got[i], expected[i], 1e-9 * std::fabs(expected[i])) << what << " parameter " << i;
}

}  // namespace

// ----------------------------------------------------------------------
// Solver coordinates
// ----------------------------------------------------------------------
TEST(FitStart, EncodingRoundTripsEveryFormAndKnee) {
    for (kw::Form form : {kw::Form::OneStage, kw::Form::TwoStage})
        for (kw::SlewKnee knee : {kw::SlewKnee::Fade, kw::SlewKnee::Sharp, kw::SlewKnee::Hinge}) {
            kw::EdgeModel model = form == kw::Form::OneStage ? one_stage(knee) : two_stage(knee);
            std::string what = kw::form_name(form) + " " + kw::knee_name(knee);

            kw::SolverVectors vectors = kw::solver_vectors(model, kLagCap);
            EXPECT_EQ(vectors.delay.size(), model.delay_params.size()) << what;
            EXPECT_EQ(vectors.slew.size(), model.slew_params.size()) << what;

            kw::EdgeModel back = kw::model_of(vectors, model, kLagCap);
            expect_same_params(back.delay_params, model.delay_params, what + " delay");
            expect_same_params(back.slew_params, model.slew_params, what + " slew");
        }
}

// Cp, T20 and beta at zero and vt at 1 have no gradient, so they come back just inside
TEST(FitStart, EncodingHoldsValuesOffTheirLimits) {
    kw::EdgeModel model = two_stage(kw::SlewKnee::Hinge);
    model.delay_params[1] = 0.0;
    model.delay_params[2] = 1.0;
    model.delay_params[7] = 2 * kLagCap;
    model.delay_params[8] = 0.0;
    model.slew_params[8] = 0.0;

    kw::EdgeModel back = kw::model_of(kw::solver_vectors(model, kLagCap), model, kLagCap);
    EXPECT_NEAR(back.delay_params[1], 1e-9, 1e-20);
    EXPECT_NEAR(back.delay_params[2], 1.0 - 1e-9, 1e-15);
    EXPECT_LT(back.delay_params[2], 1.0);
    EXPECT_NEAR(back.delay_params[7], kLagCap, 1e-6);
    EXPECT_NEAR(back.delay_params[8], 1e-9, 1e-20);
    EXPECT_NEAR(back.slew_params[8], 1e-9, 1e-20);

    // a fitted value just above the hold is kept, fa_1's slew beta of 2e-5 among them
    for (double value : {1.001e-9, 2e-5}) {
        model.delay_params[1] = value;
        back = kw::model_of(kw::solver_vectors(model, kLagCap), model, kLagCap);
        EXPECT_NEAR(back.delay_params[1], value, 1e-12 * value);
    }
}

TEST(FitStart, ValueOutsideItsRangeThrows) {
    struct Case {
        bool delay;
        std::size_t index;
        double value;
        const char *name;
    };
    const Case cases[] = {
        {true, 1, -0.5, "parameter Cp is -0.5"},  {true, 2, 1.5, "parameter vt is 1.5"},
        {true, 0, 0.0, "parameter R is 0"},       {true, 7, -1.0, "parameter CL is -1"},
        {false, 4, 0.0, "parameter m is 0"},      {false, 9, 1.2, "parameter gamma is 1.2"},
        {false, 6, -3.0, "parameter w is -3"},
    };
    for (const auto &bad : cases) {
        kw::EdgeModel model = two_stage(kw::SlewKnee::Hinge);
        (bad.delay ? model.delay_params : model.slew_params)[bad.index] = bad.value;
        expect_mentions(error_of([&] { kw::solver_vectors(model, kLagCap); }), {bad.name});
    }
    kw::EdgeModel model = two_stage(kw::SlewKnee::Hinge);
    model.delay_params[1] = std::numeric_limits<double>::quiet_NaN();
    expect_mentions(error_of([&] { kw::solver_vectors(model, kLagCap); }), {"parameter Cp is nan"});
    expect_mentions(error_of([&] { kw::solver_vectors(two_stage(kw::SlewKnee::Hinge), 0.0); }), {"cap of CL is 0"});
}

TEST(FitStart, WrongParameterCountThrows) {
    std::vector<kw::Point> points = grid_points(one_stage(kw::SlewKnee::Hinge));

    kw::EdgeModel short_delay = one_stage(kw::SlewKnee::Hinge);
    short_delay.delay_params.pop_back();
    expect_mentions(error_of([&] { kw::fit_edge_from(points, short_delay); }), {"delay", "7", "8"});

    // fade's slew parameters under a hinge knee
    kw::EdgeModel wrong_knee = one_stage(kw::SlewKnee::Hinge);
    wrong_knee.slew_params = one_stage(kw::SlewKnee::Fade).slew_params;
    expect_mentions(error_of([&] { kw::fit_edge_from(points, wrong_knee); }), {"hinge", "6", "7"});

    kw::EdgeModel one_as_two = one_stage(kw::SlewKnee::Hinge);
    one_as_two.form = kw::Form::TwoStage;
    expect_mentions(error_of([&] { kw::fit_edge_from(points, one_as_two); }), {"two-stage", "8", "13"});

    kw::SolverVectors vectors = kw::solver_vectors(one_stage(kw::SlewKnee::Hinge), kLagCap);
    vectors.slew.pop_back();
    expect_mentions(error_of([&] { kw::model_of(vectors, one_stage(kw::SlewKnee::Hinge), kLagCap); }),
                    {"8 and 6", "8 and 7"});
}

// ----------------------------------------------------------------------
// Bound
// ----------------------------------------------------------------------
TEST(FitStart, WithinBoundEachSideOfOne) {
    const double above = std::nextafter(1.0, 2.0);
    kw::FitResult result;
    result.worst_delay_ratio = 1.0;
    result.worst_slew_ratio = 1.0;
    EXPECT_TRUE(kw::within_bound(result));

    result.worst_delay_ratio = above;
    EXPECT_FALSE(kw::within_bound(result));
    result.worst_delay_ratio = 0.5;
    result.worst_slew_ratio = above;
    EXPECT_FALSE(kw::within_bound(result));
    result.worst_slew_ratio = std::numeric_limits<double>::quiet_NaN();
    EXPECT_FALSE(kw::within_bound(result));
}

TEST(FitStart, PointWithoutANumberIsNeverWithinBound) {
    kw::EdgeModel model = one_stage(kw::SlewKnee::Hinge);
    std::vector<kw::Point> points = grid_points(model);
    EXPECT_TRUE(kw::within_bound(kw::judged(model, points)));

    // the NaN point first and last, so that no later or earlier finite point hides it
    kw::Point broken = points.front();
    broken.delay_ps = std::numeric_limits<double>::quiet_NaN();
    std::vector<kw::Point> first = points, last = points;
    first.insert(first.begin(), broken);
    last.push_back(broken);
    for (const auto &set : {first, last}) {
        kw::FitResult result = kw::judged(model, set);
        EXPECT_TRUE(std::isnan(result.worst_delay_ratio));
        EXPECT_FALSE(kw::within_bound(result));
    }
}

// ----------------------------------------------------------------------
// Fit from a start
// ----------------------------------------------------------------------
TEST(FitStart, OwnModelStaysOnTheStart) {
    for (kw::EdgeModel model : {one_stage(kw::SlewKnee::Hinge), two_stage(kw::SlewKnee::Hinge)}) {
        std::vector<kw::Point> points = grid_points(model);
        bool full_list = true;
        kw::FitResult result = kw::fit_edge_from(points, model, &full_list);
        EXPECT_FALSE(full_list) << kw::form_name(model.form);
        EXPECT_LT(result.worst_delay_ratio, 1e-3) << kw::form_name(model.form);
        EXPECT_LT(result.worst_slew_ratio, 1e-3) << kw::form_name(model.form);
        EXPECT_EQ(result.model.form, model.form);
        EXPECT_EQ(result.model.knee, model.knee);
        EXPECT_EQ(result.model.ramp_per_slew, model.ramp_per_slew);
    }
}

// a variant 30 percent slower in R and d0, in the delay alone and in both
TEST(FitStart, SlowerVariantStaysOnTheStart) {
    kw::EdgeModel reference = one_stage(kw::SlewKnee::Hinge);
    kw::EdgeModel slower = reference;
    slower.delay_params[0] *= 1.3;
    slower.delay_params[4] *= 1.3;
    for (bool slew_too : {false, true}) {
        if (slew_too) slower.slew_params[0] *= 1.3;
        bool full_list = true;
        kw::FitResult result = kw::fit_edge_from(grid_points(slower), reference, &full_list);
        EXPECT_FALSE(full_list) << "slew slower too: " << slew_too;
        EXPECT_TRUE(kw::within_bound(result)) << "slew slower too: " << slew_too;
        EXPECT_NEAR(result.model.delay_params[0], slower.delay_params[0], 1e-3 * slower.delay_params[0]);
    }
}

// A start a hundred times too strong leaves both the delay and the output slew outside the
// bound after one run; a knee far past the grid leaves the slew floor without a gradient, and
// an alpha of 20 leaves the delay outside. Each takes the full list, to the same bits as fit_edge.
TEST(FitStart, FarStartTakesTheFullList) {
    kw::EdgeModel truth = one_stage(kw::SlewKnee::Hinge);
    std::vector<kw::Point> points = grid_points(truth);
    kw::FitResult listed = kw::fit_edge(points, kw::Form::OneStage, kRampPerSlew);

    kw::EdgeModel strong = truth;
    strong.delay_params[0] *= 100;
    strong.slew_params[0] *= 100;
    kw::EdgeModel far_knee = truth;
    far_knee.slew_params[5] = 1e6;
    far_knee.slew_params[6] = 10.0;
    kw::EdgeModel steep = truth;
    steep.delay_params[3] = 20.0;

    for (const kw::EdgeModel &start : {strong, far_knee, steep}) {
        bool full_list = false;
        kw::FitResult result = kw::fit_edge_from(points, start, &full_list);
        EXPECT_TRUE(full_list);
        EXPECT_TRUE(kw::within_bound(result));
        EXPECT_EQ(result.model.delay_params, listed.model.delay_params);
        EXPECT_EQ(result.model.slew_params, listed.model.slew_params);
    }
}

TEST(FitStart, SameInputSameBits) {
    kw::EdgeModel reference = one_stage(kw::SlewKnee::Hinge);
    std::vector<kw::Point> points = grid_points(reference);
    points[7].delay_ps *= 1.03;
    points[12].out_slew_ps *= 0.96;

    kw::FitResult first = kw::fit_edge_from(points, reference);
    kw::FitResult second = kw::fit_edge_from(points, reference);
    EXPECT_EQ(first.model.delay_params, second.model.delay_params);
    EXPECT_EQ(first.model.slew_params, second.model.slew_params);
}

// ----------------------------------------------------------------------
// Moved start
// ----------------------------------------------------------------------

// The grid's heaviest load is 180 fF, so CL is capped at 45 fF. The delay's vt of 0.99 moves up
// to 0.9999, just inside 1; the slew's vt of 0.995 and CL of 44.9 fF would pass their limits
// and move down instead.
TEST(FitStart, MovedStartIsOnePercentOffEveryParameter) {
    kw::EdgeModel model = two_stage(kw::SlewKnee::Hinge);
    model.delay_params[2] = 0.99;
    model.delay_params[7] = 44.9;
    model.slew_params[2] = 0.995;
    std::vector<kw::Point> points = grid_points(two_stage(kw::SlewKnee::Hinge));
    kw::EdgeModel moved = kw::moved_start(model, points);

    for (bool delay : {true, false}) {
        const auto &before = delay ? model.delay_params : model.slew_params;
        const auto &after = delay ? moved.delay_params : moved.slew_params;
        auto names = delay ? model.delay_param_names() : model.slew_param_names();
        ASSERT_EQ(after.size(), before.size());
        for (std::size_t i = 0; i < before.size(); ++i) {
            bool down = (delay && names[i] == "CL") || (!delay && names[i] == "vt");
            EXPECT_DOUBLE_EQ(after[i], before[i] * (down ? 0.99 : 1.01)) << (delay ? "delay " : "slew ") << names[i];
        }
    }
    EXPECT_LT(moved.delay_params[2], 1.0);

    // the start keeps every move
    kw::EdgeModel back = kw::model_of(kw::solver_vectors(moved, kLagCap), moved, kLagCap);
    expect_same_params(back.delay_params, moved.delay_params, "delay");
    expect_same_params(back.slew_params, moved.slew_params, "slew");
}

// a fitted slew Cp of 7e-12 fF (mux2i_1's on the kit's plain netlists) is moved, and the start holds it at 1e-9 as it holds a
// start from any fitted model
TEST(FitStart, MovedValueBelowTheHoldIsHeld) {
    std::vector<kw::Point> points = grid_points(two_stage(kw::SlewKnee::Hinge));
    kw::EdgeModel model = two_stage(kw::SlewKnee::Hinge);
    model.slew_params[1] = 7e-12;
    model.delay_params[1] = 0.0;
    kw::EdgeModel moved = kw::moved_start(model, points);
    EXPECT_DOUBLE_EQ(moved.slew_params[1], 7.07e-12);
    EXPECT_EQ(moved.delay_params[1], 0.0);

    kw::EdgeModel back = kw::model_of(kw::solver_vectors(moved, kLagCap), moved, kLagCap);
    EXPECT_NEAR(back.slew_params[1], 1e-9, 1e-20);
    EXPECT_NEAR(back.delay_params[1], 1e-9, 1e-20);
}

TEST(FitStart, MoveThatCannotBeMadeThrows) {
    std::vector<kw::Point> points = grid_points(two_stage(kw::SlewKnee::Hinge));
    kw::EdgeModel zero = two_stage(kw::SlewKnee::Hinge);
    zero.delay_params[4] = 0.0;
    expect_mentions(error_of([&] { kw::moved_start(zero, points); }), {"delay parameter d0 is 0, which no share moves"});

    // a CL above its cap of 45 fF, which a fit to these points cannot give
    kw::EdgeModel above = two_stage(kw::SlewKnee::Hinge);
    above.delay_params[7] = 46.0;
    expect_mentions(error_of([&] { kw::moved_start(above, points); }), {"delay parameter CL is 46, past its upper limit"});

    kw::EdgeModel short_slew = two_stage(kw::SlewKnee::Hinge);
    short_slew.slew_params.pop_back();
    expect_mentions(error_of([&] { kw::moved_start(short_slew, points); }), {"output slew", "11", "12"});
    expect_mentions(error_of([&] { kw::moved_start(two_stage(kw::SlewKnee::Hinge), {}); }), {"0 points"});
}

// From the moved start one run comes back close to the model: the two-stage output slew stopped
// at 0.0034 of the bound when this test was written, so the limit is 0.01. From a start a hundred
// times too strong one run stays outside the bound, where fit_edge_from takes the full list.
TEST(FitStart, OnceFromTheStartTakesNoList) {
    for (kw::EdgeModel truth : {one_stage(kw::SlewKnee::Hinge), two_stage(kw::SlewKnee::Hinge)}) {
        std::vector<kw::Point> points = grid_points(truth);
        kw::FitResult result = kw::fit_edge_once(points, kw::moved_start(truth, points));
        EXPECT_LT(result.worst_delay_ratio, 0.01) << kw::form_name(truth.form);
        EXPECT_LT(result.worst_slew_ratio, 0.01) << kw::form_name(truth.form);
    }

    kw::EdgeModel truth = one_stage(kw::SlewKnee::Hinge);
    std::vector<kw::Point> points = grid_points(truth);
    kw::EdgeModel strong = truth;
    strong.delay_params[0] *= 100;
    strong.slew_params[0] *= 100;
    EXPECT_FALSE(kw::within_bound(kw::fit_edge_once(points, strong)));
    EXPECT_TRUE(kw::within_bound(kw::fit_edge_from(points, strong)));
}

// ----------------------------------------------------------------------
// Bad points
// ----------------------------------------------------------------------
TEST(FitStart, BadPointsThrowAsTheFixedListDoes) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    kw::EdgeModel start = one_stage(kw::SlewKnee::Hinge);
    auto both_refuse = [&](const std::vector<kw::Point> &points, double ramp_per_slew,
                           const std::vector<std::string> &fragments) {
        kw::EdgeModel from = start;
        from.ramp_per_slew = ramp_per_slew;
        std::string listed = error_of([&] { kw::fit_edge(points, kw::Form::OneStage, ramp_per_slew); });
        std::string started = error_of([&] { kw::fit_edge_from(points, from); });
        EXPECT_EQ(started, listed);
        expect_mentions(started, fragments);
    };

    std::vector<kw::Point> points = grid_points(start);
    points[3].delay_ps = nan;
    both_refuse(points, kRampPerSlew, {"point 3", "has delay nan"});

    points = grid_points(start);
    points[20].load_ff = 0.0;
    both_refuse(points, kRampPerSlew, {"point 20", "has load 0"});

    points = grid_points(start);
    points.resize(7);
    both_refuse(points, kRampPerSlew, {"7 points", "at least 8"});
    both_refuse({}, kRampPerSlew, {"0 points"});
    both_refuse(grid_points(start), 0.0, {"ramp per slew"});
}

// ----------------------------------------------------------------------
// Reference file
// ----------------------------------------------------------------------
TEST(ReferenceStarts, EachEdgeInRequestOrder) {
    kw_test::Scratch folder("reference_order");
    kw::EdgeModel one = one_stage(kw::SlewKnee::Hinge);
    kw::EdgeModel two = two_stage(kw::SlewKnee::Hinge);
    kw::Arc a = arc_of("A", "S"), s = arc_of("S", "A");
    write_reference(folder, kw::Json::array({edge_row(a, true, one), edge_row(a, false, two), edge_row(s, true, two)}));

    const std::vector<kw::EdgeRequest> forward = {{a, true, kw::Form::OneStage}, {a, false, kw::Form::TwoStage},
                                                  {s, true, kw::Form::TwoStage}};
    std::vector<kw::EdgeModel> starts = kw::reference_starts(folder.path(""), "kwcase_start", forward);
    ASSERT_EQ(starts.size(), 3u);
    EXPECT_EQ(starts[0].delay_params, one.delay_params);
    EXPECT_EQ(starts[1].delay_params, two.delay_params);
    EXPECT_EQ(starts[2].slew_params, two.slew_params);

    const std::vector<kw::EdgeRequest> backward = {{s, true, kw::Form::TwoStage}, {a, true, kw::Form::OneStage}};
    starts = kw::reference_starts(folder.path(""), "kwcase_start", backward);
    ASSERT_EQ(starts.size(), 2u);
    EXPECT_EQ(starts[0].form, kw::Form::TwoStage);
    EXPECT_EQ(starts[1].delay_params, one.delay_params);

    EXPECT_TRUE(kw::reference_starts(folder.path("absent"), "kwcase_start", {}).empty());
}

TEST(ReferenceStarts, MissingOrGarbledFileNamesEdgeAndFile) {
    kw_test::Scratch folder("reference_file");
    kw::Arc a = arc_of("A", "S");
    const std::vector<kw::EdgeRequest> requests = {{a, false, kw::Form::OneStage}};
    std::string path = folder.path("kwcase_start.json");

    expect_mentions(error_of([&] { kw::reference_starts(folder.path(""), "kwcase_start", requests); }),
                    {"kwcase_start A-Y-S=1 output fall", path});

    kw::write_file(path, "{\"cell\": \"kwcase_start\", \"edges\": [");
    expect_mentions(error_of([&] { kw::reference_starts(folder.path(""), "kwcase_start", requests); }),
                    {"kwcase_start A-Y-S=1 output fall", path});

    write_reference(folder, kw::Json::array({edge_row(a, false, one_stage(kw::SlewKnee::Hinge))}), "inv_1");
    expect_mentions(error_of([&] { kw::reference_starts(folder.path(""), "kwcase_start", requests); }),
                    {"kwcase_start A-Y-S=1 output fall", path, "fit of inv_1"});
}

TEST(ReferenceStarts, MissingOrRepeatedEdgeThrows) {
    kw_test::Scratch folder("reference_edge");
    kw::Arc a = arc_of("A", "S"), s = arc_of("S", "A");
    kw::EdgeModel one = one_stage(kw::SlewKnee::Hinge);
    write_reference(folder,
                    kw::Json::array({edge_row(a, true, one), edge_row(s, false, one), edge_row(s, false, one)}));

    // the other output edge of a present arc, and an arc not in the file
    for (const kw::EdgeRequest &request :
         {kw::EdgeRequest{a, false, kw::Form::OneStage}, kw::EdgeRequest{arc_of("B", "S"), true, kw::Form::OneStage}})
        expect_mentions(error_of([&] { kw::reference_starts(folder.path(""), "kwcase_start", {request}); }),
                        {"kwcase_start " + request.arc.id() + " output " + (request.output_rise ? "rise" : "fall"),
                         folder.path("kwcase_start.json"), "is missing"});

    expect_mentions(error_of([&] {
                        kw::reference_starts(folder.path(""), "kwcase_start", {{s, false, kw::Form::OneStage}});
                    }),
                    {"kwcase_start S-Y-A=1 output fall", "given twice"});
}

TEST(ReferenceStarts, OtherFormOrKneeThrows) {
    kw_test::Scratch folder("reference_form");
    kw::Arc a = arc_of("A", "S");
    kw::EdgeModel fade = one_stage(kw::SlewKnee::Fade);
    write_reference(folder,
                    kw::Json::array({edge_row(a, true, one_stage(kw::SlewKnee::Hinge)), edge_row(a, false, fade)}));

    expect_mentions(error_of([&] {
                        kw::reference_starts(folder.path(""), "kwcase_start", {{a, true, kw::Form::TwoStage}});
                    }),
                    {"kwcase_start A-Y-S=1 output rise", "is one-stage", "chooses two-stage"});
    expect_mentions(error_of([&] {
                        kw::reference_starts(folder.path(""), "kwcase_start", {{a, false, kw::Form::OneStage}});
                    }),
                    {"kwcase_start A-Y-S=1 output fall", "fade knee", "committed hinge"});
}

// With Eigen's default xtol these two runs stopped where they started, at 10 and 26 times the
// answer's cost (the watch run at tt on extracted netlists); the cases are measured points.
TEST(FitStart, MovedStartReturnsToTheAnswerOnMeasuredPoints) {
    std::string source = kw_test::case_file("fit", "stall_cases.json");
    kw::Json file = kw::read_json(source);
    ASSERT_EQ(kw::field(file, "cases", source).size(), 2u);
    for (const auto &entry : kw::field(file, "cases", source)) {
        std::string name = entry.at("cell").get<std::string>() + " " + entry.at("arc").get<std::string>();
        kw::Json measured = {{"points", entry.at("points")}};
        auto groups = kw::training_groups(measured, source);
        ASSERT_EQ(groups.size(), 1u) << name;
        const auto &points = groups.front().points;
        kw::EdgeModel answer = kw::model_from_json(entry.at("model"), source);
        kw::FitResult before = kw::judged(answer, points);

        kw::FitResult after = kw::fit_edge_once(points, kw::moved_start(answer, points));
        EXPECT_NEAR(after.worst_delay_ratio, before.worst_delay_ratio, 0.02) << name;
        EXPECT_NEAR(after.worst_slew_ratio, before.worst_slew_ratio, 0.02) << name;
        EXPECT_NEAR(after.model.delay(100, 5) / answer.delay(100, 5), 1.0, 1e-4) << name;
        EXPECT_NEAR(after.model.slew(100, 5) / answer.slew(100, 5), 1.0, 1e-3) << name;
    }
}

// ----------------------------------------------------------------------
// Committed answer that the tt fits start from
// ----------------------------------------------------------------------
namespace {

kw::FittedCell fitted_cell(const std::vector<std::pair<kw::Arc, kw::EdgeModel>> &rising) {
    kw::FittedCell cell;
    cell.cell = "kwcase_start";
    for (const auto &[arc, model] : rising) cell.edges.push_back({arc, true, false, model});
    return cell;
}

// the answer of the one-stage truth on its grid with a pair of points at its first point, one
// above and one below the truth by the same share of the 2 ps bound, so that the least-squares
// answer stays on the truth and the pair's ratio is that share, in the delay or the output slew
std::vector<kw::Point> points_with_pair(const kw::EdgeModel &truth, double share, bool delay) {
    std::vector<kw::Point> points = grid_points(truth);
    kw::Point above = points.front(), below = points.front();
    double &up = delay ? above.delay_ps : above.out_slew_ps;
    double &down = delay ? below.delay_ps : below.out_slew_ps;
    up += 2.0 * share;
    down -= 2.0 * share;
    points.push_back(above);
    points.push_back(below);
    return points;
}

}  // namespace

TEST(WarmFile, WrittenFileReadsBackToTheSameBits) {
    kw_test::Scratch folder("warm_round");
    kw::Arc a = arc_of("A", "S"), s = arc_of("S", "A");
    kw::EdgeModel one = one_stage(kw::SlewKnee::Hinge), two = two_stage(kw::SlewKnee::Hinge);
    one.delay_params[0] = 1.0 / 3.0;   // a value that only 17 digits carry
    std::string path = folder.path("kornerwatch_tt.params.json");
    kw::write_file(path, kw::warm_file_text({fitted_cell({{a, one}, {s, two}})}, "tt", "kornerwatch warm-file"));

    kw::WarmFile file = kw::read_warm_file(path);
    EXPECT_EQ(file.condition, "tt");
    ASSERT_EQ(file.rows.size(), 2u);
    EXPECT_EQ(file.rows[0].arc, a.id());
    EXPECT_TRUE(file.rows[0].output_rise);
    EXPECT_EQ(file.rows[0].model.delay_params, one.delay_params);
    EXPECT_EQ(file.rows[1].model.slew_params, two.slew_params);
    EXPECT_EQ(file.rows[1].model.form, kw::Form::TwoStage);
    expect_mentions(kw::read_file(path), {"Generated by `kornerwatch warm-file` at commit"});
}

TEST(WarmFile, MissingOrGarbledFileStopsNamingIt) {
    kw_test::Scratch folder("warm_garbled");
    std::string path = folder.path("kornerwatch_tt.params.json");
    expect_mentions(error_of([&] { kw::read_warm_file(path); }), {path, "missing"});

    kw::Arc a = arc_of("A", "S");
    kw::Json good = {{"cell", "kwcase_start"},
                     {"arc", a.id()},
                     {"output_edge", "rise"},
                     {"model", kw::model_json(one_stage(kw::SlewKnee::Hinge))}};
    auto with = [&](kw::Json row) { return kw::Json{{"condition", "tt"}, {"edges", kw::Json::array({good, row})}}; };
    kw::Json no_number = good, up = good, no_model = good, bad_form = good;
    no_number["model"]["delay_params"][2] = nullptr;
    up["output_edge"] = "up";
    no_model.erase("model");
    bad_form["model"]["form"] = "three-stage";

    const std::vector<std::pair<std::string, std::string>> cases = {
        {"{\"condition\": \"tt\", \"edges\": [", "parse"},
        {"[1, 2]", "not a JSON object"},
        {kw::Json{{"edges", kw::Json::array()}}.dump(), "condition"},
        {kw::Json{{"condition", "tt"}, {"edges", 3}}.dump(), "not a list"},
        {with(no_number).dump(), "not a finite number"},
        {with(up).dump(), "not rise or fall"},
        {with(no_model).dump(), "model"},
        {with(bad_form).dump(), "three-stage"},
        {with(good).dump(), "given twice"}};
    for (const auto &[text, says] : cases) {
        kw::write_file(path, text);
        expect_mentions(error_of([&] { kw::read_warm_file(path); }), {path, says});
    }
}

// a state-edge that the file lacks, one it holds with another form and one with another
// parameter count each fall back alone; the others keep their start
TEST(WarmFile, EachStateEdgeWithoutAStartFallsBackAlone) {
    kw_test::Scratch folder("warm_fallback");
    kw::Arc a = arc_of("A", "S"), s = arc_of("S", "A"), b = arc_of("B", "S");
    kw::EdgeModel one = one_stage(kw::SlewKnee::Hinge), short_one = one;
    short_one.delay_params.pop_back();
    std::string path = folder.path("kornerwatch_tt.params.json");
    kw::write_file(path, kw::warm_file_text({fitted_cell({{a, one}, {s, two_stage(kw::SlewKnee::Hinge)},
                                                          {b, short_one}})}, "tt", "kornerwatch warm-file"));
    kw::WarmFile file = kw::read_warm_file(path);

    const std::vector<kw::EdgeRequest> requests = {{a, true, kw::Form::OneStage},
                                                   {s, true, kw::Form::OneStage},
                                                   {a, false, kw::Form::OneStage},
                                                   {b, true, kw::Form::OneStage}};
    std::vector<kw::WarmStart> starts;
    for (const auto &request : requests) starts.push_back(kw::warm_start(file, "kwcase_start", request));
    EXPECT_TRUE(starts[0].found);
    EXPECT_EQ(starts[0].model.delay_params, one.delay_params);
    EXPECT_FALSE(starts[1].found);
    expect_mentions(starts[1].reason, {"two-stage", path, "chooses one-stage"});
    EXPECT_FALSE(starts[2].found);
    expect_mentions(starts[2].reason, {"not in", path});
    EXPECT_FALSE(starts[3].found);
    expect_mentions(starts[3].reason, {"7 delay parameters", "not 8"});

    // another cell's row of the same arc is no start
    EXPECT_FALSE(kw::warm_start(file, "kwcase_other", requests[0]).found);
}

// The pair of points leaves the answer on the truth with the pair at 0.99 or 1.01 of the bound:
// at 0.99 the answer from the warm start is kept, at 1.01 the fixed list runs, in the delay and
// in the output slew alike.
TEST(WarmFile, AnswerAtOnePointOneFallsBackAtPointNineNineDoesNot) {
    kw::EdgeModel truth = one_stage(kw::SlewKnee::Hinge);
    ASSERT_LT(truth.delay(grid_points(truth).front().slew_ps, grid_points(truth).front().load_ff), 35.0);
    ASSERT_LT(truth.slew(grid_points(truth).front().slew_ps, grid_points(truth).front().load_ff), 35.0);
    for (bool delay : {true, false}) {
        for (double share : {0.99, 1.01}) {
            std::string what = std::string(delay ? "delay" : "output slew") + " at " + std::to_string(share);
            std::vector<kw::Point> points = points_with_pair(truth, share, delay);
            bool full_list = share < 1;
            kw::FitResult answer = kw::fit_edge_from(points, truth, &full_list);
            EXPECT_EQ(full_list, share > 1) << what;
            if (share < 1) {
                EXPECT_NEAR(delay ? answer.worst_delay_ratio : answer.worst_slew_ratio, share, 1e-6) << what;
            }
        }
    }
}
