// ----------------------------------------------------------------------
// test_bench.cpp    Unit tests of point plans and bench decks
// ----------------------------------------------------------------------
#include "spice/bench.hpp"
#include "watch/bench.hpp"

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "kit/models.hpp"
#include "spice/points.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>
#include "support.hpp"

namespace fs = std::filesystem;

using kw::Arc;
using kw::BenchPoint;
using kw::CellSpec;
using kw::PointKind;

namespace {

// ======================================================================
// Helpers
// ======================================================================

using kw_test::source_path;

const std::vector<CellSpec> &catalogue()
{
    static const std::vector<CellSpec> cells = kw::read_catalogue(source_path("cells/catalogue.toml"));
    return cells;
}

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::occurrences;
using kw_test::replaced;
using kw_test::words_of;

bool near_relative(double value, double expected, double tolerance = 1e-5)
{
    return std::fabs(value - expected) <= tolerance * std::fabs(expected);
}

std::vector<std::string> lines_of(const std::string &text)
{
    std::vector<std::string> out;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) out.push_back(line);
    return out;
}

std::string trimmed(const std::string &line)
{
    size_t first = line.find_first_not_of(" \t");
    return first == std::string::npos ? "" : line.substr(first);
}

bool starts_with(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

// time or voltage word of a deck in ps or volts: "940p", "1n", "1.8"
double deck_value(const std::string &word)
{
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    std::string suffix = end ? end : "";
    if (suffix == "p" || suffix.empty()) return value;
    if (suffix == "n") return value * 1000;
    ADD_FAILURE() << "unexpected deck value " << word;
    return value;
}

// deck text of each point, from its kwbegin echo to the next point or the closing echo
std::map<int, std::string> point_blocks(const std::string &deck)
{
    std::map<int, std::string> out;
    const std::string mark = "echo \"kwbegin ";
    size_t at = deck.find(mark);
    while (at != std::string::npos) {
        int id = std::atoi(deck.c_str() + at + mark.size());
        size_t next = deck.find(mark, at + 1);
        size_t end = next == std::string::npos ? deck.find("echo \"kwdone") : next;
        EXPECT_EQ(out.count(id), 0u) << "point " << id << " appears twice in the deck";
        out[id] = deck.substr(at, end - at);
        at = next;
    }
    return out;
}

// time and level pairs of the pwl that a point block gives one input
std::vector<std::pair<double, double>> pwl_of(const std::string &block, const std::string &pin)
{
    const std::string head = "alter @vin_" + pin + "[pwl] = [";
    for (const auto &line : lines_of(block)) {
        if (!starts_with(trimmed(line), head)) continue;
        auto words = words_of(trimmed(line).substr(head.size()));
        EXPECT_FALSE(words.empty());
        if (words.empty()) return {};
        EXPECT_EQ(words.back(), "]") << line;
        words.pop_back();
        EXPECT_EQ(words.size() % 2, 0u) << line;
        std::vector<std::pair<double, double>> out;
        for (size_t i = 0; i + 1 < words.size(); i += 2)
            out.emplace_back(deck_value(words[i]), deck_value(words[i + 1]));
        return out;
    }
    ADD_FAILURE() << "no pwl for input " << pin << " in:\n" << block;
    return {};
}

std::string lower(std::string text)
{
    for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

kw::Grid bench_grid()
{
    kw::Grid grid;
    grid.slew = {6, 25, 90, 400, 1300};
    grid.load = {0.7, 3, 14, 60, 180};
    return grid;
}

// every state of a cell, both input edges, slews and loads varied by point
std::vector<BenchPoint> hand_points(const CellSpec &cell)
{
    std::vector<BenchPoint> out;
    for (const Arc &arc : kw::enumerate_arcs(cell))
        for (bool rise : {true, false}) {
            BenchPoint point;
            point.id = int(out.size());
            point.arc = arc;
            point.input_rise = rise;
            point.slew_ps = 30 + 17 * out.size();
            point.load_ff = 1.5 + 2.5 * out.size();
            out.push_back(point);
        }
    return out;
}

// scratch folder of one test, removed afterwards
class ScratchFolder {
public:
    ScratchFolder()
    {
        std::string pattern = (fs::temp_directory_path() / "kw-bench-XXXXXX").string();
        if (mkdtemp(pattern.data()) == nullptr) ADD_FAILURE() << "cannot make a scratch folder";
        root_ = pattern;
    }
    ~ScratchFolder() { fs::remove_all(root_); }

    std::string write(const std::string &name, const std::string &text) const
    {
        fs::path path = root_ / name;
        std::ofstream(path, std::ios::binary) << text;
        return path.string();
    }
    std::string path(const std::string &name) const { return (root_ / name).string(); }

private:
    fs::path root_;
};

// ======================================================================
// Kit fixture
// ======================================================================

// A missing kit fails the test with the path it looked for, because a check that
// cannot run must not pass as skipped.
class KitBench : public ::testing::Test {
protected:
    kw::Kit kit;

    void SetUp() override
    {
        try {
            kit = kw::find_kit("sky130A");
        } catch (const kw::Error &error) {
            FAIL() << error.what();
        }
    }

    kw::DeckInputs inputs_of(const CellSpec &cell) const
    {
        kw::DeckInputs inputs;
        inputs.cell = &cell;
        inputs.subckt = kw::cell_subckt(kit.netlist(), cell.full_name());
        inputs.fanout_subckt = kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__inv_1");
        inputs.condition = kw::find_condition(kw::read_conditions(source_path("cells/conditions.toml")), "tt");
        inputs.header = kw_test::tt_like_header();
        inputs.models = kit.models();
        inputs.template_dir = source_path("decks");
        inputs.side_load_ff = 0.7;
        return inputs;
    }
};

// ======================================================================
// Shared decks
// ======================================================================

TEST_F(KitBench, SharedDeckSwitchesConditionOnceBetweenRuns)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "inv_1");
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    kw::DeckInputs low = inputs_of(cell), hot = inputs_of(cell);
    low.condition = kw::find_condition(conditions, "vdd_1v62");
    hot.condition = kw::find_condition(conditions, "temp_125");
    auto arcs = kw::enumerate_arcs(cell);
    kw::Grid range;
    range.slew = {10, 1500};
    range.load = {0.5, 180};
    auto points = kw::plan_watch_points(arcs, range, kw_test::tt_like_header(), 47, 320, 4);
    points.resize(3);
    auto later = points;
    for (auto &point : later) point.id += 100000;

    std::string deck = kw::shared_delay_deck({{low, points}, {hot, later}});
    EXPECT_NE(deck.find("VDD vpwr 0 1.62\n"), std::string::npos);
    EXPECT_NE(deck.find(".temp 25\n"), std::string::npos);
    EXPECT_EQ(occurrences(deck, "* condition "), size_t(1));
    size_t at = deck.find("* condition temp_125\noption temp=125\noption reltol=0.0001\noption method=trap\n"
                          "alter vdd dc = 1.8\n* point 100000:");
    EXPECT_NE(at, std::string::npos);
    EXPECT_LT(deck.find("echo \"kwbegin 2 100000 "), at);
    EXPECT_NE(deck.find("echo \"kwdone 6 1.62 0\""), std::string::npos);

    // one condition alone gives the deck of its own
    EXPECT_EQ(kw::shared_delay_deck({{low, points}}), kw::delay_deck(low, points));
}

