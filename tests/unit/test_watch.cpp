// ----------------------------------------------------------------------
// test_watch.cpp    Watch list, watched values, readings and supply drop
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <string>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "common/pending.hpp"
#include "common/settings.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"
#include "watch/bench.hpp"
#include "support.hpp"
#include "watch/readings.hpp"
#include "watch/supply_drop.hpp"
#include "watch/values.hpp"
#include "watch/watch_list.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::replaced;
using kw_test::project_catalogue;
using kw_test::source_path;

std::string write(const kw_test::Scratch &scratch, const std::string &name, const std::string &text) {
    std::string path = scratch.path(name);
    std::ofstream(path) << text;
    return path;
}

const std::string kCellRow = "[[cell]]\n"
                             "name           = \"inv_1\"\n"
                             "arcs           = [\"A-Y\"]\n"
                             "slew_ps        = 47\n"
                             "second_slew_ps = 320\n"
                             "load_ff        = 4\n";

// One-stage model whose delay is sqrt(T x) + d0 while the charge x = R (C + Cp) stays below T / 4:
// with vt = 0.5 and alpha = 1, t(x) = T / 2 + sqrt(T x), and the lag and kT terms are zero.
kw::EdgeModel root_model(double r_kohm, double d0_ps) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.knee = kw::SlewKnee::Fade;
    model.ramp_per_slew = 1.0 / 0.6;
    model.delay_params = {r_kohm, 0.0, 0.5, 1.0, d0_ps, 0.0, 0.0, 1.0};
    model.slew_params = {r_kohm * 1.2, 1.0, 0.5, 1.0, 0.02, 400.0};
    return model;
}

kw::Point point_at(double slew, double load, double delay, double out_slew = 30) {
    kw::Point point;
    point.slew_ps = slew;
    point.load_ff = load;
    point.delay_ps = delay;
    point.out_slew_ps = out_slew;
    return point;
}

const kw::WatchedEdge kInverterRise{"inv_1", "A-Y", "rise"};

// ======================================================================
// Watch list
// ======================================================================

// An arc of the eight that is not watched is a listed miss of signoff/pending
// (miss:watch-list:CELL/ARC), and a listed arc is not watched.
TEST(WatchList, CommittedListWatchesEightArcsOfEveryCellOrListsThem)
{
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    auto listed = kw::pending_keys(source_path("signoff/pending"), "miss:watch-list:");
    std::set<std::string> arcs;
    for (const auto &arc : watch.arcs) arcs.insert(arc.cell + "/" + arc.arc);

    std::set<std::string> cells, expected;
    for (const char *arc : {"inv_1/A-Y", "nand3_2/A-Y-B=1,C=1", "a221oi_1/A1-Y-A2=1,B1=0,B2=0,C1=0",
                            "mux2i_1/S-Y-A0=1,A1=0", "xnor2_1/A-Y-B=0", "fa_1/A-SUM-B=0,CIN=0",
                            "fa_1/A-COUT-B=0,CIN=1", "buf_8/A-X"}) {
        bool miss = std::find(listed.begin(), listed.end(), std::string("miss:watch-list:") + arc) != listed.end();
        EXPECT_NE(arcs.count(arc) == 1, miss) << arc;
        if (!miss) cells.insert(std::string(arc).substr(0, std::string(arc).find('/')));
    }
    EXPECT_EQ(arcs.size() + listed.size(), 8u);
    EXPECT_EQ(watch.edges().size(), 2 * arcs.size());
    for (const auto &cell : project_catalogue()) {
        bool cell_listed = std::any_of(listed.begin(), listed.end(), [&](const std::string &key) {
            return key.rfind("miss:watch-list:" + cell.name + "/", 0) == 0;
        });
        if (!cell_listed) expected.insert(cell.name);
    }
    EXPECT_EQ(cells, expected);
}

// the names that the step study is given, one for each watched state-edge in order
TEST(WatchList, EdgeNamesFollowTheEdges)
{
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    auto edges = watch.edges();
    auto names = watch.edge_names();
    ASSERT_EQ(names.size(), edges.size());
    for (size_t i = 0; i < names.size(); ++i) EXPECT_EQ(names[i], edges[i].name());
    EXPECT_EQ(names.at(0), "inv_1/A-Y/rise");
    EXPECT_EQ(names.at(1), "inv_1/A-Y/fall");
}

// a watched state-edge left out of the tt library is a listed miss of signoff/pending
TEST(WatchList, EveryWatchedStateEdgeIsWrittenAtTypicalOrListed)
{
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    auto left_out = kw::read_left_out(source_path("cells/left_out.toml"), project_catalogue());
    auto listed = kw::pending_keys(source_path("signoff/pending"), "miss:watch-left-out:");
    for (const auto &edge : watch.edges()) {
        bool unwritten = kw::find_left_out(left_out, edge.cell, edge.arc, edge.output_edge == "rise") != nullptr;
        bool miss = std::find(listed.begin(), listed.end(), "miss:watch-left-out:" + edge.name()) != listed.end();
        EXPECT_EQ(unwritten, miss) << edge.name();
    }
}

