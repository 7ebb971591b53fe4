// ----------------------------------------------------------------------
// test_step_study.cpp    Unit tests of the step study
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "proofs/step_study.hpp"
#include "support.hpp"
#include "watch/watch_list.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;

std::string step_study_case(const std::string &name) { return kw_test::case_file("step_study", name); }

const kw::StudiedEdge xnor_edge{"xnor2_1", "B-Y-A=0", "fall", kw::StudySource::Library, "intercept"};

kw::Asymptote scaled(const kw::Asymptote &line, double slope_factor, double intercept_factor) {
    return {line.slope_ps_per_ff * slope_factor, line.intercept_ps * intercept_factor};
}

kw::Settings committed_settings(const std::string &condition) {
    kw::Settings settings;
    std::string root = KW_SOURCE_DIR;
    settings.condition = condition;
    settings.conditions = root + "/cells/conditions.toml";
    settings.step_edges = root + "/cells/step_study.toml";
    return settings;
}

// the committed watch list's state-edges, as the command line passes them to the study
const kw::WatchedNames &committed_watch() {
    static const kw::WatchList watch =
        kw::read_watch_list(std::string(KW_SOURCE_DIR) + "/baseline/watch.toml", kw_test::project_catalogue());
    static const kw::WatchedNames watched{watch.path, watch.edge_names()};
    return watched;
}

std::vector<std::string> names_of(const std::vector<kw::StudiedEdge> &edges) {
    std::vector<std::string> out;
    for (const auto &edge : edges)
        out.push_back(edge.name() + (edge.source == kw::StudySource::Library ? " library" : " watcher"));
    return out;
}

}  // namespace

// ----------------------------------------------------------------------
// Lines
// ----------------------------------------------------------------------

// Loads 1, 2, 4 fF and delays 7, 9, 15 ps: sums 7, 31, 21 (squares) and 85 (products), so
// S = (3 * 85 - 7 * 31) / (3 * 21 - 49) = 38 / 14 = 19 / 7 ps/fF and D0 = (31 - 19) / 3 = 4 ps.
TEST(StepStudy, LineThroughPointsByHand) {
    auto line = kw::line_through({{1, 7}, {2, 9}, {4, 15}});
    EXPECT_NEAR(line.slope_ps_per_ff, 19.0 / 7.0, 1e-12);
    EXPECT_NEAR(line.intercept_ps, 4.0, 1e-12);
}

TEST(StepStudy, LineRefusesEqualLoadsAndTooFewPoints) {
    expect_mentions(error_of([] { kw::line_through({{2, 7}, {2, 9}}); }), {"loads must differ"});
    expect_mentions(error_of([] { kw::line_through({{2, 7}}); }), {"two points"});
    expect_mentions(error_of([] { kw::local_lines({{1, 7}, {2, 9}}); }), {"need 3 points"});
}

// d = 2 C + 10 - 8 / C bends towards the line 2 C + 10, so every window has its own line
TEST(StepStudy, LocalLinesFollowTheLoadsWhateverTheOrder) {
    std::vector<kw::LoadDelay> points;
    for (double load : {1.0, 2.0, 4.0, 8.0, 16.0}) points.push_back({load, 2 * load + 10 - 8 / load});
    auto lines = kw::local_lines(points);
    ASSERT_EQ(lines.size(), 3u);
    auto heaviest = kw::line_through({points[2], points[3], points[4]});
    EXPECT_NEAR(lines.back().intercept_ps, heaviest.intercept_ps, 1e-12);
    EXPECT_NEAR(lines.front().intercept_ps, kw::line_through({points[0], points[1], points[2]}).intercept_ps, 1e-12);
    EXPECT_LT(lines.front().intercept_ps, lines.back().intercept_ps);

    std::vector<kw::LoadDelay> shuffled{points[3], points[0], points[4], points[2], points[1]};
    auto again = kw::local_lines(shuffled);
    for (size_t i = 0; i < lines.size(); ++i) {
        EXPECT_EQ(again[i].slope_ps_per_ff, lines[i].slope_ps_per_ff);
        EXPECT_EQ(again[i].intercept_ps, lines[i].intercept_ps);
    }
    EXPECT_EQ(kw::far_line(shuffled).intercept_ps, heaviest.intercept_ps);
}

// ----------------------------------------------------------------------
// Verdict rule
// ----------------------------------------------------------------------

TEST(StepStudy, ShareOfToleranceTakesTheLargerInEitherOrder) {
    kw::Asymptote far{2.0, 100.0};
    EXPECT_NEAR(kw::tolerance_share(scaled(far, 1.015, 1.08), far), 0.8, 1e-9);
    EXPECT_NEAR(kw::tolerance_share(scaled(far, 1.024, 1.05), far), 0.8, 1e-9);
    EXPECT_NEAR(kw::tolerance_share(scaled(far, 0.985, 0.92), far), 0.8, 1e-9);
}

