// ----------------------------------------------------------------------
// test_chain_netlist.cpp    Chain netlist, stages and input slew
// ----------------------------------------------------------------------
#include "proofs/chain.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "kit/kitlib.hpp"
#include "proofs/path.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <regex>
#include <string>
#include <utility>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::replaced;

// ======================================================================
// Helpers
// ======================================================================

using Side = std::vector<std::pair<std::string, bool>>;

const std::string chain_path = kw_test::case_file("fo4", "chain.v");

std::string chain_text() { return kw::read_file(chain_path); }

std::vector<kw::ChainStage> stages_of(const std::string &text) {
    return kw::chain_stages(kw::read_netlist(text, chain_path), kw_test::project_catalogue());
}

std::string stages_error(const std::string &text) {
    return error_of([&] { stages_of(text); });
}

const kw::NetlistInstance *instance_of(const kw::Netlist &netlist, const std::string &name) {
    for (const auto &instance : netlist.instances)
        if (instance.name == name) return &instance;
    return nullptr;
}

std::string net_of(const kw::NetlistInstance &instance, const std::string &pin) {
    for (const auto &[name, net] : instance.pins)
        if (name == pin) return net;
    return "";
}

// two inverters in a row, one statement a line
const std::string small_source = "kwcase_small.v";
const std::string small_text = "module kwcase_small (input in, output out);\n"
                               "  wire mid;\n"
                               "  sky130_fd_sc_hd__inv_1 first (.A(in), .Y(mid));\n"
                               "  sky130_fd_sc_hd__inv_1 second (.A(mid), .Y(out));\n"
                               "endmodule\n";

std::string netlist_error(const std::string &text) {
    return error_of([&] { kw::read_netlist(text, small_source); });
}

// the message names the source and a line of it, as "source:N:"
void expect_source_and_line(const std::string &message) {
    std::regex pattern(std::regex_replace(small_source, std::regex("\\."), "\\.") + ":[0-9]+:");
    EXPECT_TRUE(std::regex_search(message, pattern)) << "no line of " << small_source << " in: " << message;
}

kw::LibGroup sample_library() {
    return *kw::read_liberty(std::string(KW_SOURCE_DIR) + "/models/kornerwatch_tt.lib");
}

// slews of a kit-like grid in ns
kw::Grid slew_grid() {
    kw::Grid grid;
    grid.slew = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    grid.load = {0.0005, 0.0012, 0.0030, 0.0074, 0.0185, 0.0460, 0.1150};
    return grid;
}

// an input port step and the first cell's pin after it
kw::PathReport report_at(double input_slew, bool rise) {
    kw::PathStep port;
    port.pin = "in";
    port.cell = "in";
    port.rise = rise;
    port.slew = input_slew;
    kw::PathStep pin = port;
    pin.pin = "s1_0/A";
    pin.cell = "sky130_fd_sc_hd__inv_1";
    kw::PathReport report;
    report.startpoint = "in";
    report.endpoint = "out";
    report.steps = {port, pin};
    return report;
}

double input_slew(double rise_slew, double fall_slew) {
    return kw::chain_input_slew(report_at(rise_slew, true), report_at(fall_slew, false), slew_grid(), "fo4.rise.path");
}

// ======================================================================
// Netlist
// ======================================================================

TEST(ChainNetlist, ModuleAndPorts) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    EXPECT_EQ(netlist.module, "fo4_chain");
    EXPECT_EQ(netlist.inputs, std::vector<std::string>{"in"});
    EXPECT_EQ(netlist.outputs, std::vector<std::string>{"out"});
    EXPECT_EQ(netlist.instances.size(), 29u);
}

TEST(ChainNetlist, InstancesKeepCellPinsAndLine) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    const kw::NetlistInstance *first = instance_of(netlist, "s1_0");
    ASSERT_NE(first, nullptr);
    EXPECT_EQ(first->cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(first->pins, (std::vector<std::pair<std::string, std::string>>{{"A", "in"}, {"Y", "n1"}}));
    EXPECT_EQ(first->line, 21);

    const kw::NetlistInstance *adder = instance_of(netlist, "s7_3");
    ASSERT_NE(adder, nullptr);
    EXPECT_EQ(net_of(*adder, "COUT"), "s7_3_cout");
    EXPECT_EQ(net_of(*adder, "SUM"), "s7_3_sum");
}

TEST(ChainNetlist, TiesReadAsConstants) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    const kw::NetlistInstance *nand = instance_of(netlist, "s2_0");
    const kw::NetlistInstance *aoi = instance_of(netlist, "s4_0");
    ASSERT_NE(nand, nullptr);
    ASSERT_NE(aoi, nullptr);
    EXPECT_EQ(net_of(*nand, "B"), "1'b1");
    EXPECT_EQ(net_of(*nand, "C"), "1'b1");
    EXPECT_EQ(net_of(*aoi, "A1"), "1'b1");
    EXPECT_EQ(net_of(*aoi, "A2"), "1'b0");
    EXPECT_EQ(net_of(*aoi, "B2"), "1'b0");
}

