// ----------------------------------------------------------------------
// test_extract.cpp    Extracted netlists and netgen's verdict
// ----------------------------------------------------------------------
#include "extract/comparison.hpp"
#include "extract/netlist.hpp"
#include "support.hpp"

using kw::CellSpec;
using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::replaced;

namespace {

std::string fixture(const std::string &name) {
    return kw::read_file(std::string(KW_SOURCE_DIR) + "/tests/fixtures/extracted/" + name);
}

const CellSpec &cell(const std::string &name) { return kw::find_cell(kw_test::project_catalogue(), name); }

std::string tidy_nand3(const std::string &text) { return kw::tidy_extraction(text, cell("nand3_2"), "magic.spice"); }

std::vector<std::string> lines_starting(const std::string &text, char first) {
    std::vector<std::string> out;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (!line.empty() && line[0] == first) out.push_back(line);
    return out;
}

}  // namespace

// ======================================================================
// Fixed order
// ======================================================================

// two of Magic's runs on nand3_2's layout, whose capacitors stand in other orders
TEST(Extraction, TwoExtractionsOfOneCellGiveTheSameBytes)
{
    std::string first = fixture("nand3_2_first.spice"), second = fixture("nand3_2_second.spice");
    ASSERT_NE(first, second);
    EXPECT_EQ(tidy_nand3(first), tidy_nand3(second));
}

TEST(Extraction, CapacitorsAreSortedByNodePairAndNumberedAfresh)
{
    std::string text = tidy_nand3(fixture("nand3_2_first.spice"));
    auto capacitors = lines_starting(text, 'C');
    ASSERT_EQ(capacitors.size(), 44u);
    std::string last_pair;
    for (size_t k = 0; k < capacitors.size(); ++k) {
        std::istringstream words(capacitors[k]);
        std::string name, first, second, value;
        words >> name >> first >> second >> value;
        EXPECT_EQ(name, "C" + std::to_string(k));
        EXPECT_LE(first, second) << capacitors[k];
        EXPECT_LE(last_pair, first + " " + second) << capacitors[k];
        last_pair = first + " " + second;
    }
    EXPECT_EQ(capacitors.front(), "C0 A B 0.05781f");
}

// Magic's "VGND A" in one run and "A VGND" in another are one pair
TEST(Extraction, NodeOrderWithinACapacitorDoesNotMatter)
{
    std::string one = replaced(fixture("inv_1_magic.spice"), "C9 A Y 0.0476f", "C9 Y A 0.0476f");
    std::string other = fixture("inv_1_magic.spice");
    EXPECT_EQ(kw::tidy_extraction(one, cell("inv_1"), "one"), kw::tidy_extraction(other, cell("inv_1"), "other"));
}

TEST(Extraction, PortsKeepMagicsOrderAndDevicesAreRenumbered)
{
    std::string text = tidy_nand3(fixture("nand3_2_first.spice"));
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__nand3_2 VNB VPB VGND VPWR C A Y B\n"), std::string::npos);
    auto devices = lines_starting(text, 'X');
    ASSERT_EQ(devices.size(), 12u);
    for (size_t k = 0; k < devices.size(); ++k) EXPECT_EQ(devices[k].rfind("X" + std::to_string(k) + " ", 0), 0u);
    EXPECT_EQ(text.substr(text.size() - 6), ".ends\n");
}

TEST(Extraction, ContinuationLinesAreJoined)
{
    std::string split = replaced(fixture("inv_1_magic.spice"), " w=0.65 l=0.15", "\n+ w=0.65 l=0.15");
    EXPECT_EQ(kw::tidy_extraction(split, cell("inv_1"), "split"),
              kw::tidy_extraction(fixture("inv_1_magic.spice"), cell("inv_1"), "whole"));
}

// ======================================================================
// Refusals, each naming the cell
// ======================================================================

TEST(Extraction, EmptySubcircuitStops)
{
    std::string text = ".subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y\nC0 A Y 0.1f\n.ends\n";
    expect_mentions(error_of([&] { kw::tidy_extraction(text, cell("inv_1"), "empty.spice"); }),
                    {"inv_1: empty.spice: ", "holds no device"});
}

TEST(Extraction, OtherCellStops)
{
    expect_mentions(error_of([&] { kw::tidy_extraction(fixture("inv_1_magic.spice"), cell("nand3_2"), "inv.spice"); }),
                    {"nand3_2: inv.spice: ", "subcircuit is not sky130_fd_sc_hd__nand3_2"});
    expect_mentions(error_of([&] { kw::tidy_extraction("* nothing\n", cell("nand3_2"), "none.spice"); }),
                    {"nand3_2: none.spice: ", "no subcircuit sky130_fd_sc_hd__nand3_2"});
}

TEST(Extraction, HierarchyStops)
{
    std::string nested = replaced(fixture("inv_1_magic.spice"), "C0 ", "X2 A Y sky130_fd_sc_hd__buf_1\nC0 ");
    expect_mentions(error_of([&] { kw::tidy_extraction(nested, cell("inv_1"), "nested.spice"); }),
                    {"inv_1: nested.spice: ", "instance X2 is not a device of the kit"});
    std::string second = fixture("inv_1_magic.spice") + ".subckt other A\nX0 A A A A sky130_fd_pr__nfet_01v8\n.ends\n";
    expect_mentions(error_of([&] { kw::tidy_extraction(second, cell("inv_1"), "two.spice"); }),
                    {"inv_1: two.spice: ", "a second subcircuit (other)"});
}