TEST_F(KitBench, SharedDeckRefusesOtherSectionCellNetlistOrRepeatedPoint)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "inv_1");
    const CellSpec &other = kw::find_cell(catalogue(), "buf_8");
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    kw::DeckInputs typical = inputs_of(cell), slow = inputs_of(cell), buffer = inputs_of(other);
    slow.condition = kw::find_condition(conditions, "ss");
    kw::BenchPoint point;
    point.arc = kw::enumerate_arcs(cell).front();
    point.slew_ps = 47;
    point.load_ff = 4;
    kw::BenchPoint moved = point;
    moved.id = 1;

    expect_mentions(error_of([&] { kw::shared_delay_deck({{typical, {point}}, {slow, {moved}}}); }),
                    {"ss", "model section", "tt"});
    expect_mentions(error_of([&] { kw::shared_charge_deck({{typical, {point}}, {typical, {point}}}); }),
                    {"point 0", "twice"});
    expect_mentions(error_of([&] { kw::shared_delay_deck({{typical, {point}}, {buffer, {moved}}}); }), {"one cell"});
    EXPECT_THROW(kw::shared_delay_deck({}), kw::Error);

    // plain is of the tt section but simulates the kit's netlist, the cell's or the loads'
    kw::DeckInputs plain = inputs_of(cell), loads = inputs_of(cell);
    plain.condition = kw::find_condition(conditions, "plain");
    plain.subckt += "* another netlist\n";
    loads.condition = plain.condition;
    loads.fanout_subckt += "* another netlist\n";
    for (const auto *other_netlist : {&plain, &loads}) {
        expect_mentions(error_of([&] { kw::shared_delay_deck({{typical, {point}}, {*other_netlist, {moved}}}); }),
                        {"plain", "another netlist", "tt"});
        expect_mentions(error_of([&] { kw::shared_charge_deck({{typical, {point}}, {*other_netlist, {moved}}}); }),
                        {"plain", "another netlist"});
    }
}

// ======================================================================
// Geometric grid
// ======================================================================

TEST(GeometricGrid, EndsCountAndRatio)
{
    auto grid = kw::geometric_grid(5, 1500, 5);
    ASSERT_EQ(grid.size(), 5u);
    EXPECT_EQ(grid.front(), 5.0);
    EXPECT_EQ(grid.back(), 1500.0);
    double ratio = std::pow(1500.0 / 5.0, 0.25);
    for (size_t i = 0; i + 1 < grid.size(); ++i)
        EXPECT_NEAR(grid[i + 1] / grid[i], ratio, 1e-12 * ratio) << "step " << i;
}

TEST(GeometricGrid, TwoPointsAreTheEnds)
{
    auto grid = kw::geometric_grid(0.25, 0.5, 2);
    ASSERT_EQ(grid.size(), 2u);
    EXPECT_EQ(grid[0], 0.25);
    EXPECT_EQ(grid[1], 0.5);
}

TEST(GeometricGrid, SeventeenPointsKeepTheirEnds)
{
    auto grid = kw::geometric_grid(0.7, 180, 17);
    ASSERT_EQ(grid.size(), 17u);
    EXPECT_EQ(grid.front(), 0.7);
    EXPECT_EQ(grid.back(), 180.0);
    for (size_t i = 0; i + 1 < grid.size(); ++i) EXPECT_LT(grid[i], grid[i + 1]);
}

TEST(GeometricGrid, JustInsideTheLimitsIsAccepted)
{
    EXPECT_EQ(kw::geometric_grid(1e-9, 2e-9, 2).size(), 2u);
    EXPECT_EQ(kw::geometric_grid(3, 3 * (1 + 1e-9), 2).size(), 2u);
}

TEST(GeometricGrid, BadRangeThrows)
{
    error_of([] { kw::geometric_grid(0, 100, 5); });
    error_of([] { kw::geometric_grid(-1, 100, 5); });
    error_of([] { kw::geometric_grid(100, 99.9, 5); });
    error_of([] { kw::geometric_grid(100, 100, 5); });
    error_of([] { kw::geometric_grid(5, 100, 1); });
    error_of([] { kw::geometric_grid(5, 100, 0); });
}

// ======================================================================
// Drawn points
// ======================================================================

TEST(DrawnPoints, SameNameSamePoints)
{
    auto first = kw::drawn_points("nand3_2:A-Y:rise", bench_grid(), 6);
    auto second = kw::drawn_points("nand3_2:A-Y:rise", bench_grid(), 6);
    EXPECT_EQ(first, second);
}

TEST(DrawnPoints, TwoNamesDiffer)
{
    auto rise = kw::drawn_points("nand3_2:A-Y:rise", bench_grid(), 6);
    auto fall = kw::drawn_points("nand3_2:A-Y:fall", bench_grid(), 6);
    ASSERT_EQ(rise.size(), fall.size());
    for (size_t i = 0; i < rise.size(); ++i) {
        EXPECT_NE(rise[i].first, fall[i].first) << "point " << i;
        EXPECT_NE(rise[i].second, fall[i].second) << "point " << i;
    }
}

TEST(DrawnPoints, CountAndRange)
{
    kw::Grid grid = bench_grid();
    for (int count : {0, 1, 6, 200}) {
        auto points = kw::drawn_points("xnor2_1:B-Y:fall", grid, count);
        EXPECT_EQ(points.size(), size_t(count));
        for (const auto &[slew, load] : points) {
            EXPECT_GE(slew, grid.slew.front());
            EXPECT_LE(slew, grid.slew.back());
            EXPECT_GE(load, grid.load.front());
            EXPECT_LE(load, grid.load.back());
        }
    }
}

TEST(DrawnPoints, EmptyRangeThrowsNamingThePoints)
{
    kw::Grid no_slew = bench_grid();
    no_slew.slew.clear();
    expect_mentions(error_of([&] { kw::drawn_points("inv_1:A-Y:rise", no_slew, 6); }), {"inv_1:A-Y:rise"});

    kw::Grid no_load = bench_grid();
    no_load.load.clear();
    expect_mentions(error_of([&] { kw::drawn_points("inv_1:A-Y:fall", no_load, 6); }), {"inv_1:A-Y:fall"});
}

// ======================================================================
// Point plan
// ======================================================================

class PlanPoints : public ::testing::Test {
protected:
    static constexpr size_t training = kw::training_count;
    static constexpr size_t midpoints = kw::midpoint_count;
    static constexpr size_t per_group = kw::edge_points;

    kw::Grid grid = bench_grid();

    std::vector<BenchPoint> plan(const std::string &name)
    {
        const CellSpec &cell = kw::find_cell(catalogue(), name);
        return kw::plan_points(cell, kw::enumerate_arcs(cell), grid, kw_test::tt_like_header());
    }

    // drawn points of one state and edge, keyed by arc id and edge
    static std::map<std::pair<std::string, bool>, std::vector<std::pair<double, double>>>
    drawn_by_group(const std::vector<BenchPoint> &points)
    {
        std::map<std::pair<std::string, bool>, std::vector<std::pair<double, double>>> out;
        for (const auto &point : points)
            if (point.kind == PointKind::Drawn)
                out[{point.arc.id(), point.input_rise}].emplace_back(point.slew_ps, point.load_ff);
        return out;
    }
};