TEST(ChainNetlist, SmallNetlistReads) {
    kw::Netlist netlist = kw::read_netlist(small_text, small_source);
    EXPECT_EQ(netlist.module, "kwcase_small");
    ASSERT_EQ(netlist.instances.size(), 2u);
    EXPECT_EQ(netlist.instances[1].name, "second");
    EXPECT_EQ(netlist.instances[1].line, 4);
}

TEST(ChainNetlist, GarbledConnectionThrows) {
    std::string message = netlist_error(replaced(small_text, ".A(in)", ".A in"));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v:3:", "first"});
}

TEST(ChainNetlist, UndeclaredNetThrows) {
    std::string message = netlist_error(replaced(small_text, ".A(mid)", ".A(middle)"));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v:4:", "middle", "not declared"});
}

TEST(ChainNetlist, NetNamedAfterARailThrows) {
    std::string wire = netlist_error(replaced(small_text, "wire mid;", "wire mid, vpwr;"));
    expect_source_and_line(wire);
    expect_mentions(wire, {"kwcase_small.v:2:", "vpwr"});

    std::string port = netlist_error(replaced(small_text, "output out", "output VGND"));
    expect_source_and_line(port);
    expect_mentions(port, {"kwcase_small.v:1:", "VGND"});
}

TEST(ChainNetlist, PinConnectedTwiceThrows) {
    std::string message = netlist_error(replaced(small_text, ".A(in), .Y(mid)", ".A(in), .A(in), .Y(mid)"));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v:3:", "pin A", "first"});
}

TEST(ChainNetlist, InstanceGivenTwiceThrows) {
    std::string message = netlist_error(replaced(small_text, "inv_1 second", "inv_1 first"));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v:4:", "first", "twice"});
}

TEST(ChainNetlist, StatementWithoutSemicolonThrows) {
    std::string message = netlist_error(replaced(small_text, ".Y(out));", ".Y(out))"));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v:4:", "';'"});
}

TEST(ChainNetlist, MissingEndmoduleThrows) {
    std::string message = netlist_error(replaced(small_text, "endmodule\n", ""));
    expect_source_and_line(message);
    expect_mentions(message, {"kwcase_small.v", "endmodule"});
}

TEST(ChainNetlist, SecondModuleThrows) {
    std::string inside = netlist_error(replaced(small_text, "endmodule\n", "module other (input a);\nendmodule\n"));
    expect_source_and_line(inside);
    expect_mentions(inside, {"kwcase_small.v:5:", "second module"});

    std::string after = netlist_error(small_text + "module other (input a);\nendmodule\n");
    expect_source_and_line(after);
    expect_mentions(after, {"kwcase_small.v:6:"});
}

// ======================================================================
// Stages
// ======================================================================

TEST(ChainStages, SevenStagesInPathOrder) {
    auto stages = stages_of(chain_text());
    const std::vector<std::string> cells = {"inv_1", "nand3_2", "buf_8", "a221oi_1", "mux2i_1", "xnor2_1", "fa_1"};
    const std::vector<std::string> nets = {"in", "n1", "n2", "n3", "n4", "n5", "n6", "out"};
    ASSERT_EQ(stages.size(), cells.size());
    for (size_t k = 0; k < stages.size(); ++k) {
        SCOPED_TRACE("stage " + std::to_string(k + 1));
        EXPECT_EQ(stages[k].instance, "s" + std::to_string(k + 1) + "_0");
        EXPECT_EQ(stages[k].cell, cells[k]);
        EXPECT_EQ(stages[k].from, nets[k]);
        EXPECT_EQ(stages[k].to, nets[k + 1]);
        EXPECT_EQ(stages[k].arc.cell, cells[k]);
        EXPECT_EQ(stages[k].fanout, 4);
    }
}

TEST(ChainStages, ArcsAndTheirSideLevels) {
    auto stages = stages_of(chain_text());
    ASSERT_EQ(stages.size(), 7u);
    const std::vector<std::pair<std::string, std::string>> pins = {{"A", "Y"}, {"A", "Y"},  {"A", "X"},   {"C1", "Y"},
                                                                   {"S", "Y"}, {"A", "Y"}, {"A", "COUT"}};
    const std::vector<Side> sides = {{},
                                     {{"B", true}, {"C", true}},
                                     {},
                                     {{"A1", true}, {"A2", false}, {"B1", true}, {"B2", false}},
                                     {{"A0", true}, {"A1", false}},
                                     {{"B", false}},
                                     {{"B", false}, {"CIN", true}}};
    const std::vector<bool> positive = {false, false, true, false, true, false, true};
    for (size_t k = 0; k < stages.size(); ++k) {
        SCOPED_TRACE("stage " + std::to_string(k + 1));
        EXPECT_EQ(stages[k].arc.related, pins[k].first);
        EXPECT_EQ(stages[k].arc.output, pins[k].second);
        EXPECT_EQ(stages[k].arc.side, sides[k]);
        EXPECT_EQ(stages[k].arc.positive, positive[k]);
    }
}

