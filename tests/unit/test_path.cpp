// ----------------------------------------------------------------------
// test_path.cpp    OpenSTA path report against the written tables
// ----------------------------------------------------------------------
#include "proofs/path.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::plane;
using kw_test::replaced;

const std::string report_path = std::string(KW_SOURCE_DIR) + "/tests/cases/sta/path_two_cells.txt";

std::string report_text() { return kw::read_file(report_path); }

// kwcase_mux: A to Y in two states, the first slower at the report's point (55 against 52 ps);
// kwcase_inv: A to Y, negative unate, 55 ps falling at the report's point
class PathLibrary {
public:
    explicit PathLibrary(bool slower_first) : scratch_(slower_first ? "path_first" : "path_last") {
        kw::TimingGroup slower;
        slower.related = "A";
        slower.sense = "positive_unate";
        slower.when = "S";
        slower.sdf_cond = "S == 1'b1";
        slower.cell_rise = plane(0.02, 0.2, 5);
        slower.rise_transition = plane(0.01, 0.1, 4);
        kw::TimingGroup faster = slower;
        faster.when = "!S";
        faster.sdf_cond = "S == 1'b0";
        faster.cell_rise = plane(0.03, 0.1, 4);

        kw::CellView mux;
        mux.name = "kwcase_mux";
        mux.area = 4;
        mux.inputs = {{"A", 0.002, 0.002}, {"S", 0.002, 0.002}};
        mux.outputs = {{"Y", "A", 0.2, slower_first ? std::vector<kw::TimingGroup>{slower, faster}
                                                      : std::vector<kw::TimingGroup>{faster, slower}}};

        kw::TimingGroup inverting;
        inverting.related = "A";
        inverting.sense = "negative_unate";
        inverting.cell_fall = plane(0.01, 0.3, 6);
        inverting.fall_transition = plane(0.01, 0.2, 5);
        kw::CellView inv;
        inv.name = "kwcase_inv";
        inv.area = 2;
        inv.inputs = {{"A", 0.002, 0.002}};
        inv.outputs = {{"Y", "!A", 0.2, {inverting}}};

        path_ = scratch_.path("written.lib");
        library_ = kw_test::written_library(path_, {mux, inv});
    }

    const kw::LibGroup &library() const { return *library_; }
    const std::string &path() const { return path_; }

private:
    kw_test::Scratch scratch_;
    std::string path_;
    std::shared_ptr<kw::LibGroup> library_;
};

// ======================================================================
// Reading
// ======================================================================

TEST(PathReport, StepsAndArrival) {
    auto path = kw::read_path_report(report_text(), "path.txt");
    EXPECT_EQ(path.startpoint, "a (input port)");
    EXPECT_EQ(path.endpoint, "y (output port)");
    ASSERT_EQ(path.steps.size(), 6u);
    EXPECT_DOUBLE_EQ(path.arrival, 0.11);
    EXPECT_DOUBLE_EQ(path.start, 0);

    const kw::PathStep &driver = path.steps[2];
    EXPECT_EQ(driver.pin, "u1/Y");
    EXPECT_EQ(driver.cell, "kwcase_mux");
    EXPECT_TRUE(driver.rise);
    EXPECT_TRUE(driver.has_cap);
    EXPECT_DOUBLE_EQ(driver.cap, 0.003);
    EXPECT_DOUBLE_EQ(driver.slew, 0.05);
    EXPECT_DOUBLE_EQ(driver.delay, 0.055);
    EXPECT_EQ(driver.line, 12);

    EXPECT_FALSE(path.steps[1].has_cap);
    EXPECT_NE(path.steps[3].rise, path.steps[4].rise);
    EXPECT_EQ(path.steps[5].cell, "out");
}