// The committed fixed points stay off the training grid of every slew count from 5 to 9 (DR4).
TEST(WatchList, FixedPointsStayOffEveryTrainingGrid)
{
    kw::Kit kit = kw::find_kit("sky130A");
    auto library = kw::read_liberty(kit.liberty());
    kw::LibHeader header = kw::read_header(*library);
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    for (const auto &cell : watch.cells) {
        const kw::CellSpec &spec = kw::find_cell(project_catalogue(), cell.cell);
        kw::Grid range = kw::grid_ps_ff(kw::cell_grid(*library, spec.full_name()), header);
        for (int slews = 5; slews <= 9; ++slews)
            EXPECT_NO_THROW(kw::check_fixed_point(cell.cell, cell.fixed, range, slews)) << cell.cell << " " << slews;
    }
}

TEST(WatchList, FixedPointNearATrainingValueOrOutsideTheRangeThrows)
{
    kw::Grid range;
    range.slew = {10, 1500};
    range.load = {0.5, 180};
    auto slews = kw::geometric_grid(10, 1500, 6);
    double training = slews[2];

    kw::FixedPoint fixed{47, 320, 4};
    EXPECT_NO_THROW(kw::check_fixed_point("inv_1", fixed, range, 6));

    fixed.slew_ps = training * kw::off_grid_ratio * 0.999;
    expect_mentions(error_of([&] { kw::check_fixed_point("inv_1", fixed, range, 6); }), {"inv_1", "slew", "6-slew"});
    fixed.slew_ps = training * kw::off_grid_ratio * 1.001;
    EXPECT_NO_THROW(kw::check_fixed_point("inv_1", fixed, range, 6));
    fixed.slew_ps = training / kw::off_grid_ratio * 1.001;
    EXPECT_THROW(kw::check_fixed_point("inv_1", fixed, range, 6), kw::Error);

    fixed = {47, 320, 4};
    fixed.second_slew_ps = 1501;
    expect_mentions(error_of([&] { kw::check_fixed_point("inv_1", fixed, range, 6); }), {"second slew", "range"});
    fixed = {47, 320, 0.49};
    expect_mentions(error_of([&] { kw::check_fixed_point("inv_1", fixed, range, 6); }), {"load", "range"});
}

TEST(WatchList, SecondSlewBelowFiveTimesTheFirstThrows)
{
    kw_test::Scratch scratch("watch_span");
    std::string path = write(scratch, "short.toml", replaced(kCellRow, "320", "234.9"));
    expect_mentions(error_of([&] { kw::read_watch_list(path, project_catalogue()); }),
                    {path, "row 1", "second_slew_ps"});
    path = write(scratch, "five.toml", replaced(kCellRow, "320", "235"));
    EXPECT_EQ(kw::read_watch_list(path, project_catalogue()).arcs.size(), 1u);
}

TEST(WatchList, BadRowsThrowNamingFileAndRow)
{
    kw_test::Scratch scratch("watch_rows");
    const std::pair<std::string, std::string> cases[] = {
        {"unknown_cell", replaced(kCellRow, "\"inv_1\"", "\"nocell_1\"")},
        {"unknown_arc", replaced(kCellRow, "\"A-Y\"", "\"B-Y\"")},
        {"empty_arcs", replaced(kCellRow, "[\"A-Y\"]", "[]")},
        {"arcs_text", replaced(kCellRow, "[\"A-Y\"]", "\"A-Y\"")},
        {"repeated_arc", replaced(kCellRow, "[\"A-Y\"]", "[\"A-Y\", \"A-Y\"]")},
        {"zero_slew", replaced(kCellRow, "= 47", "= 0")},
        {"text_load", replaced(kCellRow, "= 4\n", "= \"4\"\n")},
        {"no_load", replaced(kCellRow, "load_ff        = 4\n", "")},
        {"unknown_key", kCellRow + "note = \"x\"\n"},
        {"repeated_cell", kCellRow + "\n" + kCellRow},
    };
    for (const auto &[name, text] : cases) {
        std::string path = write(scratch, name + ".toml", text);
        std::string message = error_of([&] { kw::read_watch_list(path, project_catalogue()); });
        expect_mentions(message, {path});
        if (name != "repeated_cell") expect_mentions(message, {"row 1"});
        else expect_mentions(message, {"row 2"});
    }
}

TEST(WatchList, MissingGarbledOrEmptyFileThrows)
{
    kw_test::Scratch scratch("watch_files");
    std::string absent = scratch.path("absent.toml");
    expect_mentions(error_of([&] { kw::read_watch_list(absent, project_catalogue()); }), {absent});
    std::string garbled = write(scratch, "garbled.toml", "[[cell]\nname = \"inv_1\n");
    expect_mentions(error_of([&] { kw::read_watch_list(garbled, project_catalogue()); }), {garbled});
    std::string empty = write(scratch, "empty.toml", "# nothing\n");
    expect_mentions(error_of([&] { kw::read_watch_list(empty, project_catalogue()); }), {empty, "[[cell]]"});
}

// ======================================================================
// Watch bench
// ======================================================================

