// ----------------------------------------------------------------------
// test_measure.cpp    Unit tests of the ngspice output readers
// ----------------------------------------------------------------------
#include "spice/measure.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>
#include "support.hpp"

using kw::Arc;
using kw::BenchPoint;

namespace {

// ======================================================================
// Helpers
// ======================================================================

const std::string source = "nand3_2/delay_0.out";
const double vdd = 1.8;

using kw_test::error_of;
using kw_test::expect_mentions;

Arc nand3_arc(const std::string &related)
{
    Arc arc;
    arc.cell = "nand3_2";
    arc.related = related;
    arc.output = "Y";
    for (const char *pin : {"A", "B", "C"})
        if (pin != related) arc.side.emplace_back(pin, true);
    return arc;
}

// points 0 and 2 have a rising input, 1 and 3 a falling one
std::vector<BenchPoint> four_points()
{
    std::vector<BenchPoint> out;
    for (int id = 0; id < 4; ++id) {
        BenchPoint point;
        point.id = id;
        point.arc = nand3_arc(id < 2 ? "A" : "B");
        point.input_rise = id % 2 == 0;
        point.slew_ps = 50;
        point.load_ff = 4;
        out.push_back(point);
    }
    return out;
}

// ngspice batch output of a bench, point by point; a block is replaced whole to break one point
struct Output {
    std::map<int, std::string> blocks;
    std::string closing = "kwdone 4 1.8 0\n";