TEST(StepStudy, VerdictAtEachLimitOfTheRule) {
    using kw::StepVerdict;
    kw::Asymptote far{2.0, 100.0};
    auto verdict = [&](kw::Asymptote bench, kw::Asymptote model, kw::Asymptote before, kw::Asymptote half) {
        return kw::step_verdict(far, before, half, bench, model);
    };
    kw::Asymptote in_slope = scaled(far, 1.0299, 1.0), out_slope = scaled(far, 1.0301, 1.0);
    kw::Asymptote in_intercept = scaled(far, 1.0, 1.0999), out_intercept = scaled(far, 1.0, 1.1001);
    kw::Asymptote low_in = scaled(far, 0.9701, 0.9001), low_out = scaled(far, 1.0, 0.8999);

    // bench against model
    EXPECT_EQ(verdict(in_slope, out_intercept, far, far), StepVerdict::BenchRight);
    EXPECT_EQ(verdict(in_intercept, out_slope, far, far), StepVerdict::BenchRight);
    EXPECT_EQ(verdict(out_slope, in_intercept, far, far), StepVerdict::ModelRight);
    EXPECT_EQ(verdict(out_intercept, in_slope, far, far), StepVerdict::ModelRight);
    EXPECT_EQ(verdict(in_slope, low_in, far, far), StepVerdict::BothAgree);
    EXPECT_EQ(verdict(out_slope, low_out, far, far), StepVerdict::NeitherAgrees);

    // settling: the window before the far one, and the far line at half the step
    EXPECT_EQ(verdict(far, out_intercept, in_slope, in_intercept), StepVerdict::BenchRight);
    EXPECT_EQ(verdict(far, out_intercept, out_slope, far), StepVerdict::Unsettled);
    EXPECT_EQ(verdict(far, out_intercept, low_out, far), StepVerdict::Unsettled);
    EXPECT_EQ(verdict(far, out_intercept, far, out_slope), StepVerdict::Unsettled);
    EXPECT_EQ(verdict(far, out_intercept, far, out_intercept), StepVerdict::Unsettled);
}

// ----------------------------------------------------------------------
// Studied state-edges and their inputs
// ----------------------------------------------------------------------

TEST(StepStudy, CommittedEdgesReadBack) {
    const auto &catalogue = kw_test::project_catalogue();
    auto edges = kw::read_studied_edges(std::string(KW_SOURCE_DIR) + "/cells/step_study.toml", catalogue,
                                        committed_watch());
    EXPECT_EQ(names_of(edges), (std::vector<std::string>{"xnor2_1/B-Y-A=0/fall library", "buf_8/A-X/fall library",
                                                         "fa_1/A-COUT-B=0,CIN=1/fall watcher",
                                                         "fa_1/A-SUM-B=0,CIN=0/fall watcher",
                                                         "inv_1/A-Y/rise watcher", "inv_1/A-Y/fall watcher"}));
    for (const auto &edge : edges) EXPECT_FALSE(edge.reason.empty()) << edge.name();
    EXPECT_EQ(names_of(kw::studied_edges(committed_settings("tt"), catalogue, committed_watch())), names_of(edges));
}

// the library is characterised at tt alone; the watcher's fits are studied at every condition
TEST(StepStudy, LibraryEdgesAreSkippedAwayFromTheReference) {
    const auto &catalogue = kw_test::project_catalogue();
    std::vector<std::string> watcher{"fa_1/A-COUT-B=0,CIN=1/fall watcher", "fa_1/A-SUM-B=0,CIN=0/fall watcher",
                                     "inv_1/A-Y/rise watcher", "inv_1/A-Y/fall watcher"};
    for (const char *condition : {"ss", "temp_125", "plain"}) {
        SCOPED_TRACE(condition);
        EXPECT_EQ(names_of(kw::studied_edges(committed_settings(condition), catalogue, committed_watch())), watcher);
    }

    auto settings = committed_settings("ss");
    settings.step_edges = step_study_case("edges_good.toml");
    EXPECT_EQ(names_of(kw::studied_edges(settings, catalogue, committed_watch())),
              (std::vector<std::string>{"inv_1/A-Y/rise watcher", "fa_1/A-SUM-B=0,CIN=0/fall watcher"}));
    settings.condition = "tt";
    EXPECT_EQ(kw::studied_edges(settings, catalogue, committed_watch()).size(), 3u);

    expect_mentions(error_of([&] { kw::studied_edges(committed_settings("nocondition"), catalogue, committed_watch()); }),
                    {"nocondition"});
}