TEST(WatchBench, TrainingGridFixedPointsAndStepBenchForEveryStateAndEdge)
{
    const kw::CellSpec &cell = kw::find_cell(project_catalogue(), "fa_1");
    std::vector<kw::Arc> watched;
    for (const auto &arc : kw::enumerate_arcs(cell))
        if (arc.id() == "A-SUM-B=0,CIN=0" || arc.id() == "A-COUT-B=0,CIN=1") watched.push_back(arc);
    ASSERT_EQ(watched.size(), 2u);
    kw::Grid range;
    range.slew = {10, 1500};
    range.load = {0.5, 156.565};
    auto points = kw::plan_watch_points(watched, range, kw_test::tt_like_header(), 47, 320, 4);

    int per_edge = kw::training_count + 2 + int(std::size(kw::step_load_factors));
    ASSERT_EQ(points.size(), size_t(4 * per_edge));
    std::map<kw::PointKind, int> kinds;
    for (const auto &point : points) ++kinds[point.kind];
    EXPECT_EQ(kinds[kw::PointKind::Training], 4 * kw::training_count);
    EXPECT_EQ(kinds[kw::PointKind::Fixed], 8);
    EXPECT_EQ(kinds[kw::PointKind::Step], 4 * int(std::size(kw::step_load_factors)));

    for (const auto &point : points) {
        if (point.kind == kw::PointKind::Fixed) {
            EXPECT_DOUBLE_EQ(point.load_ff, 4);
            EXPECT_TRUE(point.slew_ps == 47 || point.slew_ps == 320);
        }
        if (point.kind == kw::PointKind::Step) {
            EXPECT_GE(point.load_ff, 156.565);
        }
    }
    EXPECT_EQ(kw::kind_name(kw::PointKind::Fixed), "fixed");
}

TEST(WatchBench, TakingTheLibrarysTrainingPointsLeavesTheRestInOrder)
{
    const kw::CellSpec &cell = kw::find_cell(project_catalogue(), "nand3_2");
    std::vector<kw::Arc> watched{kw::enumerate_arcs(cell).front()};
    kw::Grid range;
    range.slew = {10, 1500};
    range.load = {0.5, 156.565};
    auto whole = kw::plan_watch_points(watched, range, kw_test::tt_like_header(), 47, 320, 4, true);
    auto taken = kw::plan_watch_points(watched, range, kw_test::tt_like_header(), 47, 320, 4, false);
    std::vector<kw::BenchPoint> rest;
    for (const auto &point : whole)
        if (point.kind != kw::PointKind::Training) rest.push_back(point);
    ASSERT_EQ(taken.size(), rest.size());
    ASSERT_EQ(taken.size(), size_t(2 * (2 + std::size(kw::step_load_factors))));
    for (size_t i = 0; i < taken.size(); ++i) {
        EXPECT_EQ(taken[i].id, int(i));
        EXPECT_EQ(taken[i].kind, rest[i].kind);
        EXPECT_EQ(taken[i].input_rise, rest[i].input_rise);
        EXPECT_DOUBLE_EQ(taken[i].slew_ps, rest[i].slew_ps);
        EXPECT_DOUBLE_EQ(taken[i].load_ff, rest[i].load_ff);
    }
}

// ----------------------------------------------------------------------
// points taken from the library
// ----------------------------------------------------------------------
namespace {

struct TakenCase {
    kw_test::Scratch scratch{"taken_points"};
    kw::Settings settings;
    kw::BenchPoint training, charge;
    std::string library_file;

    TakenCase() {
        settings.build = scratch.path("watch");
        settings.catalogue = source_path("cells/catalogue.toml");
        settings.conditions = source_path("cells/conditions.toml");
        settings.cells = {"inv_1"};
        library_file = scratch.path("library/points/tt/inv_1.json");
        kw::Arc arc = kw::enumerate_arcs(kw::find_cell(project_catalogue(), "inv_1")).front();
        training = {3, arc, true, 10.0, 0.5, kw::PointKind::Training};
        charge = {4, arc, false, 122.0, 0.0, kw::PointKind::Training};
    }

    kw::Json library_row(const kw::BenchPoint &point, int id, double delay) const {
        kw::BenchPoint numbered = point;
        numbered.id = id;
        kw::Json row = kw::point_json(numbered);
        row["output_edge"] = "fall";
        row["delay_ps"] = delay;
        row["out_slew_ps"] = 2 * delay;
        return row;
    }

    // the library holds the training point, a midpoint at the same slew and load, and the charge
    void write_library(const std::string &condition = "tt") const {
        kw::BenchPoint midpoint = training;
        midpoint.kind = kw::PointKind::Midpoint;
        kw::Json charge_row = kw::point_json(charge);
        charge_row["capacitance_ff"] = 2.4230666;
        kw::Json library = {{"cell", "inv_1"}, {"condition", condition},
                            {"points", {library_row(midpoint, 40, 99.0), library_row(training, 41, 12.5)}},
                            {"charges", {charge_row}}, {"series_charges", kw::Json::array()}};
        std::filesystem::create_directories(std::filesystem::path(library_file).parent_path());
        kw::write_json(library_file, library);
    }

