// ----------------------------------------------------------------------
// test_grids.cpp    Committed training grids and their reader
// ----------------------------------------------------------------------
#include "catalogue/grids.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"
#include "watch/watch_list.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::kit_like_range;
using kw_test::project_catalogue;
using kw_test::source_path;

std::string grid_case(const std::string &name) { return kw_test::case_file("grids", name); }

kw::GridFile grid_file(const std::string &name) { return kw::read_grids(grid_case(name), project_catalogue(), kit_like_range); }

std::string grid_error(const std::string &name) {
    return error_of([&] { grid_file(name); });
}

// ======================================================================
// Reader
// ======================================================================

TEST(ReadGrids, RowsInFileOrderWithTheirCounts) {
    auto file = grid_file("good.toml");
    ASSERT_EQ(file.rows.size(), 2u);
    EXPECT_EQ(file.rows[0].name(), "fa_1 CIN-SUM-A=1,B=1 output rise");
    EXPECT_EQ(file.rows[0].grid.slews_ps, (std::vector<double>{10, 122.474, 1500}));
    EXPECT_EQ(file.rows[0].inserted_slews, 0);

    const kw::GridRow &cout = file.row_of("fa_1", "A-COUT-B=0,CIN=1", false);
    EXPECT_EQ(cout.grid.slews_ps.size(), 5u);
    EXPECT_DOUBLE_EQ(cout.grid.slews_ps[3], 908.8);
    EXPECT_EQ(cout.grid.loads_ff.size(), 4u);
    EXPECT_EQ(cout.inserted_slews, 1);
    EXPECT_EQ(cout.inserted_loads, 1);
}

TEST(ReadGrids, StateEdgeWithoutARowThrowsNamingTheFile) {
    auto file = grid_file("good.toml");
    expect_mentions(error_of([&] { file.of("fa_1", "CIN-SUM-A=1,B=1", false); }),
                    {"good.toml", "CIN-SUM-A=1,B=1", "fall", "make refine"});
}

TEST(ReadGrids, EndsOfTheRangeAreInside) {
    auto file = grid_file("ends.toml");
    ASSERT_EQ(file.rows.size(), 1u);
    EXPECT_EQ(file.rows[0].grid.loads_ff, (std::vector<double>{0.5, 156.565}));
}

TEST(ReadGrids, JustPastEachEndOfTheRangeThrows) {
    for (const char *name : {"slew_below.toml", "slew_above.toml"})
        expect_mentions(grid_error(name), {name, "row 1", "slews_ps", "outside the kit's range"});
    for (const char *name : {"load_below.toml", "load_above.toml"})
        expect_mentions(grid_error(name), {name, "row 1", "loads_ff", "outside the kit's range"});
}

TEST(ReadGrids, UnsortedOrRepeatedLineThrows) {
    expect_mentions(grid_error("unsorted.toml"), {"unsorted.toml", "row 1", "slews_ps line 3", "unsorted or repeated"});
    expect_mentions(grid_error("repeated.toml"), {"repeated.toml", "row 1", "loads_ff line 3", "unsorted or repeated"});
}

TEST(ReadGrids, BadRowsNameTheFileAndRow) {
    expect_mentions(grid_error("unknown_cell.toml"), {"unknown_cell.toml", "row 1", "nokit_1"});
    expect_mentions(grid_error("unknown_arc.toml"), {"unknown_arc.toml", "row 1", "CIN-SUM-A=1,B=2"});
    expect_mentions(grid_error("bad_edge.toml"), {"bad_edge.toml", "row 1", "rise or fall"});
    expect_mentions(grid_error("same_edge.toml"), {"same_edge.toml", "row 2", "row 1"});
    expect_mentions(grid_error("one_line.toml"), {"one_line.toml", "row 1", "two"});
    expect_mentions(grid_error("zero_line.toml"), {"zero_line.toml", "row 1", "finite positive"});
    expect_mentions(grid_error("not_a_number.toml"), {"not_a_number.toml", "row 1", "not a number"});
    expect_mentions(grid_error("missing_loads.toml"), {"missing_loads.toml", "row 1", "lacks loads_ff"});
    expect_mentions(grid_error("too_many_inserted.toml"), {"too_many_inserted.toml", "inserted_slews = 2", "0 to 1"});
    expect_mentions(grid_error("negative_inserted.toml"), {"negative_inserted.toml", "inserted_loads = -1"});
    expect_mentions(grid_error("unknown_key.toml"), {"unknown_key.toml", "knee"});
}