TEST(StepStudy, BadEdgeListsFailNamingFileAndRow) {
    struct Case {
        std::string file;
        std::vector<std::string> says;
    };
    const std::string xnor = "row 2: xnor2_1/B-Y-A=0/fall";
    for (const auto &item : std::vector<Case>{
             {"edges_absent.toml", {"edges_absent.toml", "no such file"}},
             {"edges_garbled.toml", {"edges_garbled.toml", "line 9"}},
             {"edges_unknown_key.toml", {"edges_unknown_key.toml", "row 2", "unknown key slews"}},
             {"edges_no_fit.toml", {"edges_no_fit.toml", "row 2", "lacks fit"}},
             {"edges_wrong_type.toml", {"edges_wrong_type.toml", "row 2", "reason is not a string"}},
             {"edges_unknown_fit.toml", {"edges_unknown_fit.toml", xnor, "unknown fit kit"}},
             {"edges_unknown_cell.toml", {"edges_unknown_cell.toml", "row 2: nosuch/A-Y/fall", "nosuch"}},
             {"edges_unknown_arc.toml", {"edges_unknown_arc.toml", "row 2: xnor2_1/B-Y-A=2/fall"}},
             {"edges_unknown_output.toml", {"edges_unknown_output.toml", "row 2: xnor2_1/B-Y-A=0/falling"}},
             {"edges_unwatched.toml", {"edges_unwatched.toml", xnor, "watch.toml does not watch"}},
             {"edges_empty_reason.toml", {"edges_empty_reason.toml", xnor, "reason is empty"}},
             {"edges_repeated.toml", {"edges_repeated.toml", "row 2: inv_1/A-Y/rise", "listed twice"}},
             {"edges_no_control.toml", {"edges_no_control.toml", "no edge of inv_1"}}}) {
        SCOPED_TRACE(item.file);
        expect_mentions(error_of([&] {
                            kw::read_studied_edges(step_study_case(item.file), kw_test::project_catalogue(), committed_watch());
                        }),
                        item.says);
    }
}

TEST(StepStudy, ModelOfAStudiedEdge) {
    auto model = kw::studied_model(step_study_case("params_good.json"), xnor_edge);
    EXPECT_EQ(model.asymptote().slope_ps_per_ff, 5.0);
    EXPECT_NEAR(model.asymptote().intercept_ps, 5.0 * 2.0 + 8.0 + 3.0, 1e-12);
}

TEST(StepStudy, MissingOrGarbledParamsFail) {
    struct Case {
        std::string file;
        std::vector<std::string> says;
    };
    for (const auto &item : std::vector<Case>{{"params_none.json", {"params_none.json", "B-Y-A=0"}},
                                              {"params_garbled.json", {"params_garbled.json", "B-Y-A=0"}},
                                              {"params_short.json", {"params_short.json", "holds 7 parameters"}},
                                              {"params_other_cell.json", {"fit of inv_1"}},
                                              {"params_other_edge.json", {"no fit of this state-edge"}},
                                              {"params_wrong_type.json", {"params_wrong_type.json"}}}) {
        SCOPED_TRACE(item.file);
        expect_mentions(error_of([&] { kw::studied_model(step_study_case(item.file), xnor_edge); }), item.says);
    }
}

TEST(StepStudy, PointsReadBack) {
    auto points = kw::read_study_points(step_study_case("points_good.json"), "tt");
    ASSERT_EQ(points.size(), 12u);
    EXPECT_EQ(points[4].series, kw::StudySeries::HalfStep);
    EXPECT_EQ(points[9].load_ff, 70.0);

    kw_test::Scratch scratch("step_study_points");
    std::string path = scratch.path("points.json");
    kw::write_json(path, kw::study_points_json("tt", points));
    auto again = kw::read_study_points(path, "tt");
    ASSERT_EQ(again.size(), points.size());
    EXPECT_EQ(again[7].delay_ps, points[7].delay_ps);
    EXPECT_EQ(again[7].edge, points[7].edge);
}

TEST(StepStudy, MissingOrGarbledPointsFail) {
    struct Case {
        std::string file;
        std::vector<std::string> says;
    };
    for (const auto &item : std::vector<Case>{{"points_none.json", {"points_none.json"}},
                                              {"points_garbled.json", {"points_garbled.json"}},
                                              {"points_unknown_series.json", {"point 3", "unknown series ramp"}},
                                              {"points_repeated.json", {"point 4", "given twice"}},
                                              {"points_wrong_type.json", {"points_wrong_type.json"}},
                                              {"points_no_load.json", {"point 6", "load_ff"}},
                                              {"points_negative_load.json", {"point 7", "positive"}}}) {
        SCOPED_TRACE(item.file);
        expect_mentions(error_of([&] { kw::read_study_points(step_study_case(item.file), "tt"); }), item.says);
    }
    expect_mentions(error_of([] { kw::read_study_points(step_study_case("points_good.json"), "ss"); }),
                    {"condition tt, not ss"});
}