TEST(PathReport, GarbledOrMissingParts) {
    expect_mentions(error_of([] { kw::read_path_report(replaced(report_text(), "0.050000    0.055000", "0.05x    0.055000"), "path.txt"); }),
                    {"path.txt:12", "cannot read"});
    expect_mentions(error_of([] { kw::read_path_report(replaced(report_text(), "^ u2/A (kwcase_inv)", "u2/A (kwcase_inv)"), "path.txt"); }),
                    {"path.txt:13", "as a pin of the path"});
    expect_mentions(error_of([] { kw::read_path_report(replaced(report_text(), "data arrival time", "data required time"), "path.txt"); }),
                    {"path.txt:16"});
    expect_mentions(error_of([] {
                        kw::read_path_report(replaced(report_text(), "                                       0.110000   data arrival time\n", ""), "path.txt");
                    }),
                    {"path.txt", "no data arrival time"});
    expect_mentions(error_of([] { kw::read_path_report(replaced(report_text(), "Startpoint:", "Start:"), "path.txt"); }),
                    {"path.txt", "no Startpoint"});
    expect_mentions(error_of([] { kw::read_path_report("", "empty.txt"); }), {"empty.txt"});
}

// ======================================================================
// Checking
// ======================================================================

TEST(CheckPath, SlowerStateGivenFirstOrLast) {
    for (bool slower_first : {true, false}) {
        SCOPED_TRACE(slower_first ? "slower first" : "slower last");
        PathLibrary library(slower_first);
        auto path = kw::read_path_report(report_text(), "path.txt");
        auto checks = kw::check_path(path, library.library(), "path.txt");
        ASSERT_EQ(checks.size(), 2u);

        // 0.02 + 0.2 * 0.1 + 5 * 0.003 against 0.03 + 0.1 * 0.1 + 4 * 0.003
        EXPECT_EQ(checks[0].from, "u1/A");
        EXPECT_EQ(checks[0].to, "u1/Y");
        EXPECT_EQ(checks[0].groups, 2);
        EXPECT_NEAR(checks[0].table_delay, 0.055, 1e-9);
        EXPECT_TRUE(kw::arc_agrees(checks[0]));

        // 0.01 + 0.3 * 0.05 + 6 * 0.005, falling
        EXPECT_FALSE(checks[1].output_rise);
        EXPECT_EQ(checks[1].groups, 1);
        EXPECT_NEAR(checks[1].table_delay, 0.055, 1e-9);
        EXPECT_TRUE(kw::arc_agrees(checks[1]));
    }
}

TEST(CheckPath, DelayJustInsideAndPastTheTolerance) {
    PathLibrary library(true);
    auto inside = replaced(replaced(report_text(), "0.050000    0.055000    0.055000 ^ u1/Y", "0.050000    0.055049    0.055049 ^ u1/Y"),
                           "0.055000 ^ u2/A", "0.055049 ^ u2/A");
    inside = replaced(replaced(replaced(inside, "0.055000    0.110000 v u2/Y", "0.055000    0.110049 v u2/Y"),
                               "0.110000 v y (out)", "0.110049 v y (out)"),
                      "0.110000   data arrival", "0.110049   data arrival");
    auto checks = kw::check_path(kw::read_path_report(inside, "inside.txt"), library.library(), "inside.txt");
    EXPECT_TRUE(kw::arc_agrees(checks[0]));

    std::string past = inside;
    for (const char *from : {"0.055049", "0.110049"})
        while (past.find(from) != std::string::npos)
            past = replaced(past, from, std::string(from) == "0.055049" ? "0.055051" : "0.110051");
    checks = kw::check_path(kw::read_path_report(past, "past.txt"), library.library(), "past.txt");
    EXPECT_FALSE(kw::arc_agrees(checks[0]));
    EXPECT_TRUE(kw::arc_agrees(checks[1]));
}

TEST(CheckPath, SwappedOutputEdgeHasNoTable) {
    PathLibrary library(true);
    auto swapped = replaced(replaced(report_text(), "v u2/Y", "^ u2/Y"), "v y (out)", "^ y (out)");
    expect_mentions(error_of([&] {
                        kw::check_path(kw::read_path_report(swapped, "swapped.txt"), library.library(), "swapped.txt");
                    }),
                    {"swapped.txt", library.path(), "no cell_rise table of kwcase_inv from A rise to Y"});
}

TEST(CheckPath, TimesThatDoNotAddUp) {
    PathLibrary library(true);
    auto text = replaced(report_text(), "0.055000    0.110000 v u2/Y", "0.055000    0.120000 v u2/Y");
    expect_mentions(error_of([&] { kw::check_path(kw::read_path_report(text, "sum.txt"), library.library(), "sum.txt"); }),
                    {"sum.txt:14", "u2/Y", "not at the time before it plus its delay"});
}