// training points, midpoints and drawn points a state and edge, and three step points more
// where the cell has reference benches
TEST_F(PlanPoints, PlannedPointsPerStateAndEdge)
{
    for (const CellSpec &cell : catalogue()) {
        auto arcs = kw::enumerate_arcs(cell);
        auto points = kw::plan_points(cell, arcs, grid, kw_test::tt_like_header());
        size_t group_size = per_group + (cell.reference_benches ? 3 : 0);
        ASSERT_EQ(points.size(), arcs.size() * 2 * group_size) << cell.name;

        for (size_t i = 0; i < points.size(); ++i) {
            const BenchPoint &point = points[i];
            size_t group = i / group_size, place = i % group_size;
            EXPECT_EQ(point.id, int(i)) << cell.name;
            EXPECT_EQ(point.arc.id(), arcs[group / 2].id()) << cell.name << " point " << i;
            EXPECT_EQ(point.input_rise, group % 2 == 0) << cell.name << " point " << i;
            PointKind kind = place < training               ? PointKind::Training
                             : place < training + midpoints ? PointKind::Midpoint
                             : place < per_group            ? PointKind::Drawn
                                                            : PointKind::Step;
            EXPECT_EQ(kw::kind_name(point.kind), kw::kind_name(kind)) << cell.name << " point " << i;
        }
    }
}

// tt-like header: 20 to 80 percent, derate 1, so a 1 ps ramp is a 0.6 ps table slew
TEST_F(PlanPoints, StepPointsAtAndPastTheHeaviestLoad)
{
    ASSERT_TRUE(kw::find_cell(catalogue(), "inv_1").reference_benches);
    ASSERT_FALSE(kw::find_cell(catalogue(), "nand3_2").reference_benches);
    double heaviest = kw::geometric_grid(grid.load.front(), grid.load.back(), kw::training_loads).back();

    std::vector<std::pair<bool, double>> steps;
    for (const auto &point : plan("inv_1"))
        if (point.kind == PointKind::Step) {
            EXPECT_NEAR(point.slew_ps, 0.6, 1e-12);
            EXPECT_NEAR(kw::ramp_ps(point.slew_ps, kw_test::tt_like_header(), point.input_rise), 1.0, 1e-12);
            steps.emplace_back(point.input_rise, point.load_ff);
        }
    std::vector<std::pair<bool, double>> expected{{true, heaviest},      {true, 2 * heaviest},  {true, 4 * heaviest},
                                                  {false, heaviest},     {false, 2 * heaviest}, {false, 4 * heaviest}};
    EXPECT_EQ(steps, expected);
    for (const auto &point : plan("nand3_2")) EXPECT_NE(point.kind, PointKind::Step);
}

// the committed slew count and the counts of the training study, each with its own midpoints
TEST_F(PlanPoints, TrainingAndMidpointValues)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto arcs = kw::enumerate_arcs(cell);
    for (int slew_count : {kw::training_slews, 6, 8, 9}) {
        auto slews = kw::geometric_grid(grid.slew.front(), grid.slew.back(), slew_count);
        auto loads = kw::geometric_grid(grid.load.front(), grid.load.back(), kw::training_loads);
        auto points = kw::plan_points(cell, arcs, grid, kw_test::tt_like_header(), slew_count);
        size_t trained = size_t(slew_count) * loads.size();
        size_t between = size_t(slew_count - 1) * (loads.size() - 1);
        size_t group = trained + between + kw::drawn_count;
        ASSERT_EQ(points.size(), arcs.size() * 2 * group) << slew_count << " slews";

        for (size_t start = 0; start < points.size(); start += group) {
            std::set<std::pair<double, double>> training, midpoints;
            for (size_t place = 0; place < trained; ++place) {
                EXPECT_EQ(points[start + place].kind, PointKind::Training);
                training.emplace(points[start + place].slew_ps, points[start + place].load_ff);
            }
            for (size_t place = trained; place < trained + between; ++place) {
                EXPECT_EQ(points[start + place].kind, PointKind::Midpoint);
                midpoints.emplace(points[start + place].slew_ps, points[start + place].load_ff);
            }

            std::set<std::pair<double, double>> expected_training, expected_midpoints;
            for (double slew : slews)
                for (double load : loads) expected_training.emplace(slew, load);
            EXPECT_EQ(training, expected_training) << slew_count << " slews, group at point " << start;

            for (size_t i = 0; i + 1 < slews.size(); ++i)
                for (size_t j = 0; j + 1 < loads.size(); ++j)
                    expected_midpoints.emplace(std::sqrt(slews[i] * slews[i + 1]), std::sqrt(loads[j] * loads[j + 1]));
            ASSERT_EQ(midpoints.size(), between);
            auto found = midpoints.begin();
            for (const auto &[slew, load] : expected_midpoints) {
                EXPECT_TRUE(near_relative(found->first, slew, 1e-12)) << found->first << " against " << slew;
                EXPECT_TRUE(near_relative(found->second, load, 1e-12)) << found->second << " against " << load;
                ++found;
            }
        }
    }
}

// the drawn points do not move with the slew count, so every study case is judged at them
TEST_F(PlanPoints, DrawnPointsDoNotDependOnTheSlewCount)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "xnor2_1");
    auto arcs = kw::enumerate_arcs(cell);
    auto five = drawn_by_group(kw::plan_points(cell, arcs, grid, kw_test::tt_like_header(), 5));
    auto nine = drawn_by_group(kw::plan_points(cell, arcs, grid, kw_test::tt_like_header(), 9));
    EXPECT_EQ(five.size(), 8u);
    EXPECT_EQ(five, nine);
}

TEST_F(PlanPoints, FewerThanTwoSlewsThrow)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "inv_1");
    auto arcs = kw::enumerate_arcs(cell);
    EXPECT_EQ(kw::plan_points(cell, arcs, grid, kw_test::tt_like_header(), 2).size(),
              2 * (2 * kw::training_loads + (kw::training_loads - 1) + kw::drawn_count + std::size(kw::step_load_factors)));
    expect_mentions(error_of([&] { kw::plan_points(cell, arcs, grid, kw_test::tt_like_header(), 1); }),
                    {"inv_1", "two slews", "not 1"});
}

TEST_F(PlanPoints, DrawnPointsInsideTheRange)
{
    for (const auto &point : plan("a221oi_1")) {
        EXPECT_GE(point.slew_ps, grid.slew.front());
        EXPECT_LE(point.slew_ps, grid.slew.back());
        EXPECT_GE(point.load_ff, grid.load.front());
        EXPECT_LE(point.load_ff, grid.load.back());
    }
}

TEST_F(PlanPoints, StatesWithoutWhenShareTheirDrawnPoints)
{
    ASSERT_FALSE(kw::find_cell(catalogue(), "a221oi_1").conditional);
    auto groups = drawn_by_group(plan("a221oi_1"));

    // first state of each pin and edge is the reference
    std::map<std::pair<std::string, bool>, std::vector<std::pair<double, double>>> reference;
    std::map<std::pair<std::string, bool>, int> states;
    for (const auto &[key, drawn] : groups) {
        ASSERT_EQ(drawn.size(), 6u);
        std::string pin = key.first.substr(0, key.first.find('-'));
        auto first = reference.emplace(std::make_pair(pin, key.second), drawn);
        EXPECT_EQ(drawn, first.first->second) << key.first << (key.second ? " rise" : " fall");
        ++states[{pin, key.second}];
    }
    ASSERT_EQ(reference.size(), 10u);
    for (const auto &[key, count] : states) EXPECT_GT(count, 1) << key.first;

    // other pins and the other edge draw their own
    EXPECT_NE(reference.at({"A1", true}), reference.at({"A2", true}));
    EXPECT_NE(reference.at({"A1", true}), reference.at({"A1", false}));
}