    void write_plan() const {
        kw::Json plan = {{"cell", "inv_1"}, {"condition", "tt"}, {"decks", kw::Json::array()},
                         {"delay_points", kw::Json::array()}, {"charge_points", kw::Json::array()},
                         {"series_points", kw::Json::array()}};
        plan["taken"] = {{"file", library_file}, {"condition", "tt"},
                         {"points", {kw::point_json(training)}}, {"charges", {kw::point_json(charge)}}};
        std::filesystem::create_directories(settings.deck_folder("inv_1"));
        kw::write_json(settings.deck_folder("inv_1") + "/plan.json", plan);
    }
};

}  // namespace

TEST(TakenPoints, TrainingPointAndChargeCarryTheLibrarysFiguresUnderThePlansIds)
{
    TakenCase taken;
    taken.write_library();
    taken.write_plan();
    ASSERT_EQ(kw::run_measure(taken.settings), 0);
    kw::Json out = kw::read_json(taken.settings.points_file("inv_1"));
    ASSERT_EQ(out["points"].size(), 1u);
    EXPECT_EQ(out["points"][0]["id"], 3);
    EXPECT_EQ(out["points"][0]["kind"], "training");
    EXPECT_DOUBLE_EQ(out["points"][0]["delay_ps"].get<double>(), 12.5);
    EXPECT_DOUBLE_EQ(out["points"][0]["out_slew_ps"].get<double>(), 25.0);
    EXPECT_EQ(out["points"][0]["output_edge"], "fall");
    ASSERT_EQ(out["charges"].size(), 1u);
    EXPECT_EQ(out["charges"][0]["id"], 4);
    EXPECT_DOUBLE_EQ(out["charges"][0]["capacitance_ff"].get<double>(), 2.4230666);
}

TEST(TakenPoints, PointTheLibraryLacksStops)
{
    TakenCase taken;
    taken.write_library();
    taken.training.load_ff = 0.51;
    taken.write_plan();
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }),
                    {taken.library_file, "holds no", "training point", "10 ps, 0.51 fF"});

    // a midpoint at the training point's slew and load is not taken for it
    taken.training.load_ff = 0.5;
    taken.training.kind = kw::PointKind::Step;
    taken.write_plan();
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }), {"holds no", "step point"});
}

TEST(TakenPoints, OtherConditionMissingOrGarbledLibraryStops)
{
    TakenCase taken;
    taken.write_plan();
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }), {taken.library_file});

    taken.write_library("ss");
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }), {taken.library_file, "ss", "takes points of tt"});

    kw::write_file(taken.library_file, "{\"cell\": \"inv_1\", \"condition\": ");
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }), {taken.library_file});

    kw::write_json(taken.library_file, {{"cell", "inv_1"}, {"condition", "tt"}, {"charges", kw::Json::array()}});
    expect_mentions(error_of([&] { kw::run_measure(taken.settings); }), {taken.library_file, "points"});
}

// A condition with a netlist of its own cannot take points simulated on the catalogue's netlists,
// and a bench that takes them runs one condition.
TEST(TakenPoints, WatchBenchRefusesPlainOrSeveralConditions)
{
    kw_test::Scratch scratch("taken_refused");
    kw::Settings settings;
    settings.build = scratch.path("watch");
    settings.catalogue = source_path("cells/catalogue.toml");
    settings.conditions = source_path("cells/conditions.toml");
    settings.watch_list = source_path("baseline/watch.toml");
    settings.root = KW_SOURCE_DIR;
    settings.templates = source_path("decks");
    settings.cells = {"inv_1"};
    settings.watch = true;
    settings.library_build = scratch.path("library");

    settings.condition = "plain";
    expect_mentions(error_of([&] { kw::run_watch_bench(settings); }), {"plain", "netlist of its own"});
    settings.condition = "tt";
    settings.more_conditions = {"gear"};
    expect_mentions(error_of([&] { kw::run_watch_bench(settings); }), {"one condition"});
    settings.more_conditions.clear();
    settings.watch = false;
    expect_mentions(error_of([&] { kw::run_bench(settings); }), {"only a watch bench"});
}

// ======================================================================
// Watched values
// ======================================================================

class InverterParams : public ::testing::Test {
protected:
    kw_test::Scratch scratch{"watch_values"};
    kw::WatchList watch;
    kw::Arc arc;

    void SetUp() override
    {
        watch.path = "watch.toml";
        watch.cells = {{"inv_1", {47, 320, 4}}};
        watch.arcs = {{"inv_1", "A-Y"}};
        arc = kw::enumerate_arcs(kw::find_cell(project_catalogue(), "inv_1")).front();
    }

    // output rise R = 5, d0 = 10 driven by the falling input (2.2 fF); output fall R = 3, d0 = 8
    // driven by the rising input (2.0 fF); the lag is zero, so D0 = R Cp + d0 with Cp = 2
    void write_params(bool with_fall = true)
    {
        kw::Json edges = kw::Json::array();
        edges.push_back({{"arc", kw::arc_json(arc)}, {"output_edge", "rise"}, {"input_edge", "fall"},
                         {"model", kw::model_json(kw_test::one_stage_model(5, 10))}});
        if (with_fall)
            edges.push_back({{"arc", kw::arc_json(arc)}, {"output_edge", "fall"}, {"input_edge", "rise"},
                             {"model", kw::model_json(kw_test::one_stage_model(3, 8))}});
        kw::Json pins = kw::Json::array();
        pins.push_back({{"pin", "A"}, {"rise_ff", 2.0}, {"fall_ff", 2.2}});
        kw::write_json(scratch.path("params/inv_1.json"), {{"cell", "inv_1"}, {"edges", edges}, {"pins", pins}});
    }
};