TEST(Extraction, ResistorStops)
{
    std::string text = replaced(fixture("inv_1_magic.spice"), "C0 ", "R0 A a_1 12.5\nC0 ");
    expect_mentions(error_of([&] { kw::tidy_extraction(text, cell("inv_1"), "r.spice"); }),
                    {"inv_1: r.spice: ", "resistor R0"});
}

TEST(Extraction, GarbledLinesStop)
{
    std::string value = replaced(fixture("inv_1_magic.spice"), "0.0476f", "0.0476pF");
    expect_mentions(error_of([&] { kw::tidy_extraction(value, cell("inv_1"), "v.spice"); }),
                    {"inv_1: v.spice: line ", "cannot read capacitor 'C9 A Y 0.0476pF'"});
    std::string negative = replaced(fixture("inv_1_magic.spice"), "0.0476f", "-0.0476f");
    expect_mentions(error_of([&] { kw::tidy_extraction(negative, cell("inv_1"), "n.spice"); }),
                    {"inv_1: n.spice: ", "cannot read capacitor"});
    std::string odd = replaced(fixture("inv_1_magic.spice"), "C0 ", "L0 A Y 1n\nC0 ");
    expect_mentions(error_of([&] { kw::tidy_extraction(odd, cell("inv_1"), "l.spice"); }),
                    {"inv_1: l.spice: ", "cannot read 'L0 A Y 1n'"});
    std::string open = replaced(fixture("inv_1_magic.spice"), ".ends", "");
    expect_mentions(error_of([&] { kw::tidy_extraction(open, cell("inv_1"), "o.spice"); }),
                    {"inv_1: o.spice: ", "has no .ends"});
}

TEST(Extraction, OtherPortsStop)
{
    std::string text = replaced(fixture("inv_1_magic.spice"), "VPWR A Y", "VPWR A Z");
    expect_mentions(error_of([&] { kw::tidy_extraction(text, cell("inv_1"), "p.spice"); }),
                    {"inv_1: p.spice: ", "has ports VPB VNB VGND VPWR A Z"});
}

// ======================================================================
// netgen's verdict
// ======================================================================

TEST(Comparison, UniqueMatchPasses)
{
    EXPECT_NO_THROW(kw::judge_comparison(fixture("nand3_2_netgen.txt"), cell("nand3_2"), "ok.txt"));
}

// netgen ends a doubled length in "Circuits match uniquely." and reports the property error after it
TEST(Comparison, PropertyErrorAfterAUniqueMatchFails)
{
    std::string report = fixture("nand3_2_long_netgen.txt");
    ASSERT_NE(report.find("Final result: Circuits match uniquely.\nProperty errors were found."), std::string::npos);
    expect_mentions(error_of([&] { kw::judge_comparison(report, cell("nand3_2"), "long.txt"); }),
                    {"nand3_2: long.txt: ", "property errors were found"});
}

TEST(Comparison, RemovedTransistorFails)
{
    expect_mentions(error_of([&] {
                        kw::judge_comparison(fixture("inv_1_removed_netgen.txt"), cell("inv_1"), "removed.txt");
                    }),
                    {"inv_1: removed.txt: netgen: Top level cell failed pin matching."});
}

TEST(Comparison, MismatchOrAlteredPinsFailUnderAUniqueMatch)
{
    std::string mismatch = replaced(fixture("nand3_2_netgen.txt"), "Number of devices: 6                       |",
                                    "Number of devices: 6 **Mismatch**          |");
    expect_mentions(error_of([&] { kw::judge_comparison(mismatch, cell("nand3_2"), "m.txt"); }),
                    {"nand3_2: m.txt: ", "a mismatch"});
    std::string altered = replaced(fixture("nand3_2_netgen.txt"), "Cell pin lists are equivalent.\nDevice classes sky130_fd_sc_hd__nand3_2",
                                   "Cell pin lists for sky130_fd_sc_hd__nand3_2 and sky130_fd_sc_hd__nand3_2 altered to match.\nDevice classes sky130_fd_sc_hd__nand3_2");
    expect_mentions(error_of([&] { kw::judge_comparison(altered, cell("nand3_2"), "a.txt"); }),
                    {"nand3_2: a.txt: ", "altered"});
}

TEST(Comparison, MissingOrGarbledReportFails)
{
    std::string report = fixture("nand3_2_netgen.txt");
    expect_mentions(error_of([&] { kw::judge_comparison("", cell("nand3_2"), "empty.txt"); }),
                    {"nand3_2: empty.txt: ", "empty"});
    std::string cut = report.substr(0, report.find("Final result"));
    expect_mentions(error_of([&] { kw::judge_comparison(cut, cell("nand3_2"), "cut.txt"); }),
                    {"nand3_2: cut.txt: ", "no final result"});
    expect_mentions(error_of([&] { kw::judge_comparison(report + report, cell("nand3_2"), "twice.txt"); }),
                    {"nand3_2: twice.txt: ", "2 final results, not one"});
    std::string odd = replaced(report, "Final result: Circuits match uniquely.", "Final result: Circuits match.");
    expect_mentions(error_of([&] { kw::judge_comparison(odd, cell("nand3_2"), "odd.txt"); }),
                    {"nand3_2: odd.txt: netgen: Circuits match."});
}

TEST(Comparison, ReportOfAnotherCellFails)
{
    expect_mentions(error_of([&] { kw::judge_comparison(fixture("nand3_2_netgen.txt"), cell("inv_1"), "n.txt"); }),
                    {"inv_1: n.txt: ", "does not compare sky130_fd_sc_hd__inv_1 with itself"});
}