    std::string text() const
    {
        std::string out = "\nNote: Compatibility modes selected: hs a\n\n"
                          "Circuit: * kornerwatch delay bench of sky130_fd_sc_hd__nand3_2 at tt\n\n";
        for (const auto &[id, block] : blocks) out += block;
        return out + closing;
    }
};

const char *const transient_lines = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
                                    "Initial Transient Solution\n"
                                    "--------------------------\n\n"
                                    "Node                                   Voltage\n"
                                    "----                                   -------\n"
                                    "y                                          1.8\n"
                                    "vpwr                                       1.8\n\n"
                                    "No. of Data Rows : 1013\n";

// opening line of a point; the four points of a case follow one another, rising inputs at even ids
std::string begin_line(int id, const std::string &next = "")
{
    std::string follower = !next.empty() ? next : id < 3 ? std::to_string(id + 1) : "end";
    return "kwbegin " + std::to_string(id) + " " + follower + (id % 2 == 0 ? " rise" : " fall") + "\n";
}

std::string delay_block(int id, const std::string &result)
{
    return begin_line(id) + transient_lines +
           "kw_d                =  3.300000e-10 targ=  3.522000e-10 trig=  2.220000e-11\n"
           "kw_s                = -1.200000e-10 targ=  3.016000e-10 trig=  4.216000e-10\n" +
           result + "\n";
}

std::string point_line(int id, const std::string &delay, const std::string &slew, const std::string &start,
                       const std::string &end)
{
    return "kwpoint " + std::to_string(id) + " " + delay + " " + slew + " " + start + " " + end;
}

// outputs fall at points 0 and 2 and rise at points 1 and 3
Output whole_delay()
{
    Output out;
    out.blocks[0] = delay_block(0, point_line(0, "3.300000e-10", "-1.200000e-10", "1.800000e+00", "4.213000e-05"));
    out.blocks[1] = delay_block(1, point_line(1, "2.750000e-10", "9.000000e-11", "2.100000e-06", "1.799980e+00"));
    out.blocks[2] = delay_block(2, point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    out.blocks[3] = delay_block(3, point_line(3, "5.200000e-11", "6.600000e-11", "0.000000e+00", "1.800000e+00"));
    return out;
}

std::string charge_block(int id, const std::string &charge, const std::string &next = "")
{
    return begin_line(id, next) + transient_lines + "kw_q                =  " + charge +
           " from=  2.000000e-11 to=  1.033333e-10\n" + "kwcharge " + std::to_string(id) + " " + charge + "\n";
}

// a block whose only line after the transient run is its result line
std::string result_block(int id, const std::string &result)
{
    return begin_line(id) + transient_lines + result + "\n";
}

// a rising input draws a negative charge from its source
Output whole_charge()
{
    Output out;
    out.blocks[0] = charge_block(0, "-3.600000e-15");
    out.blocks[1] = charge_block(1, "4.500000e-15");
    out.blocks[2] = charge_block(2, "-2.700000e-15");
    out.blocks[3] = charge_block(3, "2.700000e-15");
    return out;
}

std::string read_delay_error(const Output &output, double derate = 1)
{
    return error_of([&] { kw::read_delay_output(output.text(), source, four_points(), vdd, derate); });
}

std::string read_charge_error(const Output &output)
{
    return error_of([&] { kw::read_charge_output(output.text(), source, four_points(), vdd); });
}

// ======================================================================
// Delay output
// ======================================================================

TEST(DelayOutput, WholeOutputAtDerateOne)
{
    auto measured = kw::read_delay_output(whole_delay().text(), source, four_points(), vdd, 1);
    ASSERT_EQ(measured.size(), 4u);
    EXPECT_NEAR(measured.at(0).delay_ps, 330, 1e-9);
    EXPECT_NEAR(measured.at(1).delay_ps, 275, 1e-9);
    EXPECT_NEAR(measured.at(2).delay_ps, 41, 1e-9);
    EXPECT_NEAR(measured.at(3).delay_ps, 52, 1e-9);
    EXPECT_NEAR(measured.at(0).out_slew_ps, 120, 1e-9);
    EXPECT_NEAR(measured.at(1).out_slew_ps, 90, 1e-9);
    EXPECT_NEAR(measured.at(2).out_slew_ps, 30, 1e-9);
    EXPECT_NEAR(measured.at(3).out_slew_ps, 66, 1e-9);
}

TEST(DelayOutput, SlewOverDerate)
{
    auto measured = kw::read_delay_output(whole_delay().text(), source, four_points(), vdd, 0.6);
    EXPECT_NEAR(measured.at(0).out_slew_ps, 200, 1e-9);
    EXPECT_NEAR(measured.at(1).out_slew_ps, 150, 1e-9);
    EXPECT_NEAR(measured.at(2).out_slew_ps, 50, 1e-9);
    EXPECT_NEAR(measured.at(3).out_slew_ps, 110, 1e-9);
    EXPECT_NEAR(measured.at(0).delay_ps, 330, 1e-9);
}

TEST(DelayOutput, OutputEdgeFromFirstAndLastLevel)
{
    auto measured = kw::read_delay_output(whole_delay().text(), source, four_points(), vdd, 1);
    EXPECT_FALSE(measured.at(0).output_rise);
    EXPECT_TRUE(measured.at(1).output_rise);
    EXPECT_FALSE(measured.at(2).output_rise);
    EXPECT_TRUE(measured.at(3).output_rise);
}

// the derate belongs to the library, so the error names the output and not a point
TEST(DelayOutput, ZeroDerateThrows)
{
    expect_mentions(read_delay_error(whole_delay(), 0), {source, "derate"});
    auto measured = kw::read_delay_output(whole_delay().text(), source, four_points(), vdd, 1e-3);
    EXPECT_NEAR(measured.at(0).out_slew_ps, 120e3, 1e-6);
}

TEST(DelayOutput, UnsettledPointThrows)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, "kwunsettled 2 9.500000e-01");
    expect_mentions(read_delay_error(output), {source, "point 2", "settle"});
}

TEST(DelayOutput, FailedMeasureThrows)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, "Error: &kw_d: no such variable.\n" +
                                          point_line(2, "", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(read_delay_error(output), {source, "point 2"});
}