TEST(ReadGrids, MissingGarbledOrEmptyFileThrows) {
    expect_mentions(grid_error("absent.toml"), {"absent.toml", "no such file"});
    expect_mentions(grid_error("garbled.toml"), {"garbled.toml", "line"});
    expect_mentions(grid_error("empty.toml"), {"empty.toml", "no [[edge]] rows"});
}

TEST(ReadGrids, StatesOfATableWithoutWhenShareTheirGrid) {
    EXPECT_EQ(grid_file("shared_states.toml").rows.size(), 2u);
    expect_mentions(grid_error("states_apart.toml"), {"states_apart.toml", "row 2", "row 1", "share their grid"});
}

// ======================================================================
// Base grid, midpoints and numbers
// ======================================================================

TEST(BaseGrid, SixSlewsByFiveLoadsWithBothEnds) {
    kw::EdgeGrid grid = kw::base_grid(kit_like_range(project_catalogue().front()));
    ASSERT_EQ(grid.slews_ps.size(), 6u);
    ASSERT_EQ(grid.loads_ff.size(), 5u);
    EXPECT_EQ(grid.slews_ps.front(), 10);
    EXPECT_EQ(grid.slews_ps.back(), 1500);
    EXPECT_NEAR(grid.slews_ps[1], 10 * std::pow(150.0, 0.2), 1e-9);
    EXPECT_EQ(grid.loads_ff.back(), 156.565);
}

TEST(GridMidpoints, GeometricMiddleOfEveryCellSlewBySlew) {
    kw::EdgeGrid grid{{10, 40, 1000}, {1, 4, 16}};
    auto midpoints = kw::grid_midpoints(grid);
    ASSERT_EQ(midpoints.size(), 4u);
    EXPECT_DOUBLE_EQ(midpoints[0].first, 20);
    EXPECT_DOUBLE_EQ(midpoints[0].second, 2);
    EXPECT_DOUBLE_EQ(midpoints[1].second, 8);
    EXPECT_DOUBLE_EQ(midpoints[2].first, 200);
}

TEST(ExactNumber, ReadsBackAsTheSameDouble) {
    for (double value : {std::sqrt(10 * 34.657242157757324), 0.1, 1e-7, 5000.0, 1.0 / 3}) {
        std::string text = kw::exact_number(value);
        EXPECT_EQ(std::stod(text), value) << text;
    }
    EXPECT_EQ(kw::exact_number(10), "10");
}

TEST(NearFixed, TwoPercentEitherSide) {
    EXPECT_TRUE(kw::near_fixed(47 * 1.0199, {47}));
    EXPECT_FALSE(kw::near_fixed(47 * 1.0201, {47}));
    EXPECT_TRUE(kw::near_fixed(47 / 1.0199, {47}));
    EXPECT_FALSE(kw::near_fixed(47 / 1.0201, {47}));
    EXPECT_TRUE(kw::near_fixed(320 * 1.01, {47, 320}));
    EXPECT_TRUE(kw::near_fixed(320 * 1.01, {320, 47}));
    EXPECT_FALSE(kw::near_fixed(100, {}));
}

TEST(GridsText, WrittenGridReadsBackTheSame) {
    std::vector<kw::GridRow> rows{{"fa_1", "A-COUT-B=0,CIN=1", "fall", {{10, std::sqrt(550.6 * 1500), 1500}, {0.5, 156.565}}, 1, 0}};
    std::string path = ::testing::TempDir() + "grids_written.toml";
    kw::write_file(path, kw::grids_text(rows, "kornerwatch refine --condition tt", " in a test"));
    auto file = kw::read_grids(path, project_catalogue(), kit_like_range);
    ASSERT_EQ(file.rows.size(), 1u);
    EXPECT_EQ(file.rows[0].grid.slews_ps, rows[0].grid.slews_ps);
    EXPECT_EQ(file.rows[0].inserted_slews, 1);
    std::filesystem::remove(path);
}

// ======================================================================
// Point plan on a committed grid
// ======================================================================