TEST(ChainStages, StatesOfEachPinInTheCatalogue) {
    auto stages = stages_of(chain_text());
    ASSERT_EQ(stages.size(), 7u);
    const std::vector<int> states = {1, 1, 1, 9, 2, 2, 2};
    for (size_t k = 0; k < stages.size(); ++k) EXPECT_EQ(stages[k].states, states[k]) << "stage " << k + 1;
}

TEST(ChainStages, SideInputOnANetThrows) {
    std::string text = replaced(chain_text(), "wire n1, n2, n3, n4, n5, n6;", "wire n1, n2, n3, n4, n5, n6, side;");
    text = replaced(text, "s4_0 (.A1(1'b1)", "s4_0 (.A1(side)");
    expect_mentions(stages_error(text), {"stage 4 (s4_0)", "side input A1", "not tied"});
}

TEST(ChainStages, NetDrivingThreeCopiesThrows) {
    std::string text = replaced(chain_text(), "  sky130_fd_sc_hd__buf_8 s3_3 (.A(n2), .X(s3_3_x));\n", "");
    expect_mentions(stages_error(text), {"stage 2 (s2_0)", "net n2 drives 3 input pins"});
}

TEST(ChainStages, FourCopiesOfTwoCellsThrow) {
    std::string text = replaced(chain_text(), "sky130_fd_sc_hd__buf_8 s3_3 (.A(n2), .X(s3_3_x))",
                                "sky130_fd_sc_hd__inv_1 s3_3 (.A(n2), .Y(s3_3_x))");
    expect_mentions(stages_error(text), {"stage 2 (s2_0)", "net n2 drives 4 input pins", "four copies of one cell"});
}

TEST(ChainStages, FourCopiesOnTwoPinsThrow) {
    std::string text = replaced(chain_text(), "s2_3 (.A(n1), .B(1'b1)", "s2_3 (.A(1'b1), .B(n1)");
    expect_mentions(stages_error(text), {"stage 1 (s1_0)", "net n1 drives 4 input pins", "same pin"});
}

TEST(ChainStages, TiesThatBlockTheInputThrow) {
    std::string text = replaced(chain_text(), "s4_0 (.A1(1'b1), .A2(1'b0)", "s4_0 (.A1(1'b1), .A2(1'b1)");
    expect_mentions(stages_error(text), {"stage 4 (s4_0)", "do not let C1 switch Y"});
}

TEST(ChainStages, CellMissingFromTheCatalogueThrows) {
    std::string text = replaced(chain_text(), "sky130_fd_sc_hd__buf_8 s3_0", "sky130_fd_sc_hd__kwcase_1 s3_0");
    expect_mentions(stages_error(text), {"s3_0", "sky130_fd_sc_hd__kwcase_1", "not in the catalogue"});
}

TEST(ChainStages, PathThatLoopsThrows) {
    std::string text = replaced(chain_text(), ".COUT(out), .SUM(s7_0_sum)", ".COUT(n3), .SUM(s7_0_sum)");
    expect_mentions(stages_error(text), {"stage 7 (s7_0)", "loops back to net n3"});
}

TEST(ChainStages, LastStageDrivingThreeLoadsThrows) {
    std::string text = replaced(chain_text(), "  sky130_fd_sc_hd__inv_1 load_3 (.A(out), .Y(load_3_y));\n", "");
    expect_mentions(stages_error(text), {"stage 7 (s7_0)", "net out drives 3 input pins"});
}

TEST(ChainStages, LastStageDrivingFiveLoadsThrows) {
    std::string text = replaced(chain_text(), "wire load_0_y,", "wire load_4_y, load_0_y,");
    text = replaced(text, "  sky130_fd_sc_hd__inv_1 load_3 (.A(out), .Y(load_3_y));\n",
                    "  sky130_fd_sc_hd__inv_1 load_3 (.A(out), .Y(load_3_y));\n"
                    "  sky130_fd_sc_hd__inv_1 load_4 (.A(out), .Y(load_4_y));\n");
    expect_mentions(stages_error(text), {"stage 7 (s7_0)", "net out drives 5 input pins"});
}

// ======================================================================
// Cells against the library
// ======================================================================

TEST(ChainCells, SampleLibraryHoldsExactlyTheStages) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    auto stages = kw::chain_stages(netlist, kw_test::project_catalogue());
    kw::LibGroup library = sample_library();
    EXPECT_NO_THROW(kw::check_chain_cells(netlist, stages, library, chain_path));
}