// tau = (2.2 * 5 + 2.0 * 3) / 2 = 8.5 ps; p_inv = ((10 + 10) + (6 + 8)) / 2 / 8.5 = 2
TEST_F(InverterParams, ValuesComputedByHand)
{
    write_params();
    auto values = kw::watch_values(watch, scratch.path("params"), "tt", project_catalogue(), {}, "left_out.toml");
    EXPECT_NEAR(values.tau_ps, 8.5, 1e-12);
    EXPECT_NEAR(values.p_inv, 2.0, 1e-12);
    ASSERT_EQ(values.edges.size(), 2u);

    const kw::EdgeValues &rise = values.edges[0];
    EXPECT_EQ(rise.edge.name(), "inv_1/A-Y/rise");
    EXPECT_EQ(rise.input_edge, "fall");
    EXPECT_EQ(rise.sense, "negative_unate");
    EXPECT_EQ(rise.form, "one-stage");
    EXPECT_NEAR(rise.g, 11.0 / 8.5, 1e-12);
    EXPECT_NEAR(rise.p, 20.0 / 8.5, 1e-12);
    EXPECT_NEAR(rise.cin_ff, 2.2, 1e-12);
    EXPECT_NEAR(values.edges[1].g, 6.0 / 8.5, 1e-12);
    EXPECT_NEAR(values.edges[1].cin_ff, 2.0, 1e-12);

    kw::EdgeModel model = kw_test::one_stage_model(5, 10);
    EXPECT_DOUBLE_EQ(rise.delay_ps, model.delay(47, 4));
    EXPECT_DOUBLE_EQ(rise.slew_ps, model.slew(47, 4));
}

TEST_F(InverterParams, LeftOutOrMissingStateEdgeStops)
{
    write_params(false);
    std::string folder = scratch.path("params");
    expect_mentions(error_of([&] { kw::watch_values(watch, folder, "tt", project_catalogue(), {}, "left_out.toml"); }),
                    {folder + "/inv_1.json", "inv_1/A-Y/fall"});

    write_params();
    kw::LeftOut row;
    row.cell = "inv_1";
    row.arc = "A-Y";
    row.output_edge = "fall";
    expect_mentions(
        error_of([&] { kw::watch_values(watch, folder, "tt", project_catalogue(), {row}, "cells/left_out.toml"); }),
        {"cells/left_out.toml", "inv_1/A-Y/fall", "unless signoff/pending lists it"});

    // listed, the state-edge is watched; another listed name does not stand for it
    EXPECT_NO_THROW(kw::watch_values(watch, folder, "tt", project_catalogue(), {row}, "cells/left_out.toml",
                                     {"inv_1/A-Y/fall"}));
    expect_mentions(error_of([&] {
                        kw::watch_values(watch, folder, "tt", project_catalogue(), {row}, "cells/left_out.toml",
                                         {"inv_1/A-Y/rise"});
                    }),
                    {"inv_1/A-Y/fall"});
}

// k of the root model at 4 fF: T = slew / 0.6, so k = (sqrt(533.33 * 4) - sqrt(78.333 * 4)) / 273
// = 0.104347 ps/ps; per ramp time instead of per slew it would read 0.0626.
TEST(WatchValues, SecantByHand)
{
    kw::FixedPoint fixed{47, 320, 4};
    double k = kw::model_secant(root_model(1.0, 40), fixed);
    EXPECT_NEAR(k, 0.104347, 2e-6);
    EXPECT_NEAR(root_model(1.0, 40).delay(47, 4), std::sqrt(47 / 0.6 * 4) + 40, 1e-9);
}

// ======================================================================
// Second readings
// ======================================================================

TEST(Readings, FixedPointJustInsideAndJustPastTheBound)
{
    kw::EdgeModel model = root_model(1.0, 40);
    double at = model.delay(47, 4);
    ASSERT_GT(at, 40.0 * 0.95);

    // the model at 0.95 of the direct delay lies exactly one bound away
    auto reading = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at / 0.9501, model.slew(47, 4)));
    EXPECT_LT(reading.delay_ratio, 1.0);
    EXPECT_TRUE(reading.ok());
    reading = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at / 0.9499, model.slew(47, 4)));
    EXPECT_GT(reading.delay_ratio, 1.0);
    EXPECT_FALSE(reading.ok());

    // slew under the 2 ps floor of the bound
    reading = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at, model.slew(47, 4) + 2.01));
    EXPECT_FALSE(reading.ok());
    reading = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at, model.slew(47, 4) - 1.99));
    EXPECT_TRUE(reading.ok());
}