TEST(PlanOnGrids, InsertedLinesAddTrainingPointsAndMidpoints) {
    const kw::CellSpec &cell = kw::find_cell(project_catalogue(), "fa_1");
    auto arcs = kw::enumerate_arcs(cell);
    kw::Grid range = kit_like_range(cell);
    kw::GridFile grids = kw::base_grids({cell}, kit_like_range, kw::base_slews, "made-up grids");
    kw::GridRow &row = grids.rows[1];
    row.grid.slews_ps.insert(row.grid.slews_ps.begin() + 3, std::sqrt(row.grid.slews_ps[2] * row.grid.slews_ps[3]));
    row.inserted_slews = 1;

    auto points = kw::plan_points(cell, arcs, range, kw_test::tt_like_header(), grids);
    std::map<std::string, std::map<kw::PointKind, int>> kinds;
    for (const auto &point : points) {
        std::string edge = kw::output_rise_of(point.arc, point.input_rise) ? "rise" : "fall";
        ++kinds[point.arc.id() + "/" + edge][point.kind];
    }
    auto refined = kinds[row.arc + "/" + row.output_edge];
    EXPECT_EQ(refined[kw::PointKind::Training], 7 * 5);
    EXPECT_EQ(refined[kw::PointKind::Midpoint], 6 * 4);
    EXPECT_EQ(refined[kw::PointKind::Drawn], kw::drawn_count);
    auto other = kinds[grids.rows[0].arc + "/" + grids.rows[0].output_edge];
    EXPECT_EQ(other[kw::PointKind::Training], kw::training_count);
    EXPECT_EQ(other[kw::PointKind::Midpoint], kw::midpoint_count);

    std::string arc = row.arc, edge = row.output_edge;
    grids.rows.erase(grids.rows.begin() + 1);
    expect_mentions(error_of([&] { kw::plan_points(cell, arcs, range, kw_test::tt_like_header(), grids); }),
                    {"made-up grids", arc, edge});
}

// ======================================================================
// Committed grids
// ======================================================================

TEST(CommittedGrids, EveryStateEdgeOfTheCatalogueHasARow) {
    auto file = kw::read_grids(source_path("cells/grids/tt.toml"), project_catalogue(), kw_test::kit_range);
    for (const auto &cell : project_catalogue())
        for (const auto &arc : kw::enumerate_arcs(cell))
            for (bool rise : {true, false}) EXPECT_NO_THROW(file.of(cell.name, arc.id(), rise)) << arc.id();
}

// DR4: no line of a watched state-edge's committed grid comes within 2 percent of its fixed point
TEST(CommittedGrids, WatchedLinesKeepClearOfTheFixedPoints) {
    auto watch = kw::read_watch_list(source_path("baseline/watch.toml"), project_catalogue());
    int checked = 0;
    for (const auto &entry : std::filesystem::directory_iterator(source_path("cells/grids"))) {
        auto file = kw::read_grids(entry.path().string(), project_catalogue(), kw_test::kit_range);
        for (const auto &edge : watch.edges()) {
            const kw::FixedPoint &fixed = watch.fixed_of(edge.cell);
            const kw::GridRow &row = file.row_of(edge.cell, edge.arc, edge.output_edge == "rise");
            EXPECT_NO_THROW(kw::check_fixed_lines(fixed, row, file.path)) << row.name();
            ++checked;
        }
    }
    EXPECT_GT(checked, 0);
}

TEST(CommittedGrids, FixedLineCheckFailsJustInsideTheClearance) {
    kw::FixedPoint fixed{47, 320, 4};
    kw::GridRow row{"inv_1", "A-Y", "rise", {{10, 47 * 1.021, 1500}, {0.5, 4 / 1.021, 156.565}}, 1, 1};
    EXPECT_NO_THROW(kw::check_fixed_lines(fixed, row, "made-up.toml"));
    row.grid.slews_ps[1] = 320 * 1.019;
    expect_mentions(error_of([&] { kw::check_fixed_lines(fixed, row, "made-up.toml"); }),
                    {"made-up.toml", "inv_1 A-Y output rise", "slew line", "DR4"});
    row.grid.slews_ps[1] = 100;
    row.grid.loads_ff[1] = 4 * 1.019;
    expect_mentions(error_of([&] { kw::check_fixed_lines(fixed, row, "made-up.toml"); }), {"load line", "DR4"});
}

}  // namespace
