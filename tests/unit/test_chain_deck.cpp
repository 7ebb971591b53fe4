// ----------------------------------------------------------------------
// test_chain_deck.cpp    Chain deck, stop time and ngspice output
// ----------------------------------------------------------------------
#include "spice/bench.hpp"
#include "spice/measure.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "proofs/chain.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::occurrences;
using kw_test::replaced;
using kw_test::words_of;

// ======================================================================
// Helpers
// ======================================================================

// the first whole line that starts with head, without its newline
std::string line_starting(const std::string &text, const std::string &head) {
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.compare(0, head.size(), head) == 0) return line;
    ADD_FAILURE() << "no line starts with " << head;
    return head;
}

// text with everything from the first occurrence of first to the end of the next line starting
// with last cut out and replaced by insert
std::string cut(std::string text, const std::string &first, const std::string &last, const std::string &insert = "") {
    size_t from = text.find(first);
    size_t to = from == std::string::npos ? std::string::npos : text.find("\n" + last, from);
    size_t end = to == std::string::npos ? std::string::npos : text.find('\n', to + 1);
    EXPECT_NE(end, std::string::npos) << first << " to " << last;
    if (end == std::string::npos) return text;
    return text.substr(0, from) + insert + text.substr(end + 1);
}

// ======================================================================
// Deck inputs
// ======================================================================

// one port order as the kit writes it, one as Magic writes it
const std::string inverter_subckt = ".subckt sky130_fd_sc_hd__kwcase_inv A VGND VNB VPB VPWR Y\n"
                                    "M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                    "M1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                    ".ends\n";
const std::string gate_subckt = ".subckt sky130_fd_sc_hd__kwcase_gate VNB VPB VGND VPWR C A Y B\n"
                                "M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                "M1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                "M2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                ".ends\n";

const double deck_slew_ps = 50;

// in, an inverter, then a gate with B tied high and C tied low, to out
kw::ChainDeckInputs deck_inputs() {
    kw::ChainDeckInputs inputs;
    inputs.top = "kwcase_chain";
    inputs.subckts["sky130_fd_sc_hd__kwcase_inv"] = inverter_subckt;
    inputs.subckts["sky130_fd_sc_hd__kwcase_gate"] = gate_subckt;
    inputs.instances = {{"s1", "sky130_fd_sc_hd__kwcase_inv", {{"A", "in"}, {"Y", "n1"}}},
                        {"s2", "sky130_fd_sc_hd__kwcase_gate", {{"A", "n1"}, {"B", "vpwr"}, {"C", "vgnd"}, {"Y", "out"}}}};
    inputs.input = "in";
    inputs.stages = {{"s1", "in", "n1"}, {"s2", "n1", "out"}};

    inputs.condition.name = "tt";
    inputs.condition.section = "tt";
    inputs.condition.vdd = 1.8;
    inputs.condition.temp = 25;
    inputs.condition.reltol = 1e-3;
    inputs.condition.method = "gear";
    inputs.condition.steps = 1000;
    inputs.header = kw_test::tt_like_header();
    inputs.models = kw_test::case_file("models", "library.spice");
    inputs.template_dir = KW_SOURCE_DIR "/decks";
    inputs.slew_ps = deck_slew_ps;
    inputs.stop_ps = 2000;
    return inputs;
}

// deck text of one run, from its kwbegin echo to the next run or the closing echo
std::string run_block(const std::string &deck, int id) {
    const std::string mark = "echo \"kwbegin ";
    size_t at = deck.find(mark + std::to_string(id) + " ");
    EXPECT_NE(at, std::string::npos) << "no run " << id;
    if (at == std::string::npos) return "";
    size_t next = deck.find(mark, at + 1);
    size_t end = next == std::string::npos ? deck.find("echo \"kwdone") : next;
    return deck.substr(at, end - at);
}

// time and level words of the input ramp of a run, without the closing bracket
std::vector<std::string> ramp_words(const std::string &block) {
    const std::string head = "alter @vin[pwl] = [";
    size_t at = block.find(head);
    EXPECT_NE(at, std::string::npos) << block;
    if (at == std::string::npos) return {};
    auto words = words_of(line_starting(block.substr(at), head).substr(head.size()));
    EXPECT_FALSE(words.empty());
    EXPECT_EQ(words.back(), "]");
    if (!words.empty()) words.pop_back();
    return words;
}

// levels of the input ramp of a run, first and last
std::pair<double, double> ramp_levels(const std::string &block) {
    auto words = ramp_words(block);
    EXPECT_GE(words.size(), 4u);
    if (words.size() < 4) return {0, 0};
    return {std::atof(words[1].c_str()), std::atof(words.back().c_str())};
}