// direct runs 60 ps at 47 ps and 100 ps at 320 ps: k = 40 / 273 = 0.146520 ps/ps, allowed
// (3 + 5) / 273 = 0.029304; the root model's 0.104347 lies 0.042173 away
TEST(Readings, SecantByHand)
{
    auto reading = kw::secant_reading(kInverterRise, root_model(1.0, 40), point_at(47, 4, 60), point_at(320, 4, 100));
    EXPECT_NEAR(reading.direct_k, 0.146520, 1e-6);
    EXPECT_NEAR(reading.allowed, 0.029304, 1e-6);
    EXPECT_NEAR(reading.model_k, 0.104347, 2e-6);
    EXPECT_FALSE(reading.ok());

    // a direct secant just inside and just past the allowance of the model's
    double allowed = (kw::bound_ps(60) + kw::bound_ps(60 + 273 * 0.13)) / 273;
    double k = 0.104347 + 0.99 * allowed;
    EXPECT_TRUE(kw::secant_reading(kInverterRise, root_model(1.0, 40), point_at(47, 4, 60), point_at(320, 4, 60 + 273 * k)).ok());
    k = 0.104347 + 1.01 * (kw::bound_ps(60) + kw::bound_ps(60 + 273 * k)) / 273;
    EXPECT_FALSE(kw::secant_reading(kInverterRise, root_model(1.0, 40), point_at(47, 4, 60), point_at(320, 4, 60 + 273 * k)).ok());

    EXPECT_THROW(kw::secant_reading(kInverterRise, root_model(1.0, 40), point_at(320, 4, 100), point_at(47, 4, 60)), kw::Error);
    EXPECT_THROW(kw::secant_reading(kInverterRise, root_model(1.0, 40), point_at(47, 4, 60), point_at(320, 5, 100)), kw::Error);
}

TEST(Readings, FixedRunsMissingOrRepeatedThrow)
{
    kw::Arc arc = kw::enumerate_arcs(kw::find_cell(project_catalogue(), "inv_1")).front();
    auto row = [&](double slew, const char *output) {
        kw::BenchPoint point;
        point.arc = arc;
        point.input_rise = std::string(output) == "fall";
        point.slew_ps = slew;
        point.load_ff = 4;
        point.kind = kw::PointKind::Fixed;
        kw::Json json = kw::point_json(point);
        json["output_edge"] = output;
        json["delay_ps"] = slew / 10;
        json["out_slew_ps"] = 20.0;
        return json;
    };
    kw::FixedPoint fixed{47, 320, 4};

    kw::Json measured = {{"points", kw::Json::array({row(47, "rise"), row(320, "rise")})}};
    auto [first, second] = kw::fixed_runs(measured, "inv_1.json", kInverterRise, fixed);
    EXPECT_DOUBLE_EQ(first.delay_ps, 4.7);
    EXPECT_DOUBLE_EQ(second.delay_ps, 32.0);

    // filed under the other output edge, the runs do not count
    kw::Json swapped = {{"points", kw::Json::array({row(47, "fall"), row(320, "fall")})}};
    expect_mentions(error_of([&] { kw::fixed_runs(swapped, "inv_1.json", kInverterRise, fixed); }),
                    {"inv_1.json", "inv_1/A-Y/rise", "0 direct runs"});
    kw::Json twice = {{"points", kw::Json::array({row(47, "rise"), row(47, "rise"), row(320, "rise")})}};
    expect_mentions(error_of([&] { kw::fixed_runs(twice, "inv_1.json", kInverterRise, fixed); }),
                    {"inv_1.json", "2 direct runs"});
}

// ======================================================================
// Listed misses
// ======================================================================

const std::string kMissRow = "[[miss]]\n"
                             "item       = \"inv_1/A-Y/fall\"\n"
                             "conditions = [\"tt\", \"ss\"]\n"
                             "note       = \"D0 8.25 ps against 5.36 ps\"\n";

kw::WatchList inverter_watch()
{
    kw::WatchList watch;
    watch.path = "watch.toml";
    watch.cells = {{"inv_1", {47, 320, 4}}};
    watch.arcs = {{"inv_1", "A-Y"}};
    return watch;
}

TEST(ListedMisses, ReadAndLookedUpByItemAndCondition)
{
    kw_test::Scratch scratch("listed_misses");
    std::string path = write(scratch, "good.toml", kMissRow + "\n" + replaced(replaced(kMissRow, "inv_1/A-Y/fall", "p_inv"), "\"ss\"", "\"gear\""));
    auto listed = kw::read_listed_misses(path, inverter_watch(), {"tt", "ss", "gear"});
    ASSERT_EQ(listed.size(), 2u);
    EXPECT_TRUE(kw::is_listed(listed, "inv_1/A-Y/fall", "ss"));
    EXPECT_FALSE(kw::is_listed(listed, "inv_1/A-Y/fall", "gear"));
    EXPECT_TRUE(kw::is_listed(listed, "p_inv", "gear"));
    EXPECT_FALSE(kw::is_listed(listed, "inv_1/A-Y/rise", "tt"));

    // the committed list reads against the committed watch list and conditions
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    std::vector<std::string> names{"tt"};
    for (const auto &name : kw::conditions_of(conditions, kw::ConditionKind::Variant)) names.push_back(name);
    EXPECT_NO_THROW(kw::read_listed_misses(source_path("cells/watch_misses.toml"), watch, names));
}