// ngspice writes its errors to stderr, so the output may hold only the short line
TEST(DelayOutput, MissingValueThrows)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, point_line(2, "", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(read_delay_error(output), {source, "point 2", "values"});

    output.blocks[2] = delay_block(2, point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.0e-05 7"));
    expect_mentions(read_delay_error(output), {source, "point 2", "values"});
}

TEST(DelayOutput, GarbledValueThrows)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, point_line(2, "4.100000e-11", "-3.0x0e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(read_delay_error(output), {source, "point 2", "-3.0x0e-11"});

    output.blocks[2] = delay_block(2, point_line(2, "$&kw_d", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(read_delay_error(output), {source, "point 2", "$&kw_d"});

    output.blocks[2] = delay_block(2, point_line(2, "nan", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(read_delay_error(output), {source, "point 2", "nan"});
}

TEST(DelayOutput, PointReportedTwiceThrows)
{
    Output output = whole_delay();
    output.blocks[2] += point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    expect_mentions(read_delay_error(output), {source, "point 2", "twice"});

    output = whole_delay();
    output.blocks[2] += output.blocks[2];
    expect_mentions(read_delay_error(output), {source, "point 2", "twice"});
}

TEST(DelayOutput, MissingPointThrows)
{
    Output output = whole_delay();
    output.blocks.erase(2);
    expect_mentions(read_delay_error(output), {source, "point 2", "no result"});

    output = whole_delay();
    output.blocks[2] = begin_line(2) + std::string(transient_lines);
    expect_mentions(read_delay_error(output), {source, "point 2", "no result"});
}

TEST(DelayOutput, PointInsideAnotherBlockThrows)
{
    Output output = whole_delay();
    output.blocks[1] += point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    output.blocks.erase(2);
    expect_mentions(read_delay_error(output), {source, "point 2", "inside point 1"});
}

TEST(DelayOutput, OutputThatDidNotSwitchThrows)
{
    // a falling output, half of VDD being 0.9 V
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, point_line(2, "4.1e-11", "-3.0e-11", "1.8", "0.9001"));
    expect_mentions(read_delay_error(output), {source, "point 2", "switch"});

    output.blocks[2] = delay_block(2, point_line(2, "4.1e-11", "-3.0e-11", "1.8", "0.8999"));
    auto measured = kw::read_delay_output(output.text(), source, four_points(), vdd, 1);
    EXPECT_FALSE(measured.at(2).output_rise);

    // a rising output
    output = whole_delay();
    output.blocks[3] = delay_block(3, point_line(3, "5.2e-11", "6.6e-11", "0", "0.8999"));
    expect_mentions(read_delay_error(output), {source, "point 3", "switch"});

    output.blocks[3] = delay_block(3, point_line(3, "5.2e-11", "6.6e-11", "0", "0.9001"));
    measured = kw::read_delay_output(output.text(), source, four_points(), vdd, 1);
    EXPECT_TRUE(measured.at(3).output_rise);
}

// a deck run at another supply than its condition's must not be read as that condition
TEST(DelayOutput, DeckAtAnotherSupplyThrows)
{
    Output output = whole_delay();
    output.closing = "kwdone 4 1.62 0\n";
    expect_mentions(read_delay_error(output), {source, "VDD 1.62"});
    expect_mentions(error_of([&] { kw::read_charge_output(output.text(), source, four_points(), vdd); }),
                    {source, "VDD 1.62"});
}

TEST(DelayOutput, MissingClosingLineThrows)
{
    Output output = whole_delay();
    output.closing = "";
    expect_mentions(read_delay_error(output), {source, "kwdone"});
}

TEST(DelayOutput, ClosingCountThatDiffersThrows)
{
    Output output = whole_delay();
    output.closing = "kwdone 3 1.8 0\n";
    expect_mentions(read_delay_error(output), {source, "counts 3"});

    output.closing = "kwdone 5 1.8 0\n";
    expect_mentions(read_delay_error(output), {source, "counts 5"});
}

TEST(DelayOutput, GarbledMarkerLineThrows)
{
    Output output = whole_delay();
    output.blocks[2].replace(0, 9, "kwbegin two");
    expect_mentions(read_delay_error(output), {source, "kwbegin two"});
}

// ======================================================================
// Charge output
// ======================================================================

TEST(ChargeOutput, WholeOutputInFemtofarads)
{
    auto measured = kw::read_charge_output(whole_charge().text(), source, four_points(), vdd);
    ASSERT_EQ(measured.size(), 4u);
    EXPECT_NEAR(measured.at(0), 2.0, 1e-9);
    EXPECT_NEAR(measured.at(1), 2.5, 1e-9);
    EXPECT_NEAR(measured.at(2), 1.5, 1e-9);
    EXPECT_NEAR(measured.at(3), 1.5, 1e-9);
}

// -3.6e-15 C / 1.8 V = 2.0e-15 F
TEST(ChargeOutput, HandComputedCapacitance)
{
    Output output;
    output.blocks[0] = charge_block(0, "-3.6e-15", "end");
    output.closing = "kwdone 1 1.8 0\n";
    auto measured = kw::read_charge_output(output.text(), source, {four_points()[0]}, 1.8);
    ASSERT_EQ(measured.count(0), 1u);
    EXPECT_NEAR(measured.at(0), 2.0, 1e-9);
}

TEST(ChargeOutput, PositiveChargeOnRisingInputThrows)
{
    Output output = whole_charge();
    output.blocks[0] = charge_block(0, "3.600000e-15");
    expect_mentions(read_charge_error(output), {source, "point 0", "sign"});

    output.blocks[0] = charge_block(0, "0");
    expect_mentions(read_charge_error(output), {source, "point 0", "sign"});

    output.blocks[0] = charge_block(0, "-1e-21");
    EXPECT_GT(kw::read_charge_output(output.text(), source, four_points(), vdd).at(0), 0);
}

TEST(ChargeOutput, NegativeChargeOnFallingInputThrows)
{
    Output output = whole_charge();
    output.blocks[1] = charge_block(1, "-4.500000e-15");
    expect_mentions(read_charge_error(output), {source, "point 1", "sign"});

    output.blocks[1] = charge_block(1, "0");
    expect_mentions(read_charge_error(output), {source, "point 1", "sign"});

    output.blocks[1] = charge_block(1, "1e-21");
    EXPECT_GT(kw::read_charge_output(output.text(), source, four_points(), vdd).at(1), 0);
}

TEST(ChargeOutput, BrokenPointsThrow)
{
    Output output = whole_charge();
    output.blocks[2] = result_block(2, "kwcharge 2");
    expect_mentions(read_charge_error(output), {source, "point 2", "values"});

    output.blocks[2] = result_block(2, "kwcharge 2 -2.7e-1S");
    expect_mentions(read_charge_error(output), {source, "point 2", "unreadable value '-2.7e-1S'"});

    output = whole_charge();
    output.blocks[2] = begin_line(2) + "Error: &kw_q: no such variable.\nkwcharge 2\n";
    expect_mentions(read_charge_error(output), {source, "point 2"});

    output = whole_charge();
    output.blocks.erase(2);
    expect_mentions(read_charge_error(output), {source, "point 2", "no result"});

    output = whole_charge();
    output.blocks[2] += "kwcharge 2 -2.700000e-15\n";
    expect_mentions(read_charge_error(output), {source, "point 2", "twice"});
}

TEST(ChargeOutput, ClosingLineChecked)
{
    Output output = whole_charge();
    output.closing = "";
    expect_mentions(read_charge_error(output), {source, "kwdone"});

    output.closing = "kwdone 3 1.8 0\n";
    expect_mentions(read_charge_error(output), {source, "counts 3"});
}

// ======================================================================
// Line forms
// ======================================================================

const std::string failed_measure = " meas tran kw_d trig v(a) val=0.9 cross=1 targ v(y) val=5 cross=1 failed!";

// point 2 with extra lines between its transient run and its result
Output delay_with(const std::string &lines)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2) + transient_lines + lines +
                       point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    return output;
}

TEST(LineForms, FailedMeasureNamesThePoint)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2) + transient_lines + failed_measure + "\n\n" +
                       "kw_s                = -3.000000e-11 targ=  3.016000e-10 trig=  3.316000e-10\n" +
                       point_line(2, "", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    expect_mentions(read_delay_error(output), {source, "point 2", "ngspice says '" + failed_measure.substr(1) + "'"});
}

TEST(LineForms, ErrorLinesNameThePoint)
{
    const std::vector<std::string> lines = {
        "doAnalyses: TRAN:  Timestep too small; time = 1.02e-09, timestep = 1.25e-24: trouble with node \"y\"",
        "tran simulation(s) aborted",
        "Error: measure  kw_d  trig(TARG) : out of interval",
        "Error: &kw_d: no such variable.",
        "Error: no such device or model name cl_z",
        "Error: RHS \"v(zz)[0]\" invalid",
        "Warning from checkvalid: vector zz is not available or has zero length.",
        "Warning: singular matrix:  check node a",
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
        "Error on line 4 or its substitute:",
        "ERROR: fatal error in ngspice, exit(1)",
    };
    for (const std::string &line : lines) {
        SCOPED_TRACE(line);
        expect_mentions(read_delay_error(delay_with(line + "\n")), {source, "point 2", "ngspice says '" + line + "'"});
        expect_mentions(kw::output_problem(delay_with(line + "\n").text()), {"point 2", line});
    }
}

TEST(LineForms, HarmlessLinesPass)
{
    const std::string lines = "Using SPARSE 1.3 as Direct Linear Solver\n"
                              " Reference value :  1.26667e-10\r Reference value :  2.69863e-10\r\n"
                              "Note: Starting dynamic gmin stepping\n"
                              "Note: Transient op started\n"
                              "Note: Transient op finished successfully\n"
                              "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                              "Total analysis time (seconds) = 0.0196758\n"
                              "\n";
    auto measured = kw::read_delay_output(delay_with(lines).text(), source, four_points(), vdd, 1);
    EXPECT_NEAR(measured.at(2).delay_ps, 41, 1e-9);
    EXPECT_EQ(kw::output_problem(delay_with(lines).text()), "");
}

TEST(LineForms, UnknownLinesNameThePoint)
{
    const std::vector<std::string> lines = {
        "Segmentation fault",
        "kw_d 4.100000e-11",
        "kw_r                =  0.00000e+00 from=  nan to=  1.00000e-09",
        "No. of Data Rows : many",
        "y                                          1.8",
        "Simulation interrupted due to error!",
    };
    for (const std::string &line : lines) {
        SCOPED_TRACE(line);
        expect_mentions(read_delay_error(delay_with(line + "\n")), {source, "point 2", "unknown line '" + line + "'"});
        expect_mentions(kw::output_problem(delay_with(line + "\n").text()), {"point 2", "unknown line"});
    }
}

// a node row stands only inside the operating point table
TEST(LineForms, NodeRowsBelongToTheTable)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2) + transient_lines + "a                                          1.8\n" +
                       point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    expect_mentions(read_delay_error(output),
                    {source, "point 2", "unknown line 'a                                          1.8'"});
}

