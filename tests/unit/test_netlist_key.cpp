// ----------------------------------------------------------------------
// test_netlist_key.cpp    Netlist key of a catalogue cell
// ----------------------------------------------------------------------
#include "liberty/netlists.hpp"
#include "spice/bench.hpp"
#include "support.hpp"

using kw::CellSpec;
using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::replaced;

namespace {

const std::string source_dir = KW_SOURCE_DIR;

CellSpec nand3_with(const std::string &netlist) {
    CellSpec cell = kw::find_cell(kw_test::project_catalogue(), "nand3_2");
    cell.netlist = netlist;
    return cell;
}

}  // namespace

class NetlistKey : public ::testing::Test {
protected:
    kw::Kit kit;

    void SetUp() override {
        try {
            kit = kw::find_kit("sky130A");
        } catch (const kw::Error &error) {
            FAIL() << error.what();
        }
    }

    std::string kit_nand3() const { return kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__nand3_2"); }
};

// ======================================================================
// Catalogue
// ======================================================================

TEST(CatalogueNetlist, CommittedCatalogueNamesTheExtractionForEveryCell)
{
    std::string text = kw::read_file(source_dir + "/cells/catalogue.toml");
    size_t cells = 0, keys = 0;
    for (size_t at = text.find("[[cell]]"); at != std::string::npos; at = text.find("[[cell]]", at + 1)) ++cells;
    for (size_t at = text.find("\nnetlist     = \"extracted\""); at != std::string::npos;
         at = text.find("\nnetlist     = \"extracted\"", at + 1))
        ++keys;
    EXPECT_EQ(cells, 7u);
    EXPECT_EQ(keys, cells);
    for (const auto &cell : kw_test::project_catalogue()) EXPECT_EQ(cell.netlist, "extracted") << cell.name;
}

TEST(CatalogueNetlist, AbsentKeyTakesTheExtraction)
{
    kw_test::Scratch scratch("netlist_absent_key");
    std::string text = replaced(kw::read_file(source_dir + "/cells/catalogue.toml"), "netlist     = \"extracted\"\n", "");
    kw::write_file(scratch.path("catalogue.toml"), text);
    EXPECT_EQ(kw::find_cell(kw::read_catalogue(scratch.path("catalogue.toml")), "inv_1").netlist, "extracted");
}

TEST(CatalogueNetlist, EmptyKeyIsRefused)
{
    kw_test::Scratch scratch("netlist_empty_key");
    std::string text = replaced(kw::read_file(source_dir + "/cells/catalogue.toml"), "netlist     = \"extracted\"",
                                "netlist     = \"\"");
    kw::write_file(scratch.path("catalogue.toml"), text);
    expect_mentions(error_of([&] { kw::read_catalogue(scratch.path("catalogue.toml")); }),
                    {"inv_1", "'netlist' must be kit, extracted or a path relative to the project root"});
}

// ======================================================================
// Resolution
// ======================================================================

TEST_F(NetlistKey, KitKeyTakesTheKitsNetlist)
{
    CellSpec cell = nand3_with("kit");
    EXPECT_EQ(kw::cell_netlist(cell, kit, "/anywhere"), kit.netlist());
    EXPECT_EQ(kw::catalogue_subckt(cell, kit, "/anywhere"), kit_nand3());
}

// under the cell's full name, the name that signoff puts in place of {cell}
TEST_F(NetlistKey, ExtractedKeyTakesTheCellsExtractionUnderItsFullName)
{
    CellSpec cell = nand3_with("extracted");
    EXPECT_EQ(kw::cell_netlist(cell, kit, "/anywhere"), "/anywhere/build/extracted/sky130_fd_sc_hd__nand3_2.spice");

    kw_test::Scratch scratch("netlist_extracted");
    kw::write_file(scratch.path("build/extracted/sky130_fd_sc_hd__nand3_2.spice"),
                   kw::read_file(kw_test::case_file("netlist", "made_up_nand3.spice")));
    std::string text = kw::catalogue_subckt(cell, kit, scratch.path(""));
    EXPECT_EQ(text.substr(0, text.find('\n')), ".subckt sky130_fd_sc_hd__nand3_2 VNB VPB VGND VPWR");
}

TEST_F(NetlistKey, MissingExtractionStopsNamingTheCell)
{
    kw_test::Scratch scratch("netlist_no_extraction");
    expect_mentions(error_of([&] { kw::catalogue_subckt(nand3_with("extracted"), kit, scratch.path("")); }),
                    {"nand3_2: ", "build/extracted/sky130_fd_sc_hd__nand3_2.spice"});
}

// The unit tests run in the build folder, so a path taken from the working folder is not found.
TEST_F(NetlistKey, PathResolvesFromTheRepositoryRoot)
{
    CellSpec cell = nand3_with("tests/cases/netlist/made_up_nand3.spice");
    EXPECT_EQ(kw::cell_netlist(cell, kit, source_dir), source_dir + "/tests/cases/netlist/made_up_nand3.spice");
    std::string text = kw::catalogue_subckt(cell, kit, source_dir);
    EXPECT_EQ(text.substr(0, text.find('\n')), ".subckt sky130_fd_sc_hd__nand3_2 VNB VPB VGND VPWR");
    EXPECT_NE(text.find("X5 Y C VPWR VPB"), std::string::npos);
}

// ======================================================================
// Refusals, each naming the cell
// ======================================================================

TEST_F(NetlistKey, MissingFileStopsNamingTheCell)
{
    kw_test::Scratch scratch("netlist_missing");
    CellSpec cell = nand3_with("absent.spice");
    expect_mentions(error_of([&] { kw::catalogue_subckt(cell, kit, scratch.path("")); }),
                    {"nand3_2: ", "absent.spice"});
}

TEST_F(NetlistKey, FileWithoutTheSubcircuitStopsNamingTheCell)
{
    kw_test::Scratch scratch("netlist_other_cell");
    kw::write_file(scratch.path("inv.spice"), kw::cell_subckt(kit.netlist(), "sky130_fd_sc_hd__inv_1"));
    CellSpec cell = nand3_with("inv.spice");
    expect_mentions(error_of([&] { kw::catalogue_subckt(cell, kit, scratch.path("")); }),
                    {"nand3_2: ", "inv.spice", "no subcircuit sky130_fd_sc_hd__nand3_2"});
}

TEST_F(NetlistKey, OtherPortNamesStopNamingTheCell)
{
    kw_test::Scratch scratch("netlist_other_ports");
    std::string renamed = replaced(kit_nand3(), "A B C VGND", "A B D VGND");
    kw::write_file(scratch.path("renamed.spice"), renamed);
    CellSpec cell = nand3_with("renamed.spice");
    expect_mentions(error_of([&] { kw::catalogue_subckt(cell, kit, scratch.path("")); }),
                    {"nand3_2: ", "renamed.spice", "has ports A B D VGND VNB VPB VPWR Y",
                     "a b c vgnd vnb vpb vpwr y, in any order"});
}

TEST_F(NetlistKey, MissingAndExtraPortsStop)
{
    kw_test::Scratch scratch("netlist_port_count");
    kw::write_file(scratch.path("short.spice"), replaced(kit_nand3(), " VPWR Y", " Y"));
    kw::write_file(scratch.path("long.spice"), replaced(kit_nand3(), " VPWR Y", " VPWR Y D"));
    expect_mentions(error_of([&] { kw::catalogue_subckt(nand3_with("short.spice"), kit, scratch.path("")); }),
                    {"nand3_2: ", "has ports A B C VGND VNB VPB Y,"});
    expect_mentions(error_of([&] { kw::catalogue_subckt(nand3_with("long.spice"), kit, scratch.path("")); }),
                    {"nand3_2: ", "has ports A B C VGND VNB VPB VPWR Y D,"});
}

TEST_F(NetlistKey, PortGivenTwiceStops)
{
    kw_test::Scratch scratch("netlist_twice");
    kw::write_file(scratch.path("twice.spice"), replaced(kit_nand3(), "A B C VGND", "A B C c VGND"));
    expect_mentions(error_of([&] { kw::catalogue_subckt(nand3_with("twice.spice"), kit, scratch.path("")); }),
                    {"nand3_2: ", "lists port c twice"});
}

TEST_F(NetlistKey, UnclosedSubcircuitStopsNamingTheCell)
{
    kw_test::Scratch scratch("netlist_unclosed");
    kw::write_file(scratch.path("open.spice"), replaced(kit_nand3(), ".ends", ""));
    expect_mentions(error_of([&] { kw::catalogue_subckt(nand3_with("open.spice"), kit, scratch.path("")); }),
                    {"nand3_2: ", "has no .ends"});
}

// ======================================================================
// signoff's netlist line
// ======================================================================

TEST_F(NetlistKey, CommittedCatalogueMatchesSignoffsNetlistLine)
{
    EXPECT_NO_THROW(kw::check_signoff_netlists(kw_test::project_catalogue(), kit, source_dir,
                                               source_dir + "/signoff/kornerwatch.toml"));
}

TEST_F(NetlistKey, KeyOtherThanSignoffsLineIsRefused)
{
    std::string configuration = source_dir + "/signoff/kornerwatch.toml";
    std::vector<CellSpec> cells = kw_test::project_catalogue();
    cells[1] = nand3_with("kit");
    expect_mentions(error_of([&] { kw::check_signoff_netlists(cells, kit, source_dir, configuration); }),
                    {"nand3_2: the catalogue's netlist key kit gives " + kit.netlist(),
                     "has signoff simulate " + source_dir + "/build/extracted/sky130_fd_sc_hd__nand3_2.spice"});
    cells[1] = nand3_with("build/faults/nand3_2_long.spice");
    expect_mentions(error_of([&] { kw::check_signoff_netlists(cells, kit, source_dir, configuration); }),
                    {"nand3_2: ", "nand3_2_long.spice", "sky130_fd_sc_hd__nand3_2.spice"});
}

// with no line signoff simulates the kit's netlist
TEST_F(NetlistKey, AbsentLineAcceptsTheKitAlone)
{
    kw_test::Scratch scratch("netlist_no_line");
    kw::write_file(scratch.path("plain.toml"), "[library]\ncells = [\"sky130_fd_sc_hd__nand3_2\"]\n");
    EXPECT_NO_THROW(kw::check_signoff_netlists({nand3_with("kit")}, kit, source_dir, scratch.path("plain.toml")));
    expect_mentions(error_of([&] {
                        kw::check_signoff_netlists({nand3_with("extracted")}, kit, source_dir, scratch.path("plain.toml"));
                    }),
                    {"nand3_2: the catalogue's netlist key extracted", "has signoff simulate " + kit.netlist()});
}

TEST_F(NetlistKey, MissingOrGarbledConfigurationIsRefused)
{
    kw_test::Scratch scratch("netlist_bad_configuration");
    expect_mentions(error_of([&] {
                        kw::check_signoff_netlists({nand3_with("extracted")}, kit, source_dir, scratch.path("absent.toml"));
                    }),
                    {"absent.toml"});
    kw::write_file(scratch.path("garbled.toml"), "[library\nnetlist = \n");
    expect_mentions(error_of([&] {
                        kw::check_signoff_netlists({nand3_with("extracted")}, kit, source_dir, scratch.path("garbled.toml"));
                    }),
                    {"garbled.toml: "});
    kw::write_file(scratch.path("number.toml"), "[library]\nnetlist = 3\n");
    expect_mentions(error_of([&] {
                        kw::check_signoff_netlists({nand3_with("extracted")}, kit, source_dir, scratch.path("number.toml"));
                    }),
                    {"number.toml: [library] netlist must be a string"});
}

// ======================================================================
// Netlist of a condition
// ======================================================================

namespace {

kw::Condition plain_with(const std::string &netlist) {
    kw::Condition condition;
    condition.name = "plain";
    condition.section = "tt";
    condition.netlist = netlist;
    return condition;
}

}  // namespace

TEST_F(NetlistKey, ConditionWithoutNetlistTakesTheCatalogues)
{
    CellSpec cell = nand3_with("tests/cases/netlist/made_up_nand3.spice");
    EXPECT_EQ(kw::condition_subckt(cell, plain_with(""), kit, source_dir), kw::catalogue_subckt(cell, kit, source_dir));
}

TEST_F(NetlistKey, PlainConditionTakesTheKitsNetlistWhateverTheCatalogueSays)
{
    CellSpec cell = nand3_with("tests/cases/netlist/made_up_nand3.spice");
    EXPECT_EQ(kw::condition_subckt(cell, plain_with("kit"), kit, source_dir), kit_nand3());
}

TEST_F(NetlistKey, ConditionPathPutsTheFullNameInPlaceOfCell)
{
    kw_test::Scratch scratch("condition_netlist");
    std::filesystem::create_directories(scratch.path("nets"));
    kw::write_file(scratch.path("nets/sky130_fd_sc_hd__nand3_2.spice"),
                   kw::read_file(kw_test::case_file("netlist", "made_up_nand3.spice")));
    CellSpec cell = nand3_with("kit");
    std::string text = kw::condition_subckt(cell, plain_with("nets/{cell}.spice"), kit, scratch.path(""));
    EXPECT_NE(text.find("X0 Y A n1 VNB"), std::string::npos);
}

TEST_F(NetlistKey, ConditionKeyNamingNoFileIsRefused)
{
    CellSpec cell = nand3_with("kit");
    for (const std::string key : {"tests/cases/netlist/absent/{cell}.spice", "tests/cases/netlist/absent.spice", "extracted"})
        expect_mentions(error_of([&] { kw::condition_subckt(cell, plain_with(key), kit, source_dir); }),
                        {"condition plain", key, "names no file", "nand3_2"});
}