TEST_F(PlanPoints, ConditionalStatesDrawTheirOwnPoints)
{
    ASSERT_TRUE(kw::find_cell(catalogue(), "xnor2_1").conditional);
    auto groups = drawn_by_group(plan("xnor2_1"));

    std::map<std::pair<std::string, bool>, std::vector<std::vector<std::pair<double, double>>>> by_pin;
    for (const auto &[key, drawn] : groups)
        by_pin[{key.first.substr(0, key.first.find('-')), key.second}].push_back(drawn);
    ASSERT_EQ(by_pin.size(), 4u);
    for (const auto &[key, drawn] : by_pin) {
        ASSERT_EQ(drawn.size(), 2u) << key.first;
        for (size_t i = 0; i < 6; ++i) {
            EXPECT_NE(drawn[0][i].first, drawn[1][i].first) << key.first << " point " << i;
            EXPECT_NE(drawn[0][i].second, drawn[1][i].second) << key.first << " point " << i;
        }
    }
}

TEST_F(PlanPoints, SamePlanTwice)
{
    auto first = plan("xnor2_1");
    auto second = plan("xnor2_1");
    ASSERT_EQ(first.size(), second.size());
    for (size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew_ps, second[i].slew_ps);
        EXPECT_EQ(first[i].load_ff, second[i].load_ff);
    }
}

// ======================================================================
// Review points
// ======================================================================

kw::ReviewPoint review_row(const std::string &cell, const std::string &arc, const std::string &output, double slew,
                           double load)
{
    kw::ReviewPoint row;
    row.cell = cell;
    row.arc = arc;
    row.output_edge = output;
    row.slew_ps = slew;
    row.load_ff = load;
    row.note = "made up for a test";
    return row;
}

const Arc &arc_named(const std::vector<Arc> &arcs, const std::string &id)
{
    for (const Arc &arc : arcs)
        if (arc.id() == id) return arc;
    throw kw::Error("no arc " + id);
}

// a221oi_1 has no when, so a point of one state is run in all three states of A1 to Y
TEST(PlanReviewPoints, CellWithoutWhenRunsEveryStateOfThePinAndEdge)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "a221oi_1");
    ASSERT_FALSE(cell.conditional);
    auto arcs = kw::enumerate_arcs(cell);
    const Arc &own = arc_named(arcs, "A1-Y-A2=1,B1=0,B2=0,C1=0");
    ASSERT_FALSE(own.positive);

    auto points = kw::plan_review_points(cell, arcs, {review_row("a221oi_1", own.id(), "fall", 120, 4)}, 500);
    std::set<std::string> states;
    for (const Arc &arc : arcs)
        if (arc.related == "A1" && arc.output == "Y") states.insert(arc.id());
    ASSERT_EQ(states.size(), 3u);
    ASSERT_EQ(points.size(), states.size());
    for (size_t i = 0; i < points.size(); ++i) {
        const BenchPoint &point = points[i];
        EXPECT_EQ(point.id, 500 + int(i));
        EXPECT_EQ(point.kind, PointKind::Review);
        EXPECT_EQ(point.arc.related, "A1");
        EXPECT_TRUE(point.input_rise) << "a falling output of a negative arc needs a rising input";
        EXPECT_EQ(point.slew_ps, 120);
        EXPECT_EQ(point.load_ff, 4);
        EXPECT_EQ(states.erase(point.arc.id()), 1u) << point.arc.id();
    }

    // a second state of the same pin and edge at the same point adds no run
    auto twice = kw::plan_review_points(cell, arcs,
                                        {review_row("a221oi_1", own.id(), "fall", 120, 4),
                                         review_row("a221oi_1", "A1-Y-A2=1,B1=1,B2=0,C1=0", "fall", 120, 4)},
                                        0);
    EXPECT_EQ(twice.size(), 3u);

    // the other output edge is run with the other input edge
    auto rise = kw::plan_review_points(cell, arcs, {review_row("a221oi_1", own.id(), "rise", 120, 4)}, 0);
    ASSERT_EQ(rise.size(), 3u);
    for (const auto &point : rise) EXPECT_FALSE(point.input_rise);
}

TEST(PlanReviewPoints, ConditionalCellRunsItsOwnStateOnly)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "fa_1");
    ASSERT_TRUE(cell.conditional);
    auto arcs = kw::enumerate_arcs(cell);

    // SUM follows CIN with A and B high and is its inverse with A high and B low
    ASSERT_TRUE(arc_named(arcs, "CIN-SUM-A=1,B=1").positive);
    ASSERT_FALSE(arc_named(arcs, "CIN-SUM-A=1,B=0").positive);
    auto points = kw::plan_review_points(cell, arcs,
                                         {review_row("fa_1", "CIN-SUM-A=1,B=1", "rise", 904.35, 0.8188),
                                          review_row("fa_1", "CIN-SUM-A=1,B=0", "rise", 730.47, 0.5769),
                                          review_row("fa_1", "CIN-SUM-A=1,B=1", "fall", 904.35, 0.8188)},
                                         7);
    ASSERT_EQ(points.size(), 3u);
    EXPECT_EQ(points[0].arc.id(), "CIN-SUM-A=1,B=1");
    EXPECT_TRUE(points[0].input_rise);
    EXPECT_EQ(points[1].arc.id(), "CIN-SUM-A=1,B=0");
    EXPECT_FALSE(points[1].input_rise);
    EXPECT_EQ(points[2].arc.id(), "CIN-SUM-A=1,B=1");
    EXPECT_FALSE(points[2].input_rise);
    for (size_t i = 0; i < points.size(); ++i) {
        EXPECT_EQ(points[i].id, 7 + int(i));
        EXPECT_EQ(kw::kind_name(points[i].kind), "review");
    }
    EXPECT_EQ(points[1].slew_ps, 730.47);
    EXPECT_EQ(points[1].load_ff, 0.5769);
}

TEST(PlanReviewPoints, RowOfAnotherCellOrArcThrows)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "fa_1");
    auto arcs = kw::enumerate_arcs(cell);
    expect_mentions(error_of([&] {
                        kw::plan_review_points(cell, arcs, {review_row("xnor2_1", "A-Y-B=1", "rise", 100, 1)}, 0);
                    }),
                    {"xnor2_1 A-Y-B=1 output rise", "is not of fa_1"});
    expect_mentions(error_of([&] {
                        kw::plan_review_points(cell, arcs, {review_row("fa_1", "CIN-SUM-A=1", "rise", 100, 1)}, 0);
                    }),
                    {"fa_1 has no arc CIN-SUM-A=1"});
    EXPECT_TRUE(kw::plan_review_points(cell, arcs, {}, 0).empty());
}