// ======================================================================
// ngspice output
// ======================================================================

const std::string output_source = "fo4_chain_tt.out";
const std::vector<std::string> chain_instances = {"s1_0", "s2_0", "s3_0", "s4_0", "s5_0", "s6_0", "s7_0"};

std::string fixture() { return kw::read_file(kw_test::case_file("fo4", "fo4_chain_tt.out")); }

kw::ChainRuns read_output(const std::string &text) {
    return kw::read_chain_output(text, output_source, chain_instances, 1.8, 1);
}

std::string output_error(const std::string &text) {
    return error_of([&] { read_output(text); });
}

double stage_sum(const kw::ChainMeasure &measure) {
    double sum = 0;
    for (const auto &stage : measure.stages) sum += stage.delay_ps;
    return sum;
}

// ======================================================================
// Deck
// ======================================================================

TEST(ChainDeck, InstancesFollowEachSubcircuitsPortOrder) {
    std::string deck = kw::chain_deck(deck_inputs());
    EXPECT_EQ(occurrences(deck, "\nXs1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__kwcase_inv\n"), 1u) << deck;
    EXPECT_EQ(occurrences(deck, "\nXs2 vgnd vpwr vgnd vpwr vgnd n1 out vpwr sky130_fd_sc_hd__kwcase_gate\n"), 1u) << deck;
}

// Magic may continue a long port list on a + line; the instance still takes every port in order.
TEST(ChainDeck, PortListContinuedOnASecondLine) {
    kw::ChainDeckInputs inputs = deck_inputs();
    inputs.subckts["sky130_fd_sc_hd__kwcase_gate"] = replaced(gate_subckt, "VPWR C A", "VPWR\n+ C A");
    std::string deck = kw::chain_deck(inputs);
    EXPECT_EQ(occurrences(deck, "\nXs2 vgnd vpwr vgnd vpwr vgnd n1 out vpwr sky130_fd_sc_hd__kwcase_gate\n"), 1u) << deck;
}

TEST(ChainDeck, SubcircuitsSuppliesAndHeader) {
    std::string deck = kw::chain_deck(deck_inputs());
    EXPECT_EQ(line_starting(deck, "* kornerwatch chain "), "* kornerwatch chain kwcase_chain at tt, input slew 50 ps");
    EXPECT_EQ(occurrences(deck, inverter_subckt), 1u);
    EXPECT_EQ(occurrences(deck, gate_subckt), 1u);
    EXPECT_EQ(line_starting(deck, "VDD "), "VDD vpwr 0 1.8");
    EXPECT_EQ(line_starting(deck, "VSS "), "VSS vgnd 0 0");
    EXPECT_EQ(line_starting(deck, "* models: "),
              "* models: section tt of " + kw_test::case_file("models", "library.spice") + " up to its FET models");
    EXPECT_EQ(line_starting(deck, ".include "),
              ".include \"" + kw_test::case_file("models", "") + "continuous/parameters_fet_tt.spice\"");
    EXPECT_EQ(line_starting(deck, "echo \"kwdone"), "echo \"kwdone 2 1.8 1\"");
}

TEST(ChainDeck, RisingRunThenFallingRun) {
    std::string deck = kw::chain_deck(deck_inputs());
    EXPECT_EQ(occurrences(deck, "echo \"kwbegin "), 2u);
    EXPECT_EQ(occurrences(deck, "echo \"kwbegin 1 2 rise\""), 1u);
    EXPECT_EQ(occurrences(deck, "echo \"kwbegin 2 end fall\""), 1u);
    EXPECT_LT(deck.find("kwbegin 1 2 rise"), deck.find("kwbegin 2 end fall"));

    auto rise = ramp_levels(run_block(deck, kw::chain_rise_run));
    auto fall = ramp_levels(run_block(deck, kw::chain_fall_run));
    EXPECT_DOUBLE_EQ(rise.first, 0);
    EXPECT_DOUBLE_EQ(rise.second, 1.8);
    EXPECT_DOUBLE_EQ(fall.first, 1.8);
    EXPECT_DOUBLE_EQ(fall.second, 0);
}

TEST(ChainDeck, RampSpansTheTableSlew) {
    std::string block = run_block(kw::chain_deck(deck_inputs()), kw::chain_rise_run);

    // 50 ps from 20 to 80 percent is a full ramp of 50 / 0.6 ps, starting at start_ps
    double ramp = deck_slew_ps / 0.6;
    auto words = ramp_words(block);
    ASSERT_EQ(words.size(), 6u);
    EXPECT_NEAR(std::atof(words[2].c_str()), kw::start_ps, 1e-3);
    EXPECT_NEAR(std::atof(words[4].c_str()), kw::start_ps + ramp, 1e-3);
}