TEST(ListedMisses, BadRowsThrowNamingFileAndRow)
{
    kw_test::Scratch scratch("listed_rows");
    const std::pair<std::string, std::string> cases[] = {
        {"unwatched", replaced(kMissRow, "inv_1/A-Y/fall", "nand3_2/A-Y-B=1,C=1/fall")},
        {"unknown_condition", replaced(kMissRow, "\"ss\"", "\"nocorner\"")},
        {"twice", replaced(kMissRow, "\"ss\"", "\"tt\"")},
        {"empty_conditions", replaced(kMissRow, "[\"tt\", \"ss\"]", "[]")},
        {"empty_note", replaced(kMissRow, "D0 8.25 ps against 5.36 ps", "")},
        {"no_note", replaced(kMissRow, "note       = \"D0 8.25 ps against 5.36 ps\"\n", "")},
        {"unknown_key", kMissRow + "worst = 1.5\n"},
    };
    for (const auto &[name, text] : cases) {
        std::string path = write(scratch, name + ".toml", text);
        expect_mentions(error_of([&] { kw::read_listed_misses(path, inverter_watch(), {"tt", "ss"}); }),
                        {path, "row 1"});
    }
    std::string path = write(scratch, "repeated.toml", kMissRow + "\n" + kMissRow);
    expect_mentions(error_of([&] { kw::read_listed_misses(path, inverter_watch(), {"tt", "ss"}); }), {path, "row 2"});
    std::string absent = scratch.path("absent.toml");
    expect_mentions(error_of([&] { kw::read_listed_misses(absent, inverter_watch(), {"tt"}); }), {absent});
}

// a fixed point or a secant that misses can never be listed; a step line, tau and p_inv can
TEST(ListedMisses, OnlyStepLinesTauAndPInvAreListable)
{
    kw::ConditionReadings readings;
    readings.condition = "tt";
    readings.model = {10.0, 0.95};
    readings.bench = {10.0, 0.85};
    kw::EdgeModel model = root_model(1.0, 40);
    readings.fixed.push_back(kw::fixed_reading(kInverterRise, model, point_at(47, 4, model.delay(47, 4) * 1.2)));
    readings.secants.push_back(kw::secant_reading(kInverterRise, model, point_at(47, 4, 60), point_at(320, 4, 100)));
    kw::LineCheck line;
    line.cell = "inv_1";
    line.arc = "A-Y";
    line.output_rise = false;
    line.ok = false;
    readings.lines.push_back(line);

    auto misses = readings.misses();
    ASSERT_EQ(misses.size(), 4u);
    EXPECT_EQ(misses[0].item, "p_inv");
    EXPECT_TRUE(misses[0].listable);
    EXPECT_EQ(misses[1].item, "inv_1/A-Y/rise");
    EXPECT_FALSE(misses[1].listable);
    EXPECT_FALSE(misses[2].listable);
    EXPECT_EQ(misses[3].item, "inv_1/A-Y/fall");
    EXPECT_TRUE(misses[3].listable);

    // tau just past and just inside its 3 percent
    readings.model = {10.0 * 1.0301, 0.85};
    EXPECT_FALSE(readings.tau_ok());
    readings.model = {10.0 * 1.0299, 0.85};
    EXPECT_TRUE(readings.tau_ok());
}

TEST(ListedMisses, UnlistedMissAndListedButMetBothFail)
{
    std::vector<kw::ListedMiss> listed{{"p_inv", {"tt"}, "0.95 against 0.85"},
                                       {"inv_1/A-Y/fall", {"ss"}, "D0 8.25 ps against 5.36 ps"}};
    kw::ReadingMiss p_inv{"p_inv", "tt", true, "p_inv at tt"};
    kw::ReadingMiss line{"inv_1/A-Y/fall", "tt", true, "inv_1/A-Y/fall at tt"};
    kw::ReadingMiss fixed{"p_inv", "tt", false, "a fixed point named like a listed item"};

    EXPECT_TRUE(kw::reading_failures({p_inv}, listed, "tt").empty());
    auto failures = kw::reading_failures({p_inv, line}, listed, "tt");
    ASSERT_EQ(failures.size(), 1u);
    EXPECT_EQ(failures[0], "inv_1/A-Y/fall at tt");

    // listed at tt and met there
    failures = kw::reading_failures({}, listed, "tt");
    ASSERT_EQ(failures.size(), 1u);
    expect_mentions(failures[0], {"p_inv", "listed and met"});

    // an unlistable miss fails even under a listed item's name
    failures = kw::reading_failures({fixed}, listed, "tt");
    EXPECT_EQ(failures.size(), 2u);
}