TEST(PointJson, EveryKindReadsBackAndAnUnknownKindThrows)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "fa_1");
    BenchPoint point;
    point.id = 12;
    point.arc = kw::enumerate_arcs(cell).front();
    point.input_rise = false;
    point.slew_ps = 904.35;
    point.load_ff = 0.8188;
    for (PointKind kind : {PointKind::Training, PointKind::Midpoint, PointKind::Drawn, PointKind::Step,
                           PointKind::Review}) {
        point.kind = kind;
        BenchPoint back = kw::point_from_json(kw::point_json(point), "plan.json");
        EXPECT_EQ(back.kind, kind) << kw::kind_name(kind);
        EXPECT_EQ(back.id, 12);
        EXPECT_EQ(back.arc.id(), point.arc.id());
        EXPECT_FALSE(back.input_rise);
        EXPECT_EQ(back.slew_ps, 904.35);
        EXPECT_EQ(back.load_ff, 0.8188);
    }

    kw::Json json = kw::point_json(point);
    json["kind"] = "reviewed";
    expect_mentions(error_of([&] { kw::point_from_json(json, "plan.json"); }), {"plan.json", "unknown point kind reviewed"});
}

// ======================================================================
// Ramp and stop time
// ======================================================================

TEST(RampTime, TwentyToEightyAtDerateOne)
{
    kw::LibHeader header = kw_test::tt_like_header();
    EXPECT_NEAR(kw::ramp_ps(60, header, true), 100, 1e-9);
    EXPECT_NEAR(kw::ramp_ps(60, header, false), 100, 1e-9);
    EXPECT_NEAR(kw::ramp_ps(150, header, true), 250, 1e-9);
}

TEST(RampTime, DerateHalfHalvesTheRamp)
{
    kw::LibHeader header = kw_test::tt_like_header();
    header.slew_derate = 0.5;
    EXPECT_NEAR(kw::ramp_ps(60, header, true), 50, 1e-9);
    EXPECT_NEAR(kw::ramp_ps(60, header, false), 50, 1e-9);
}

TEST(RampTime, EdgePicksItsOwnThresholds)
{
    // rise 10 to 90 (share 0.8), fall 30 to 70 (share 0.4)
    kw::LibHeader header = kw_test::tt_like_header();
    header.slew_lower_rise = 10;
    header.slew_upper_rise = 90;
    header.slew_lower_fall = 30;
    header.slew_upper_fall = 70;
    EXPECT_NEAR(kw::ramp_ps(80, header, true), 100, 1e-9);
    EXPECT_NEAR(kw::ramp_ps(80, header, false), 200, 1e-9);

    // the same shares swapped between the edges
    std::swap(header.slew_lower_rise, header.slew_lower_fall);
    std::swap(header.slew_upper_rise, header.slew_upper_fall);
    EXPECT_NEAR(kw::ramp_ps(80, header, true), 200, 1e-9);
    EXPECT_NEAR(kw::ramp_ps(80, header, false), 100, 1e-9);
}

TEST(RampTime, ZeroShareOrDerateThrows)
{
    kw::LibHeader header = kw_test::tt_like_header();
    header.slew_upper_rise = header.slew_lower_rise;
    error_of([&] { kw::ramp_ps(60, header, true); });
    EXPECT_NEAR(kw::ramp_ps(60, header, false), 100, 1e-9);

    header = kw_test::tt_like_header();
    header.slew_upper_fall = header.slew_lower_fall;
    error_of([&] { kw::ramp_ps(60, header, false); });
    EXPECT_NEAR(kw::ramp_ps(60, header, true), 100, 1e-9);

    header = kw_test::tt_like_header();
    header.slew_upper_rise = 19;
    error_of([&] { kw::ramp_ps(60, header, true); });

    header = kw_test::tt_like_header();
    header.slew_derate = 0;
    error_of([&] { kw::ramp_ps(60, header, true); });
    header.slew_derate = 1e-6;
    EXPECT_GT(kw::ramp_ps(60, header, true), 0);
}

TEST(StopTime, RuleAtOnePoint)
{
    // 20 + 100 + 8 * 6 * (10 + 5) + 100
    EXPECT_NEAR(kw::stop_time_ps(6, 100, 10), 940, 1e-9);
    EXPECT_NEAR(kw::stop_time_ps(1, 0, 0), 160, 1e-9);
}

TEST(StopTime, NonPositivePriorThrows)
{
    error_of([] { kw::stop_time_ps(0, 100, 10); });
    error_of([] { kw::stop_time_ps(-6, 100, 10); });
    EXPECT_NEAR(kw::stop_time_ps(1e-9, 100, 10), 220, 1e-6);
}

// ======================================================================
// Netlist
// ======================================================================

TEST_F(KitBench, SubcircuitOfNand3)
{
    std::string text = kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__nand3_2");
    auto lines = lines_of(text);
    ASSERT_GE(lines.size(), 2u);
    EXPECT_EQ(lines.front(), ".subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y");
    EXPECT_EQ(lines.back(), ".ends");
    size_t devices = 0;
    for (const auto &line : lines) devices += starts_with(line, "X");
    EXPECT_EQ(devices, 12u);
}