TEST(ChainDeck, OneStageMarkerForEachStageInEachRun) {
    std::string deck = kw::chain_deck(deck_inputs());
    for (int id : {kw::chain_rise_run, kw::chain_fall_run}) {
        SCOPED_TRACE("run " + std::to_string(id));
        std::string block = run_block(deck, id);
        EXPECT_EQ(occurrences(block, "echo \"kwstage "), 2u);
        EXPECT_EQ(occurrences(block, "echo \"kwstage 1 s1\""), 1u);
        EXPECT_EQ(occurrences(block, "echo \"kwstage 2 s2\""), 1u);
        EXPECT_LT(block.find("kwstage 1 s1"), block.find("kwstage 2 s2"));
        EXPECT_EQ(occurrences(block, "meas tran kw_d_2 trig v(n1) val=0.9 cross=1 targ v(out) val=0.9 cross=1"), 1u)
            << block;
        EXPECT_EQ(occurrences(block, "meas tran kw_d trig v(in) val=0.9 cross=1 targ v(out) val=0.9 cross=1"), 1u)
            << block;
    }
}

TEST(ChainDeck, SignalPortWithoutANodeThrows) {
    auto inputs = deck_inputs();
    inputs.instances[1].nodes.erase("C");
    expect_mentions(error_of([&] { kw::chain_deck(inputs); }), {"instance s2", "port C", "no node"});
}

TEST(ChainDeck, NodeOnAPinTheSubcircuitLacksThrows) {
    auto inputs = deck_inputs();
    inputs.instances[1].nodes["D"] = "vgnd";
    expect_mentions(error_of([&] { kw::chain_deck(inputs); }), {"instance s2", "no port D"});
}

TEST(ChainDeck, CellWithoutASubcircuitThrows) {
    auto inputs = deck_inputs();
    inputs.instances[0].cell = "sky130_fd_sc_hd__kwcase_missing";
    expect_mentions(error_of([&] { kw::chain_deck(inputs); }), {"instance s1", "sky130_fd_sc_hd__kwcase_missing"});
}

TEST(ChainDeck, UnequalDelayThresholdsThrow) {
    auto rise = deck_inputs();
    rise.header.input_threshold_rise = 30;
    expect_mentions(error_of([&] { kw::chain_deck(rise); }), {"thresholds"});

    auto fall = deck_inputs();
    fall.header.output_threshold_fall = 40;
    fall.header.output_threshold_rise = 40;
    expect_mentions(error_of([&] { kw::chain_deck(fall); }), {"thresholds"});
}

TEST(ChainDeck, StopTimeByHand) {
    // 20 + 100 + 100, then 4 * 6 * (4 * 7 + 5) and 4 * 10 * (1 * 7 + 5)
    EXPECT_NEAR(kw::chain_stop_ps(100, {{6, 4}, {10, 1}}), 220 + 792 + 480, 1e-9);
}

TEST(ChainDeck, StopTimeRefusesZeroPriorOrFanout) {
    expect_mentions(error_of([] { kw::chain_stop_ps(100, {{6, 4}, {0, 4}}); }), {"prior"});
    expect_mentions(error_of([] { kw::chain_stop_ps(100, {{6, 0}}); }), {"fanout"});
}

// ======================================================================
// Output
// ======================================================================

TEST(ChainOutput, PathDelaysOfBothRuns) {
    auto runs = read_output(fixture());
    EXPECT_NEAR(runs.rise.path_ps, 1136.68, 0.01);
    EXPECT_NEAR(runs.fall.path_ps, 1864.83, 0.01);
    EXPECT_EQ(runs.rise.stages.size(), 7u);
    EXPECT_EQ(runs.fall.stages.size(), 7u);
}

TEST(ChainOutput, FirstStageOfTheRisingRun) {
    auto runs = read_output(fixture());
    ASSERT_FALSE(runs.rise.stages.empty());
    const auto &stage = runs.rise.stages.front();
    EXPECT_NEAR(stage.delay_ps, 66.5823, 1e-4);
    EXPECT_NEAR(stage.out_slew_ps, 69.5997, 1e-4);
    EXPECT_FALSE(stage.output_rise);
}