// the worst of each column is taken whichever order the readings come in
TEST(ReadingsReport, WorstOfEachColumnInEitherOrder)
{
    kw::EdgeModel model = root_model(1.0, 40);
    double at = model.delay(47, 4);
    auto near = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at * 1.01, model.slew(47, 4)));
    auto far = kw::fixed_reading(kInverterRise, model, point_at(47, 4, at * 1.04, model.slew(47, 4)));
    ASSERT_LT(near.delay_ratio, far.delay_ratio);
    char far_text[16];
    std::snprintf(far_text, sizeof far_text, "| %.2f |", far.delay_ratio);

    for (bool reversed : {false, true}) {
        kw::ConditionReadings readings;
        readings.condition = "tt";
        readings.model = readings.bench = {10.0, 0.85};
        readings.fixed = reversed ? std::vector<kw::FixedReading>{far, near} : std::vector<kw::FixedReading>{near, far};
        readings.training = {{kInverterRise, reversed ? 0.93 : 0.41}, {kInverterRise, reversed ? 0.41 : 0.93}};
        std::string text = kw::readings_report({readings}, {}, "test");
        expect_mentions(text, {std::string("| tt ") + far_text, "| 0.93 |"});
    }
}

// ======================================================================
// Supply drop
// ======================================================================

// tt: sqrt(78.333 * 4) + 40 = 57.701 ps; 1.62 V with R = 1.2 and d0 = 48: sqrt(78.333 * 4.8) + 48
// = 67.391 ps, so the model's increase is 16.7925 %. Direct 58.0 to 67.5 ps is 16.379 %.
TEST(SupplyDrop, RowByHand)
{
    std::vector<std::pair<double, double>> grid{{47, 4}};
    auto row = kw::supply_drop(kInverterRise, root_model(1.0, 40), root_model(1.2, 48), point_at(47, 4, 58.0),
                               point_at(47, 4, 67.5), grid);
    EXPECT_NEAR(row.direct_increase, 0.163793, 1e-6);
    EXPECT_NEAR(row.model_increase, 0.167925, 2e-6);
    EXPECT_TRUE(row.agrees());
    EXPECT_NEAR(row.median, row.model_increase, 1e-12);
    EXPECT_EQ(row.grid_points, 1);

    // direct increases 3 points past the model's either way
    row = kw::supply_drop(kInverterRise, root_model(1.0, 40), root_model(1.2, 48), point_at(47, 4, 58.0),
                          point_at(47, 4, 58.0 * (1 + 0.167925 + 0.0301)), grid);
    EXPECT_FALSE(row.agrees());
    row = kw::supply_drop(kInverterRise, root_model(1.0, 40), root_model(1.2, 48), point_at(47, 4, 58.0),
                          point_at(47, 4, 58.0 * (1 + 0.167925 - 0.0299)), grid);
    EXPECT_TRUE(row.agrees());
}

TEST(SupplyDrop, LeastMedianLargestInEitherOrderAndPointsSetAside)
{
    // the increases differ by load, and a slow input at the lightest load gives under 2 ps at tt
    kw::EdgeModel before = root_model(1.0, -15), after = root_model(1.3, -15);
    std::vector<std::pair<double, double>> grid{{47, 4}, {320, 40}, {100, 20}, {10, 0.5}};
    auto forward = kw::supply_drop(kInverterRise, before, after, point_at(47, 4, 50), point_at(47, 4, 55), grid);
    std::vector<std::pair<double, double>> backward(grid.rbegin(), grid.rend());
    auto reverse = kw::supply_drop(kInverterRise, before, after, point_at(47, 4, 50), point_at(47, 4, 55), backward);

    EXPECT_EQ(forward.set_aside, 1);
    EXPECT_EQ(forward.grid_points, 3);
    EXPECT_LT(forward.least, forward.median);
    EXPECT_LT(forward.median, forward.largest);
    EXPECT_DOUBLE_EQ(forward.least, reverse.least);
    EXPECT_DOUBLE_EQ(forward.median, reverse.median);
    EXPECT_DOUBLE_EQ(forward.largest, reverse.largest);

    std::vector<double> increases;
    for (auto [slew, load] : grid)
        if (before.delay(slew, load) >= 2) increases.push_back(after.delay(slew, load) / before.delay(slew, load) - 1);
    std::sort(increases.begin(), increases.end());
    EXPECT_DOUBLE_EQ(forward.median, increases[1]);
}

TEST(SupplyDrop, RunsAtDifferentPointsOrNoGridThrow)
{
    std::vector<std::pair<double, double>> grid{{47, 4}};
    EXPECT_THROW(kw::supply_drop(kInverterRise, root_model(1.0, 40), root_model(1.2, 48), point_at(47, 4, 58),
                                 point_at(47, 5, 67), grid),
                 kw::Error);
    EXPECT_THROW(kw::supply_drop(kInverterRise, root_model(1.0, 40), root_model(1.2, 48), point_at(47, 4, 0),
                                 point_at(47, 4, 67), grid),
                 kw::Error);
    std::vector<std::pair<double, double>> light{{1500, 0.5}};
    expect_mentions(error_of([&] {
                        kw::supply_drop(kInverterRise, root_model(1.0, -60), root_model(1.2, -60), point_at(47, 4, 58),
                                        point_at(47, 4, 67), light);
                    }),
                    {"inv_1/A-Y/rise", "2 ps"});
}

}  // namespace