// "rror" and "failed" inside a node name are no error
TEST(LineForms, ErrorWordsInsideKnownFormsPass)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2) + "Initial Transient Solution\n--------------------------\n\n"
                       "Node                                   Voltage\n"
                       "----                                   -------\n"
                       "mirror                                     1.8\n"
                       "failed_net                                   0\n"
                       "vin_mirror#branch                            0\n\n" +
                       point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    EXPECT_EQ(kw::output_problem(output.text()), "");
}

// ======================================================================
// Real ngspice outputs
// ======================================================================

std::string ngspice_case(const std::string &name)
{
    std::ifstream file(std::string(KW_SOURCE_DIR) + "/tests/cases/ngspice/" + name, std::ios::binary);
    EXPECT_TRUE(file.good()) << name;
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// the first points of the inv_1 decks, A to Y
std::vector<BenchPoint> inv_points(const std::vector<bool> &rises)
{
    std::vector<BenchPoint> out;
    for (size_t id = 0; id < rises.size(); ++id) {
        BenchPoint point;
        point.id = int(id);
        point.arc.cell = "inv_1";
        point.arc.related = "A";
        point.arc.output = "Y";
        point.input_rise = rises[id];
        out.push_back(point);
    }
    return out;
}

TEST(RealOutput, DelayReadsCleanly)
{
    std::string text = ngspice_case("inv_1_delay_two_points.out");
    auto measured = kw::read_delay_output(text, "inv_1_delay_two_points.out", inv_points({true, true}), 1.8, 1);
    EXPECT_NEAR(measured.at(0).delay_ps, 10.2671, 1e-9);
    EXPECT_NEAR(measured.at(1).out_slew_ps, 11.5722, 1e-9);
    EXPECT_FALSE(measured.at(1).output_rise);
    EXPECT_EQ(kw::output_problem(text), "");
}

TEST(RealOutput, ChargeReadsCleanly)
{
    std::string text = ngspice_case("inv_1_charge.out");
    auto measured = kw::read_charge_output(text, "inv_1_charge.out", inv_points({true, false}), 1.8);
    EXPECT_NEAR(measured.at(0), 3.55384 / 1.8, 1e-9);
    EXPECT_NEAR(measured.at(1), 3.21008 / 1.8, 1e-9);
    EXPECT_EQ(kw::output_problem(text), "");
}

// inv_1's charge deck shared by the six conditions of the tt section, vdd_1v62 first (ids from 0)
// and temp_m40 third (ids from 200000). The values equal those of each condition's own deck,
// 2.000259 and 2.001094 fF for the rising input.
TEST(RealOutput, SharedChargeDeckReadsOneConditionsPoints)
{
    std::string text = ngspice_case("inv_1_charge_shared.out");
    kw::SharedDeck shared{1.62, 12};
    auto first = kw::read_charge_output(text, "shared.out", inv_points({true, false}), 1.62, &shared);
    EXPECT_NEAR(first.at(0), 2.000259259, 1e-8);

    auto third = inv_points({true, false});
    for (auto &point : third) point.id += 200000;
    auto measured = kw::read_charge_output(text, "shared.out", third, 1.8, &shared);
    EXPECT_NEAR(measured.at(200000), 2.001094444, 1e-8);
    EXPECT_NEAR(measured.at(200001), 2.001122222, 1e-8);
    EXPECT_EQ(kw::output_problem(text), "");

    // read as a deck of its own, or with the wrong count or supply, the output is refused
    expect_mentions(error_of([&] { kw::read_charge_output(text, "shared.out", inv_points({true, false}), 1.62); }),
                    {"shared.out", "12 points in the output, 2 planned"});
    expect_mentions(error_of([&] { kw::read_charge_output(text, "shared.out", third, 1.8); }),
                    {"shared.out", "ran at VDD 1.62"});
    kw::SharedDeck short_count{1.62, 11};
    expect_mentions(error_of([&] { kw::read_charge_output(text, "shared.out", third, 1.8, &short_count); }),
                    {"12 points in the output, 11 planned"});
    kw::SharedDeck other_supply{1.8, 12};
    expect_mentions(error_of([&] { kw::read_charge_output(text, "shared.out", third, 1.8, &other_supply); }),
                    {"shared deck's header"});
}

TEST(RealOutput, FailedMeasureNamesThePoint)
{
    std::string text = ngspice_case("inv_1_delay_failed_measure.out");
    expect_mentions(
        error_of([&] { kw::read_delay_output(text, "failed.out", inv_points({true, true}), 1.8, 1); }),
        {"failed.out: point 0", "ngspice says 'meas tran kw_d", "failed!'"});
    expect_mentions(kw::output_problem(text), {"point 0", "failed!"});
}

// ======================================================================
// Output problem
// ======================================================================

TEST(OutputProblem, WholeOutputsHaveNone)
{
    EXPECT_EQ(kw::output_problem(whole_delay().text()), "");
    EXPECT_EQ(kw::output_problem(whole_charge().text()), "");
}

TEST(OutputProblem, UnsettledPoint)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, "kwunsettled 2 9.500000e-01");
    expect_mentions(kw::output_problem(output.text()), {"point 2", "settle"});
}