TEST(ChainOutput, StageDelaysAddUpToThePath) {
    auto runs = read_output(fixture());
    EXPECT_NEAR(stage_sum(runs.rise), runs.rise.path_ps, 0.1);
    EXPECT_NEAR(stage_sum(runs.fall), runs.fall.path_ps, 0.1);
}

TEST(ChainOutput, FirstStageDelayMatchesItsMeasureLine) {
    std::string text = fixture();
    auto words = words_of(line_starting(text, "kw_d_1 "));
    ASSERT_EQ(words.size(), 7u);
    ASSERT_EQ(words[1], "=");
    double measured_ps = std::atof(words[2].c_str()) * 1e12;
    EXPECT_NEAR(read_output(text).rise.stages.front().delay_ps, measured_ps, 1e-3);
}

TEST(ChainOutput, OutputEdgesFollowTheStageSense) {
    std::string netlist_path = kw_test::case_file("fo4", "chain.v");
    auto stages = kw::chain_stages(kw::read_netlist(kw::read_file(netlist_path), netlist_path),
                                   kw_test::project_catalogue());
    auto runs = read_output(fixture());
    ASSERT_EQ(stages.size(), runs.rise.stages.size());
    for (bool input_rise : {true, false}) {
        const auto &measure = input_rise ? runs.rise : runs.fall;
        bool edge = input_rise;
        for (size_t k = 0; k < stages.size(); ++k) {
            edge = edge == stages[k].arc.positive;
            EXPECT_EQ(measure.stages[k].output_rise, edge) << "stage " << k + 1 << ", input rise " << input_rise;
        }
    }
}

TEST(ChainOutput, GarbledStageValueThrows) {
    std::string text = replaced(fixture(), " 9.7694E-11 ", " 9.7694E-1q ");
    expect_mentions(output_error(text), {output_source, "run 1", "stage 3 (s3_0)", "9.7694E-1q"});
}

TEST(ChainOutput, FailedMeasureNamesItsStage) {
    std::string text = fixture();
    text = replaced(text, line_starting(text, "kw_d_4 "),
                    " meas tran kw_d_4 trig v(n3) val=0.9 cross=1 targ v(n4) val=0.9 cross=1 failed!");
    expect_mentions(output_error(text), {output_source, "run 1", "stage 4 (s4_0)", "ngspice says 'meas tran kw_d_4",
                                         "failed!'"});
}

TEST(ChainOutput, MissingChainLineThrows) {
    std::string text = fixture();
    text = replaced(text, line_starting(text, "kwchain 1 ") + "\n", "");
    expect_mentions(output_error(text), {output_source, "run 1", "no result"});
}

TEST(ChainOutput, UnsettledRunThrows) {
    std::string text = cut(fixture(), "kwstage 1 s1_0", "kwchain 1 ", "kwunsettled 1 0.93\n");
    ASSERT_EQ(text.find("kwchain 1 "), std::string::npos);
    expect_mentions(output_error(text), {output_source, "run 1", "did not settle"});
}

TEST(ChainOutput, StageOutOfOrderThrows) {
    std::string text = replaced(fixture(), "kwstage 2 s2_0", "kwstage 3 s2_0");
    expect_mentions(output_error(text), {output_source, "run 1", "kwstage 3 s2_0"});
}

TEST(ChainOutput, WrongInstanceInAStageLineThrows) {
    std::string text = replaced(fixture(), "kwstage 5 s5_0", "kwstage 5 s5_1");
    expect_mentions(output_error(text), {output_source, "run 1", "kwstage 5 s5_1"});
}

TEST(ChainOutput, MissingClosingLineThrows) {
    std::string text = replaced(fixture(), "kwdone 2 1.8 1\n", "");
    expect_mentions(output_error(text), {output_source, "kwdone"});
}

TEST(ChainOutput, SupplyOtherThanTheConditionsThrows) {
    std::string text = replaced(fixture(), "kwdone 2 1.8 1", "kwdone 2 1.62 1");
    expect_mentions(output_error(text), {output_source, "VDD", "1.62"});
}

TEST(ChainOutput, OutputThatDidNotSwitchThrows) {
    std::string text = replaced(fixture(), " 1.8 3.16367E-07 ", " 1.8 1.79998 ");
    expect_mentions(output_error(text), {output_source, "run 1", "stage 1 (s1_0)", "did not switch"});
}

TEST(ChainOutput, MissingRunThrows) {
    std::string text = cut(fixture(), "kwbegin 2 end fall", "kwchain 2 ");
    ASSERT_EQ(text.find("kwbegin 2 "), std::string::npos);
    expect_mentions(output_error(text), {output_source, "1 runs in the output, 2 planned"});
}

}  // namespace