TEST(ChainCells, LibraryWithoutANetlistCellThrowsNamingTheInstance) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    auto stages = kw::chain_stages(netlist, kw_test::project_catalogue());
    kw::LibGroup library = sample_library();
    auto &groups = library.groups;
    size_t before = groups.size();
    groups.erase(std::remove_if(groups.begin(), groups.end(),
                                [](const auto &group) {
                                    return group->type == "cell" && !group->args.empty() &&
                                           group->args.front() == "sky130_fd_sc_hd__xnor2_1";
                                }),
                 groups.end());
    ASSERT_EQ(groups.size(), before - 1);
    expect_mentions(error_of([&] { kw::check_chain_cells(netlist, stages, library, chain_path); }),
                    {chain_path + ":48:", "s6_0", "sky130_fd_sc_hd__xnor2_1", "missing"});
}

TEST(ChainCells, LibraryCellThatIsNoStageThrowsNamingTheCell) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    auto stages = kw::chain_stages(netlist, kw_test::project_catalogue());
    ASSERT_EQ(stages.size(), 7u);
    stages.erase(stages.begin() + 2);
    kw::LibGroup library = sample_library();
    expect_mentions(error_of([&] { kw::check_chain_cells(netlist, stages, library, chain_path); }),
                    {chain_path, "sky130_fd_sc_hd__buf_8", "not a stage"});
}

// a cell with no arc written on both edges is listed, not staged
TEST(ChainCells, ListedCellNeedNotBeAStage) {
    kw::Netlist netlist = kw::read_netlist(chain_text(), chain_path);
    auto stages = kw::chain_stages(netlist, kw_test::project_catalogue());
    stages.erase(stages.begin() + 2);
    kw::LibGroup library = sample_library();
    EXPECT_NO_THROW(kw::check_chain_cells(netlist, stages, library, chain_path, {"sky130_fd_sc_hd__buf_8"}));
    expect_mentions(error_of([&] {
                        kw::check_chain_cells(netlist, stages, library, chain_path, {"sky130_fd_sc_hd__inv_1"});
                    }),
                    {"sky130_fd_sc_hd__inv_1 is listed as no stage, but a stage holds it"});
}

TEST(ChainCells, CellWithoutAWholeArcIsFound) {
    const auto &catalogue = kw_test::project_catalogue();
    std::vector<kw::LeftOut> left_out = {{"buf_8", "A-X", "fall", "slew", 1.22, "unseen"}};
    EXPECT_EQ(kw::cells_without_whole_arc(catalogue, left_out), std::vector<std::string>{"buf_8"});
    left_out = {{"xnor2_1", "A-Y-B=0", "fall", "slew", 1.5, "unseen"}, {"xnor2_1", "A-Y-B=1", "rise", "slew", 1.5, "unseen"},
                {"xnor2_1", "B-Y-A=0", "fall", "slew", 1.5, "unseen"}};
    EXPECT_TRUE(kw::cells_without_whole_arc(catalogue, left_out).empty());
    left_out.push_back({"xnor2_1", "B-Y-A=1", "rise", "slew", 1.5, "unseen"});
    EXPECT_EQ(kw::cells_without_whole_arc(catalogue, left_out), std::vector<std::string>{"xnor2_1"});
}

// ======================================================================
// Input slew
// ======================================================================

TEST(ChainInputSlew, ReportRoundingGivesTheGridValue) {
    EXPECT_EQ(input_slew(0.053133, 0.053133), 0.0531329);
    EXPECT_EQ(input_slew(0.0531329 + 0.4e-6, 0.0531329 + 0.4e-6), 0.0531329);
    EXPECT_EQ(input_slew(0.0531329 - 0.4e-6, 0.0531329 - 0.4e-6), 0.0531329);
}

TEST(ChainInputSlew, JustPastTheRoundingThrows) {
    double past = 0.0531329 + 0.6e-6;
    expect_mentions(error_of([&] { input_slew(past, past); }), {"fo4.rise.path", "not a slew of the kit's grid"});
}

TEST(ChainInputSlew, RiseAndFallSlewsThatDifferThrow) {
    expect_mentions(error_of([&] { input_slew(0.053133, 0.122474); }), {"fo4.rise.path", "different transitions"});
}

TEST(ChainInputSlew, EmptyReportThrows) {
    kw::PathReport empty;
    expect_mentions(error_of([&] { kw::chain_input_slew(empty, report_at(0.053133, false), slew_grid(), "fo4.rise.path"); }),
                    {"fo4.rise.path"});
    expect_mentions(error_of([&] { kw::chain_input_slew(report_at(0.053133, true), empty, slew_grid(), "fo4.rise.path"); }),
                    {"fo4.rise.path"});
}

}  // namespace