TEST_F(KitBench, UnknownCellThrowsNamingIt)
{
    expect_mentions(error_of([&] { kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__nand3_9"); }),
                    {"sky130_fd_sc_hd__nand3_9", kit.netlist()});
}

// Magic lists an extracted nand3_2 as VNB VPB VGND VPWR C A Y B; the deck must wire each port to
// its own node whatever the order, with the body ties on the rails.
TEST_F(KitBench, ReorderedSubcircuitIsWiredByName)
{
    ScratchFolder folder;
    std::string kit_text = kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__nand3_2");
    std::string reordered = kw_test::replaced(kit_text, "nand3_2 A B C VGND VNB VPB VPWR Y", "nand3_2 VNB VPB VGND VPWR C A Y B");
    folder.write("reordered.spice", reordered);
    CellSpec cell = kw::find_cell(catalogue(), "nand3_2");
    cell.netlist = "reordered.spice";

    kw::DeckInputs inputs = inputs_of(cell);
    inputs.subckt = kw::catalogue_subckt(cell, kit, folder.path(""));
    BenchPoint point;
    point.arc = kw::enumerate_arcs(cell).front();
    point.input_rise = true;
    point.slew_ps = 50;
    point.load_ff = 5;
    std::string deck = kw::delay_deck(inputs, {point});
    EXPECT_NE(deck.find("\nXDUT vgnd vpwr vgnd vpwr c a y b sky130_fd_sc_hd__nand3_2\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find(reordered), std::string::npos);

    // the kit's order gives the same nodes on the same ports
    inputs.subckt = kit_text;
    EXPECT_NE(kw::delay_deck(inputs, {point}).find("\nXDUT a b c vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand3_2\n"),
              std::string::npos);
}

TEST(CellSubckt, MissingFileThrowsNamingIt)
{
    ScratchFolder folder;
    std::string path = folder.path("absent.spice");
    expect_mentions(error_of([&] { kw::cell_subckt(path, "sky130_fd_sc_hd__inv_1"); }), {path});
}

TEST(CellSubckt, MissingCellThrowsNamingIt)
{
    ScratchFolder folder;
    std::string path = folder.write("cells.spice", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                                                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                                                   ".ends\n");
    expect_mentions(error_of([&] { kw::cell_subckt(path, "sky130_fd_sc_hd__inv_2"); }),
                    {"sky130_fd_sc_hd__inv_2", path});
    EXPECT_EQ(lines_of(kw::cell_subckt(path, "sky130_fd_sc_hd__inv_1")).size(), 3u);
}

TEST(CellSubckt, SubcircuitWithoutEndsThrows)
{
    ScratchFolder folder;
    std::string path = folder.write("cells.spice", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                                                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n");
    expect_mentions(error_of([&] { kw::cell_subckt(path, "sky130_fd_sc_hd__inv_1"); }),
                    {"sky130_fd_sc_hd__inv_1", path, ".ends"});
}

// ======================================================================
// Conditions
// ======================================================================

const char *const condition_text = "[[condition]]\n"
                                   "name    = \"tt\"\n"
                                   "section = \"tt\"\n"
                                   "vdd     = 1.80\n"
                                   "temp    = 25\n"
                                   "reltol  = 1e-4\n"
                                   "method  = \"trap\"\n"
                                   "kind    = \"reference\"\n"
                                   "steps   = 1000\n";

TEST(Conditions, TypicalFromTheProjectFile)
{
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    const kw::Condition &typical = kw::find_condition(conditions, "tt");
    EXPECT_EQ(typical.name, "tt");
    EXPECT_EQ(typical.section, "tt");
    EXPECT_DOUBLE_EQ(typical.vdd, 1.8);
    EXPECT_DOUBLE_EQ(typical.temp, 25);
    EXPECT_DOUBLE_EQ(typical.reltol, 1e-4);
    EXPECT_EQ(typical.method, "trap");
    EXPECT_EQ(typical.kind, kw::ConditionKind::Reference);
    EXPECT_EQ(typical.steps, 1000);
}

TEST(Conditions, NineVariantsEachChangeOneThing)
{
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    const kw::Condition &typical = kw::find_condition(conditions, "tt");
    auto variants = kw::conditions_of(conditions, kw::ConditionKind::Variant);
    ASSERT_EQ(variants.size(), 9u);
    for (const auto &name : variants) {
        const kw::Condition &variant = kw::find_condition(conditions, name);
        int changed = (variant.section != typical.section) + (variant.vdd != typical.vdd) +
                      (variant.temp != typical.temp) + (variant.reltol != typical.reltol) +
                      (variant.method != typical.method) + (variant.steps != typical.steps) +
                      (variant.netlist != typical.netlist);
        EXPECT_EQ(changed, 1) << name;
    }
    EXPECT_EQ(kw::conditions_of(conditions, kw::ConditionKind::Convergence).size(), 2u);
}

TEST(Conditions, PlainTakesTheKitsNetlistsAndEveryTypicalSetting)
{
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    const kw::Condition &plain = kw::find_condition(conditions, "plain");
    EXPECT_EQ(plain.kind, kw::ConditionKind::Variant);
    EXPECT_EQ(plain.netlist, "kit");
    EXPECT_EQ(plain.section, "tt");
    EXPECT_DOUBLE_EQ(plain.vdd, 1.8);
    EXPECT_DOUBLE_EQ(plain.temp, 25);
    EXPECT_DOUBLE_EQ(plain.reltol, 1e-4);
    EXPECT_EQ(plain.method, "trap");
    EXPECT_EQ(plain.steps, 1000);
    EXPECT_EQ(kw::find_condition(conditions, "tt").netlist, "");
}

// the reference of condition_text and one more condition made from it
std::string with_second(const std::string &name, const std::string &kind,
                        const std::vector<std::pair<std::string, std::string>> &changes) {
    std::string second = condition_text;
    second = replaced(second, "\"tt\"\nsection", "\"" + name + "\"\nsection");
    second = replaced(second, "\"reference\"", "\"" + kind + "\"");
    for (const auto &[from, to] : changes) second = replaced(second, from, to);
    return condition_text + second;
}

TEST(Conditions, VariantChangingTheNetlistAndAnythingElseThrows)
{
    ScratchFolder folder;
    std::string path = folder.write("plain.toml", with_second("plain", "variant", {{"steps", "netlist = \"kit\"\nsteps"}}));
    EXPECT_EQ(kw::read_conditions(path).size(), 2u);

    const std::vector<std::pair<std::string, std::string>> others = {
        {"vdd     = 1.80", "vdd     = 1.62"}, {"temp    = 25", "temp    = 125"}, {"reltol  = 1e-4", "reltol  = 1e-3"},
        {"\"trap\"", "\"gear\""},           {"section = \"tt\"", "section = \"ss\""}, {"1000", "2000"}};
    for (const auto &other : others) {
        path = folder.write("two.toml", with_second("plain", "variant", {{"steps", "netlist = \"kit\"\nsteps"}, other}));
        expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "plain", "netlist", "exactly one"});
    }

    // any two changes, and none
    path = folder.write("vdd_temp.toml", with_second("hot", "variant", {others[0], others[1]}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "hot", "vdd, temp"});
    path = folder.write("same.toml", with_second("same", "variant", {}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "same", "nothing"});
    path = folder.write("steps_only.toml", with_second("long", "variant", {others[5]}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "long", "steps"});
}

TEST(Conditions, NetlistOfTheReferenceOrAConvergenceRunThrows)
{
    ScratchFolder folder;
    std::string path = folder.write("half.toml", with_second("half", "convergence", {{"1000", "2000"}}));
    EXPECT_EQ(kw::read_conditions(path).size(), 2u);
    path = folder.write("plain_run.toml", with_second("plain_run", "convergence", {{"steps", "netlist = \"kit\"\nsteps"}}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "plain_run", "netlist"});

    path = folder.write("reference.toml", replaced(condition_text, "steps", "netlist = \"kit\"\nsteps"));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "tt", "catalogue"});
    path = folder.write("empty.toml", with_second("plain", "variant", {{"steps", "netlist = \"\"\nsteps"}}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "plain", "netlist"});
    path = folder.write("number.toml", with_second("plain", "variant", {{"steps", "netlist = 1\nsteps"}}));
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "plain", "netlist"});
}

TEST(Conditions, UnknownKindFewStepsRepeatAndNoReferenceThrow)
{
    ScratchFolder folder;
    std::string text = condition_text;
    std::string kind = text;
    kind.replace(kind.find("reference"), 9, "corner");
    std::string path = folder.write("kind.toml", kind);
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "corner"});

    std::string steps = text;
    steps.replace(steps.find("1000"), 4, "99");
    path = folder.write("steps.toml", steps);
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "99"});
    steps = text;
    steps.replace(steps.find("1000"), 4, "100");
    EXPECT_EQ(kw::read_conditions(folder.write("least_steps.toml", steps)).size(), 1u);

    path = folder.write("twice.toml", text + text);
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "twice"});

    std::string variant = text;
    variant.replace(variant.find("reference"), 9, "variant");
    path = folder.write("no_reference.toml", variant);
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "reference"});
}

TEST(Conditions, EveryMissingKeyThrows)
{
    ScratchFolder folder;
    EXPECT_EQ(kw::read_conditions(folder.write("whole.toml", condition_text)).size(), 1u);

    for (const std::string key : {"name", "section", "vdd", "temp", "reltol", "method", "kind", "steps"}) {
        std::string text;
        for (const auto &line : lines_of(condition_text))
            if (!starts_with(line, key + " ")) text += line + "\n";
        std::string path = folder.write("no_" + key + ".toml", text);
        expect_mentions(error_of([&] { kw::read_conditions(path); }), {path});
    }
}

TEST(Conditions, WrongTypeThrows)
{
    ScratchFolder folder;
    std::string text = condition_text;
    text.replace(text.find("1.80"), 4, "\"1.80\"");
    std::string path = folder.write("text_vdd.toml", text);
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "tt"});
}

TEST(Conditions, MissingFileThrowsNamingIt)
{
    ScratchFolder folder;
    std::string path = folder.path("absent.toml");
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path});
}