TEST(CheckPath, TimeJustInsideAndPastTheRounding) {
    PathLibrary library(true);
    auto inside = replaced(report_text(), "0.055000    0.110000 v u2/Y", "0.055000    0.110001 v u2/Y");
    inside = replaced(replaced(inside, "0.110000 v y (out)", "0.110001 v y (out)"), "0.110000   data arrival",
                      "0.110001   data arrival");
    EXPECT_NO_THROW(kw::check_path(kw::read_path_report(inside, "inside.txt"), library.library(), "inside.txt"));

    auto past = replaced(report_text(), "0.055000    0.110000 v u2/Y", "0.055000    0.110002 v u2/Y");
    expect_mentions(error_of([&] { kw::check_path(kw::read_path_report(past, "past.txt"), library.library(), "past.txt"); }),
                    {"past.txt:14", "not at the time before it plus its delay"});
}

TEST(SamePath, PinsEdgesAndArrival) {
    auto first = kw::read_path_report(report_text(), "first.txt");
    EXPECT_TRUE(kw::same_path(first, first));

    auto later = first;
    later.arrival += 1.4e-6;
    EXPECT_TRUE(kw::same_path(first, later));
    later.arrival += 0.2e-6;
    EXPECT_FALSE(kw::same_path(first, later));
    EXPECT_FALSE(kw::same_path(later, first));

    auto other_pin = first;
    other_pin.steps[1].pin = "u1/S";
    EXPECT_FALSE(kw::same_path(first, other_pin));

    auto other_edge = first;
    other_edge.steps[4].rise = !other_edge.steps[4].rise;
    EXPECT_FALSE(kw::same_path(first, other_edge));

    auto shorter = first;
    shorter.steps.pop_back();
    EXPECT_FALSE(kw::same_path(first, shorter));
    EXPECT_FALSE(kw::same_path(shorter, first));
}

TEST(NetlistCells, CountsAndNone) {
    auto counts = kw::netlist_cells(std::string(KW_SOURCE_DIR) + "/tests/cases/synth/adder4_wrong.v");
    ASSERT_EQ(counts.size(), 1u);
    EXPECT_EQ(counts.at("sky130_fd_sc_hd__fa_1"), 4);

    std::string rtl = std::string(KW_SOURCE_DIR) + "/tests/cases/adder4.v";
    expect_mentions(error_of([&] { kw::netlist_cells(rtl); }), {"adder4.v", "no cell of the library"});
    expect_mentions(error_of([&] { kw::netlist_cells("tests/cases/synth/absent.v"); }), {"absent.v"});
}

TEST(CheckPath, CellMissingFromTheLibrary) {
    PathLibrary library(true);
    auto text = replaced(replaced(report_text(), "u2/A (kwcase_inv)", "u2/A (kwcase_nand)"), "u2/Y (kwcase_inv)",
                         "u2/Y (kwcase_nand)");
    expect_mentions(error_of([&] { kw::check_path(kw::read_path_report(text, "cell.txt"), library.library(), "cell.txt"); }),
                    {"cell.txt", "cell kwcase_nand of u2 is missing from", library.path()});
}

TEST(PassesFalling, OnlyAFallingArcOfThatPinCounts) {
    auto arc = [](const std::string &to, bool output_rise) {
        kw::ArcCheck check;
        check.from = "_3_/A";
        check.to = to;
        check.output_rise = output_rise;
        return check;
    };
    EXPECT_TRUE(kw::passes_falling({arc("_3_/SUM", true), arc("_4_/COUT", false)}, "COUT"));
    EXPECT_TRUE(kw::passes_falling({arc("_4_/COUT", false), arc("_3_/SUM", true)}, "COUT"));
    EXPECT_FALSE(kw::passes_falling({arc("_4_/COUT", true), arc("_3_/SUM", false)}, "COUT"));
    EXPECT_FALSE(kw::passes_falling({arc("_4_/COUTX", false)}, "COUT"));
    EXPECT_FALSE(kw::passes_falling({arc("COUT", false)}, "COUT"));
    EXPECT_FALSE(kw::passes_falling({}, "COUT"));
}

}  // namespace