TEST(OutputProblem, FailedMeasure)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, "Error: &kw_d: no such variable.\n" +
                                          point_line(2, "", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(kw::output_problem(output.text()), {"point 2"});

    output.blocks[2] = delay_block(2, point_line(2, "", "-3.000000e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(kw::output_problem(output.text()), {"point 2", "values"});
}

TEST(OutputProblem, GarbledValue)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, point_line(2, "4.100000e-11", "-3.0x0e-11", "1.800000e+00", "1.000000e-05"));
    expect_mentions(kw::output_problem(output.text()), {"point 2", "-3.0x0e-11"});
}

TEST(OutputProblem, PointReportedTwice)
{
    Output output = whole_delay();
    output.blocks[2] += output.blocks[2];
    expect_mentions(kw::output_problem(output.text()), {"point 2", "twice"});
}

TEST(OutputProblem, PointWithoutResult)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2) + std::string(transient_lines);
    expect_mentions(kw::output_problem(output.text()), {"point 2", "no result"});

    output.blocks[2] = begin_line(2);
    expect_mentions(kw::output_problem(output.text()), {"point 2", "no result"});
}

// A missing block alone leaves one point too few for the closing count.
// the chain of points is whole, so only the closing count shows the loss
TEST(OutputProblem, MissingPointIsCounted)
{
    Output output = whole_delay();
    output.blocks.erase(3);
    output.blocks[2] = begin_line(2, "end") + output.blocks[2].substr(output.blocks[2].find('\n') + 1);
    expect_mentions(kw::output_problem(output.text()), {"closing line counts 4", "3 began"});
}