TEST(Conditions, GarbledFileThrowsNamingIt)
{
    ScratchFolder folder;
    std::string path = folder.write("garbled.toml", "[[condition]\nname = \"tt\n");
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path});
}

TEST(Conditions, NoConditionTableThrows)
{
    ScratchFolder folder;
    std::string path = folder.write("empty.toml", "title = \"conditions\"\n");
    expect_mentions(error_of([&] { kw::read_conditions(path); }), {path, "condition"});
}

TEST(Conditions, UnknownConditionThrowsNamingIt)
{
    auto conditions = kw::read_conditions(source_path("cells/conditions.toml"));
    expect_mentions(error_of([&] { kw::find_condition(conditions, "nocorner"); }), {"nocorner"});
}

// ======================================================================
// Delay deck
// ======================================================================

TEST_F(KitBench, DelayDeckHeadAndClosing)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = hand_points(cell);
    std::string deck = kw::delay_deck(inputs_of(cell), points);
    auto lines = lines_of(deck);
    ASSERT_FALSE(lines.empty());

    EXPECT_TRUE(starts_with(lines.front(), "* ")) << lines.front();
    expect_mentions(lines.front(), {"delay", "sky130_fd_sc_hd__nand3_2", "tt"});
    EXPECT_EQ(deck.find("${"), std::string::npos);
    EXPECT_NE(deck.find("\n" + kw::device_models(kit.models(), "tt") + "\n.temp 25\n"), std::string::npos);
    EXPECT_EQ(deck.find(".lib "), std::string::npos);
    EXPECT_NE(deck.find("VDD vpwr 0 1.8\n"), std::string::npos);

    EXPECT_EQ(occurrences(deck, "echo \"kwdone "), 1u);
    EXPECT_NE(deck.find("echo \"kwdone " + std::to_string(points.size()) + " "), std::string::npos);
    EXPECT_EQ(point_blocks(deck).size(), points.size());
}

TEST_F(KitBench, DelayDeckTiesBodiesToTheRails)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    std::string deck = kw::delay_deck(inputs_of(cell), hand_points(cell));
    std::vector<std::string> instances;
    for (const auto &line : lines_of(deck))
        if (starts_with(line, "XDUT")) instances.push_back(line);
    ASSERT_EQ(instances.size(), 1u);
    EXPECT_EQ(instances[0], "XDUT a b c vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand3_2");
}

TEST_F(KitBench, DelayDeckDrivesEveryInput)
{
    const double vdd = 1.8;
    bool high_side = false, low_side = false;

    for (const char *name : {"nand3_2", "a221oi_1"}) {
        const CellSpec &cell = kw::find_cell(catalogue(), name);
        auto points = hand_points(cell);
        auto blocks = point_blocks(kw::delay_deck(inputs_of(cell), points));
        ASSERT_EQ(blocks.size(), points.size()) << name;

        for (const auto &point : points) {
            const std::string &block = blocks.at(point.id);
            double end = 20 + point.slew_ps / 0.6;

            auto ramp = pwl_of(block, lower(point.arc.related));
            ASSERT_EQ(ramp.size(), 3u) << block;
            double from = point.input_rise ? 0 : vdd, to = point.input_rise ? vdd : 0;
            EXPECT_EQ(ramp[0], std::make_pair(0.0, from)) << block;
            EXPECT_EQ(ramp[1], std::make_pair(20.0, from)) << block;
            EXPECT_TRUE(near_relative(ramp[2].first, end)) << ramp[2].first << " against " << end;
            EXPECT_EQ(ramp[2].second, to) << block;

            for (const auto &[pin, level] : point.arc.side) {
                auto steady = pwl_of(block, lower(pin));
                ASSERT_EQ(steady.size(), 2u) << block;
                double expected = level ? vdd : 0;
                EXPECT_EQ(steady[0], std::make_pair(0.0, expected)) << name << " " << pin << "\n" << block;
                EXPECT_EQ(steady[1], std::make_pair(1000.0, expected)) << name << " " << pin << "\n" << block;
                (level ? high_side : low_side) = true;
            }

            std::ostringstream load;
            load << "alter @cl_y[capacitance] = " << point.load_ff << "f\n";
            EXPECT_NE(block.find(load.str()), std::string::npos) << block;
        }
    }
    EXPECT_TRUE(high_side);
    EXPECT_TRUE(low_side);
}

TEST_F(KitBench, DelayDeckMeasureLevels)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = hand_points(cell);
    auto blocks = point_blocks(kw::delay_deck(inputs_of(cell), points));
    for (const auto &point : points) {
        const std::string &block = blocks.at(point.id);
        std::string input = lower(point.arc.related);
        expect_mentions(block, {"meas tran kw_d trig v(" + input + ") val=0.9 cross=1 targ v(y) val=0.9 cross=1\n",
                                "meas tran kw_s trig v(y) val=0.36 cross=1 targ v(y) val=1.44 cross=1\n",
                                "echo \"kwpoint " + std::to_string(point.id) + " ",
                                "echo \"kwunsettled " + std::to_string(point.id) + " "});
    }
}

TEST_F(KitBench, DelayDeckInputThresholdFollowsTheEdge)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = hand_points(cell);
    kw::DeckInputs inputs = inputs_of(cell);

    // rise 40, fall 60 percent, then the other way round
    for (auto [rise, fall] : {std::make_pair(40.0, 60.0), std::make_pair(60.0, 40.0)}) {
        inputs.header.input_threshold_rise = rise;
        inputs.header.input_threshold_fall = fall;
        auto blocks = point_blocks(kw::delay_deck(inputs, points));
        for (const auto &point : points) {
            std::ostringstream level;
            level << "trig v(" << lower(point.arc.related) << ") val=" << 1.8 * (point.input_rise ? rise : fall) / 100
                  << " cross=1 targ v(y) val=0.9 ";
            expect_mentions(blocks.at(point.id), {level.str()});
        }
    }
}

TEST_F(KitBench, DelayDeckRefusesUnequalOutputThresholds)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = hand_points(cell);

    kw::DeckInputs inputs = inputs_of(cell);
    inputs.header.output_threshold_fall = 45;
    expect_mentions(error_of([&] { kw::delay_deck(inputs, points); }), {"threshold"});

    inputs = inputs_of(cell);
    inputs.header.slew_lower_fall = 10;
    expect_mentions(error_of([&] { kw::delay_deck(inputs, points); }), {"threshold"});

    inputs = inputs_of(cell);
    inputs.header.slew_upper_rise = 90;
    expect_mentions(error_of([&] { kw::delay_deck(inputs, points); }), {"threshold"});
}

// the step of every transient is a thousandth of its stop time, and reruns double the stop time
TEST_F(KitBench, DelayDeckStepRule)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = hand_points(cell);
    std::string deck = kw::delay_deck(inputs_of(cell), points);

    size_t transients = 0;
    for (const auto &line : lines_of(deck)) {
        auto words = words_of(line);
        if (words.empty() || words[0] != "tran") continue;
        ++transients;
        ASSERT_EQ(words.size(), 5u) << line;
        EXPECT_EQ(words[3], "0") << line;
        EXPECT_EQ(words[4], words[1]) << line;
        EXPECT_TRUE(near_relative(deck_value(words[1]), deck_value(words[2]) / 1000)) << line;
    }
    EXPECT_EQ(transients, points.size() * kw::settle_attempts);

    auto blocks = point_blocks(deck);
    for (const auto &point : points) {
        std::vector<double> stops;
        for (const auto &line : lines_of(blocks.at(point.id))) {
            auto words = words_of(line);
            if (!words.empty() && words[0] == "tran") stops.push_back(deck_value(words[2]));
        }
        ASSERT_EQ(stops.size(), 3u) << "point " << point.id;
        double first = kw::stop_time_ps(cell.prior_kohm, point.slew_ps / 0.6, point.load_ff);
        EXPECT_TRUE(near_relative(stops[0], first)) << stops[0] << " against " << first;
        EXPECT_TRUE(near_relative(stops[1], 2 * stops[0])) << "point " << point.id;
        EXPECT_TRUE(near_relative(stops[2], 4 * stops[0])) << "point " << point.id;
    }
}