// ----------------------------------------------------------------------
// One state-edge
// ----------------------------------------------------------------------

// The step points lie on 24 + 5.35 C, so every window reads that line and the model, whose
// asymptote is 5 C + 21, misses it in slope by 6.5 percent.
TEST(StepStudy, StudyOfOneEdge) {
    auto points = kw::read_study_points(step_study_case("points_good.json"), "tt");
    auto model = kw::studied_model(step_study_case("params_good.json"), xnor_edge);
    auto study = kw::study_edge(xnor_edge, points, model, {5.35, 24.5}, {});
    EXPECT_EQ(study.factors, (std::vector<double>{0.5, 1, 2, 4}));
    EXPECT_EQ(study.step_slew_ps, 0.6);
    EXPECT_EQ(study.fastest_slew_ps, 10.0);
    EXPECT_NEAR(study.far.slope_ps_per_ff, 5.35, 1e-9);
    EXPECT_NEAR(study.far.intercept_ps, 24.0, 1e-6);
    EXPECT_NEAR(study.fastest[2].delay_ps - study.step[2].delay_ps, 0.3, 1e-9);
    EXPECT_EQ(study.model_step[1], model.delay(0.6, 70.0));
    EXPECT_EQ(study.verdict, kw::StepVerdict::BenchRight);

    // slope lever -(5 - 5.35) 70 = 24.5 ps; the step points lie on the far line
    EXPECT_NEAR(study.slope_lever_ps, 24.5, 1e-6);
    EXPECT_NEAR(study.simulated_bend_ps, 0.0, 1e-6);
    EXPECT_NEAR(study.grid_gap_ps, model.delay(10.0, 70.0) - (24.0 + 5.35 * 70.0 + 0.3), 1e-6);
    EXPECT_NEAR(study.grid_gap_ps + study.slew_gap_ps + study.model_bend_ps + study.simulated_bend_ps +
                    study.slope_lever_ps,
                study.model.intercept_ps - study.far.intercept_ps, 1e-9);

    auto missing = kw::read_study_points(step_study_case("points_missing_half.json"), "tt");
    expect_mentions(error_of([&] { kw::study_edge(xnor_edge, missing, model, {5.35, 24.5}, {}); }),
                    {"half_step", "factors"});
    kw::StudiedEdge other{"xnor2_1", "A-Y-B=0", "fall", kw::StudySource::Library, "control"};
    expect_mentions(error_of([&] { kw::study_edge(other, points, model, {5.35, 24.5}, {}); }), {"A-Y-B=0", "no step points"});
}

TEST(StepStudy, FastestTrainingSlewIsTheLeastInEitherOrder) {
    auto model = kw::studied_model(step_study_case("params_good.json"), xnor_edge);
    kw::Json arc = kw::read_json(step_study_case("params_good.json"))["edges"][0]["arc"];
    auto row = [&](double slew, double load, const char *kind) {
        return kw::Json{{"arc", arc}, {"output_edge", "fall"}, {"kind", kind}, {"slew_ps", slew},
                        {"load_ff", load},  {"delay_ps", 10 * slew + load}};
    };
    for (bool least_first : {true, false}) {
        SCOPED_TRACE(least_first);
        kw::Json measured = {{"points", kw::Json::array()}};
        auto &rows = measured["points"];
        double first = least_first ? 5.0 : 10.0, second = least_first ? 10.0 : 5.0;
        for (double load : {20.0, 2.0}) {
            rows.push_back(row(first, load, "training"));
            rows.push_back(row(second, load, "training"));
        }
        rows.push_back(row(1.0, 2.0, "step"));
        auto grid = kw::fastest_training(measured, "case", xnor_edge, model);
        ASSERT_EQ(grid.size(), 2u);
        EXPECT_EQ(grid[0].load_ff, 2.0);
        EXPECT_EQ(grid[0].simulated_ps, 52.0);
        EXPECT_EQ(grid[1].simulated_ps, 70.0);
        EXPECT_EQ(grid[1].model_ps, model.delay(5.0, 20.0));
    }
    kw::Json none = {{"points", kw::Json::array()}};
    expect_mentions(error_of([&] { kw::fastest_training(none, "case", xnor_edge, model); }), {"no training points"});
}