TEST(OutputProblem, MissingPointIsNamed)
{
    Output output = whole_delay();
    output.blocks.erase(2);
    expect_mentions(kw::output_problem(output.text()), {"point 2"});
}

TEST(OutputProblem, BareBlockIsNotHiddenByAnExtraPoint)
{
    Output output = whole_delay();
    output.blocks[2] = begin_line(2);
    output.blocks[7] = delay_block(7, point_line(7, "4.1e-11", "-3.0e-11", "1.8", "1.0e-05"));
    EXPECT_NE(kw::output_problem(output.text()), "");
}

TEST(OutputProblem, PointInsideAnotherBlock)
{
    Output output = whole_delay();
    output.blocks[1] += point_line(2, "4.100000e-11", "-3.000000e-11", "1.800000e+00", "1.000000e-05") + "\n";
    output.blocks.erase(2);
    expect_mentions(kw::output_problem(output.text()), {"point 2", "inside point 1"});
}

TEST(OutputProblem, OutputThatDidNotSwitch)
{
    Output output = whole_delay();
    output.blocks[2] = delay_block(2, point_line(2, "4.1e-11", "-3.0e-11", "1.8", "0.9001"));
    expect_mentions(kw::output_problem(output.text()), {"point 2"});
}

TEST(OutputProblem, ClosingLine)
{
    Output output = whole_delay();
    output.closing = "";
    expect_mentions(kw::output_problem(output.text()), {"kwdone"});

    output.closing = "kwdone 3 1.8 0\n";
    expect_mentions(kw::output_problem(output.text()), {"counts 3", "4 began"});

    output.closing = "kwdone 5 1.8 0\n";
    expect_mentions(kw::output_problem(output.text()), {"counts 5", "4 began"});
}