TEST_F(KitBench, MissingTemplateFolderThrowsNamingTheFile)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    kw::DeckInputs inputs = inputs_of(cell);
    inputs.template_dir = source_path("decks-absent");
    expect_mentions(error_of([&] { kw::delay_deck(inputs, hand_points(cell)); }),
                    {source_path("decks-absent"), ".sp"});
    expect_mentions(error_of([&] { kw::charge_deck(inputs, kw::charge_points(kw::enumerate_arcs(cell), 50)); }),
                    {source_path("decks-absent/charge_point.sp")});
}

// ======================================================================
// Charge deck
// ======================================================================

TEST_F(KitBench, ChargeDeckOfNand3HoldsFourInverterLoads)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = kw::charge_points(kw::enumerate_arcs(cell), 50);
    std::string deck = kw::charge_deck(inputs_of(cell), points);

    EXPECT_EQ(occurrences(deck, ".subckt kw_load_inv_1 "), 1u);
    EXPECT_EQ(occurrences(deck, ".subckt sky130_fd_sc_hd__inv_1 "), 0u);
    EXPECT_EQ(occurrences(deck, ".subckt sky130_fd_sc_hd__nand3_2 "), 1u);
    EXPECT_EQ(deck.find("${"), std::string::npos);
    EXPECT_NE(deck.find("echo \"kwdone " + std::to_string(points.size()) + " "), std::string::npos);

    std::vector<std::string> fanouts;
    for (const auto &line : lines_of(deck))
        if (starts_with(line, "XFO_")) fanouts.push_back(line);
    ASSERT_EQ(fanouts.size(), 4u);
    for (int k = 0; k < 4; ++k)
        EXPECT_EQ(fanouts[k], "XFO_Y_" + std::to_string(k) + " y vgnd vgnd vpwr vpwr fo_y_" + std::to_string(k) +
                                  " kw_load_inv_1");

    // the charge runs from the start of the ramp to the end of a run in which the output settled
    auto blocks = point_blocks(deck);
    ASSERT_EQ(blocks.size(), points.size());
    for (const auto &point : points) {
        std::string window = "meas tran kw_q integ i(vin_" + lower(point.arc.related) + ") from=20p\n";
        expect_mentions(blocks.at(point.id), {window, "echo \"kwcharge " + std::to_string(point.id) + " ",
                                              "echo \"kwunsettled " + std::to_string(point.id) + " "});
        EXPECT_EQ(occurrences(blocks.at(point.id), "\n  tran "), size_t(kw::settle_attempts));
        std::string input_end = "if abs(kw_input_end - " + std::string(point.input_rise ? "1.8" : "0") + ") gt 0.036";
        expect_mentions(blocks.at(point.id), {input_end});
        EXPECT_EQ(blocks.at(point.id).find(" to="), std::string::npos);
    }
    EXPECT_NE(deck.find("VIN_A a 0 pwl"), std::string::npos);
    EXPECT_EQ(deck.find("RIN_"), std::string::npos);
}

// Magic lists inv_1 as VPB VNB VGND VPWR A Y; written in the kit's order, a load would put VPB on
// the output.
TEST_F(KitBench, ChargeDeckWiresAReorderedInverterLoadByName)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    kw::DeckInputs inputs = inputs_of(cell);
    inputs.fanout_subckt = kw_test::replaced(inputs.fanout_subckt, "inv_1 A VGND VNB VPB VPWR Y", "inv_1 VPB VNB VGND VPWR A Y");
    std::string deck = kw::charge_deck(inputs, kw::charge_points(kw::enumerate_arcs(cell), 50));
    EXPECT_NE(deck.find("\n.subckt kw_load_inv_1 VPB VNB VGND VPWR A Y\n"), std::string::npos) << deck;
    for (int k = 0; k < 4; ++k)
        EXPECT_NE(deck.find("\nXFO_Y_" + std::to_string(k) + " vpwr vgnd vgnd vpwr y fo_y_" + std::to_string(k) +
                            " kw_load_inv_1\n"),
                  std::string::npos);

    inputs.fanout_subckt = kw_test::replaced(inputs.fanout_subckt, "VPWR A Y", "VPWR A Z");
    expect_mentions(error_of([&] { kw::charge_deck(inputs, kw::charge_points(kw::enumerate_arcs(cell), 50)); }),
                    {"inv_1 load has port Z"});
}

TEST_F(KitBench, SeriesResistorDeckDrivesEveryInputThroughIt)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "nand3_2");
    auto points = kw::charge_points(kw::enumerate_arcs(cell), 0.6);
    std::string deck = kw::charge_deck(inputs_of(cell), points, kw::series_kohm);

    for (const char *pin : {"A", "B", "C"}) {
        std::string node = lower(pin);
        expect_mentions(deck, {"VIN_" + std::string(pin) + " " + node + "_drive 0 pwl",
                               "RIN_" + std::string(pin) + " " + node + "_drive " + node + " 10k"});
    }
    EXPECT_EQ(deck.find("VIN_A a 0 pwl"), std::string::npos);
    expect_mentions(deck, {"series-resistor charge bench", "driven through 10 kOhm"});
}

TEST_F(KitBench, ChargeDeckLoadsEveryOutput)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "fa_1");
    std::string deck = kw::charge_deck(inputs_of(cell), kw::charge_points(kw::enumerate_arcs(cell), 50));
    size_t cout_loads = 0, sum_loads = 0;
    for (const auto &line : lines_of(deck)) {
        cout_loads += starts_with(line, "XFO_COUT_") && words_of(line)[1] == "cout";
        sum_loads += starts_with(line, "XFO_SUM_") && words_of(line)[1] == "sum";
    }
    EXPECT_EQ(cout_loads, 4u);
    EXPECT_EQ(sum_loads, 4u);
    EXPECT_EQ(occurrences(deck, ".subckt kw_load_inv_1 "), 1u);
}

// the inverter under test and its loads never share a subcircuit name
TEST_F(KitBench, ChargeDeckOfInverterHoldsItsSubcircuitOnce)
{
    const CellSpec &cell = kw::find_cell(catalogue(), "inv_1");
    std::string deck = kw::charge_deck(inputs_of(cell), kw::charge_points(kw::enumerate_arcs(cell), 50));
    EXPECT_EQ(occurrences(deck, ".subckt sky130_fd_sc_hd__inv_1 "), 1u);
    EXPECT_EQ(occurrences(deck, ".subckt kw_load_inv_1 "), 1u);
    EXPECT_EQ(occurrences(deck, "\nXFO_Y_"), 4u);
    EXPECT_EQ(occurrences(deck, " kw_load_inv_1\n"), 4u);
    EXPECT_EQ(occurrences(deck, "\nXDUT a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1\n"), 1u);
}

}  // namespace
