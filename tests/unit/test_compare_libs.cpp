// ----------------------------------------------------------------------
// test_compare_libs.cpp    Unit tests of the comparison of two libraries
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "common/project.hpp"
#include "liberty/compare.hpp"
#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::replaced;

std::string small_lib() { return kw::read_file(kw_test::case_file("fo4", "small.lib")); }

// inv_1's cell_rise with its first and its last value changed by the given shares
std::string with_rise_changed(double first, double last) {
    std::string text = replaced(small_lib(), "\"0.02, 0.06, 0.9\"", "\"" + std::to_string(0.02 * (1 + first)) + ", 0.06, 0.9\"");
    return replaced(text, "\"0.3, 0.38, 1.3\"", "\"0.3, 0.38, " + std::to_string(1.3 * (1 + last)) + "\"");
}

}  // namespace

TEST(CompareLibs, SameLibraryHasNoChange) {
    std::string path = kw_test::case_file("fo4", "small.lib");
    kw::LibraryComparison result = kw::compare_libraries(path, path);
    EXPECT_GT(result.tables, 0u);
    EXPECT_EQ(result.values, 9 * result.tables);
    EXPECT_EQ(result.largest_change, 0.0);
    EXPECT_TRUE(result.other_indices.empty());
}

// the larger change is found whether it is the table's first value or its last
TEST(CompareLibs, LargestChangeInEitherOrder) {
    kw_test::Scratch folder("compare_libs");
    std::string path = kw_test::case_file("fo4", "small.lib");
    for (bool first_larger : {true, false}) {
        std::string changed = folder.path(first_larger ? "first.lib" : "last.lib");
        kw::write_file(changed, first_larger ? with_rise_changed(0.02, 0.01) : with_rise_changed(0.01, 0.02));
        kw::LibraryComparison result = kw::compare_libraries(changed, path);
        EXPECT_NEAR(result.largest_change, 0.02 / 1.02, 1e-6) << first_larger;
        expect_mentions(result.largest_at, {"sky130_fd_sc_hd__inv_1 Y from A", "cell_rise",
                                            first_larger ? "at 0.01, 0.0005" : "at 1.5, 0.2"});
    }
}

// another index is listed and compared at the points that both tables hold
TEST(CompareLibs, OtherIndexComparedAtSharedPoints) {
    kw_test::Scratch folder("compare_index");
    std::string moved = replaced(small_lib(), "index_2 (\"0.0005, 0.01, 0.2\");\n          values ( \\\n            \"0.02, 0.06, 0.9\"",
                                 "index_2 (\"0.0005, 0.02, 0.2\");\n          values ( \\\n            \"0.02, 0.06, 0.9\"");
    kw::write_file(folder.path("moved.lib"), moved);
    kw::LibraryComparison result = kw::compare_libraries(folder.path("moved.lib"), kw_test::case_file("fo4", "small.lib"));
    ASSERT_EQ(result.other_indices.size(), 1u);
    expect_mentions(result.other_indices.front(), {"sky130_fd_sc_hd__inv_1 Y from A", "cell_rise"});
    EXPECT_EQ(result.largest_change, 0.0);
}

TEST(CompareLibs, MissingTableOrFileOrGarbledValuesThrow) {
    kw_test::Scratch folder("compare_missing");
    std::string path = kw_test::case_file("fo4", "small.lib");
    std::string without = replaced(small_lib(), "cell_rise (kw_3_3)", "cell_rise_dropped (kw_3_3)");
    kw::write_file(folder.path("without.lib"), without);
    expect_mentions(error_of([&] { kw::compare_libraries(folder.path("without.lib"), path); }),
                    {folder.path("without.lib"), "no table sky130_fd_sc_hd__inv_1 Y from A", "cell_rise"});
    expect_mentions(error_of([&] { kw::compare_libraries(path, folder.path("without.lib")); }),
                    {folder.path("without.lib"), "no table"});
    expect_mentions(error_of([&] { kw::compare_libraries(folder.path("absent.lib"), path); }), {"absent.lib"});
    kw::write_file(folder.path("garbled.lib"), replaced(small_lib(), "\"0.02, 0.06, 0.9\"", "\"0.02, x, 0.9\""));
    expect_mentions(error_of([&] { kw::compare_libraries(folder.path("garbled.lib"), path); }), {"garbled.lib"});
}