TEST(OutputProblem, BrokenChargeOutput)
{
    Output output = whole_charge();
    output.blocks[2] = result_block(2, "kwcharge 2");
    expect_mentions(kw::output_problem(output.text()), {"point 2", "values"});

    output.blocks[2] = result_block(2, "kwcharge 2 -2.7e-1S");
    expect_mentions(kw::output_problem(output.text()), {"point 2", "unreadable value '-2.7e-1S'"});

    output = whole_charge();
    output.blocks[2] += "kwcharge 2 -2.700000e-15\n";
    expect_mentions(kw::output_problem(output.text()), {"point 2", "twice"});

    output = whole_charge();
    output.closing = "";
    expect_mentions(kw::output_problem(output.text()), {"kwdone"});
}

TEST(OutputProblem, ChargeOfTheWrongSign)
{
    Output output = whole_charge();
    output.blocks[0] = charge_block(0, "3.600000e-15");
    expect_mentions(kw::output_problem(output.text()), {"point 0"});
}

// ======================================================================
// Point ends
// ======================================================================

int point_ends(const std::string &text)
{
    std::istringstream lines(text);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) count += kw::ends_point(line);
    return count;
}

TEST(PointEnds, OneLineForEachPoint)
{
    EXPECT_EQ(point_ends(whole_delay().text()), 4);
    EXPECT_EQ(point_ends(whole_charge().text()), 4);
    EXPECT_EQ(point_ends(ngspice_case("inv_1_delay_two_points.out")), 2);
    EXPECT_EQ(point_ends(ngspice_case("inv_1_charge.out")), 2);
}

TEST(PointEnds, ResultLinesOnly)
{
    EXPECT_TRUE(kw::ends_point("kwpoint 3 3.3e-10 -1.2e-10 1.8 4.2e-05"));
    EXPECT_TRUE(kw::ends_point("kwcharge 0 -3.70142E-15"));
    EXPECT_TRUE(kw::ends_point("kwunsettled 7 0.93"));
    EXPECT_TRUE(kw::ends_point("  kwpoint 1 \r"));
    EXPECT_TRUE(kw::ends_point("kwpoint 1 "));

    EXPECT_FALSE(kw::ends_point(""));
    EXPECT_FALSE(kw::ends_point("kwbegin 0 1 rise"));
    EXPECT_FALSE(kw::ends_point("kwdone 2 1.8 0"));
    EXPECT_FALSE(kw::ends_point("kwpointx 1"));
    EXPECT_FALSE(kw::ends_point("kw point 1"));
    EXPECT_FALSE(kw::ends_point("echo \"kwpoint 1\""));
    EXPECT_FALSE(kw::ends_point(" Reference value :  0.00000e+00\rkwpoint 1"));
}

}  // namespace
