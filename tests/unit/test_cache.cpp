// ----------------------------------------------------------------------
// test_cache.cpp    Unit tests of deck keys and include walking
// ----------------------------------------------------------------------
#include "common/error.hpp"
#include "spice/cache.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>
#include "support.hpp"

namespace fs = std::filesystem;

// ======================================================================
// Fixture
// ======================================================================

class CacheTest : public ::testing::Test {
protected:
    fs::path root;

    void SetUp() override
    {
        std::string pattern = (fs::temp_directory_path() / "kw-cache-XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        root = fs::path(pattern);
    }

    void TearDown() override { fs::remove_all(root); }

    fs::path write(const std::string &name, const std::string &text)
    {
        fs::path path = root / name;
        fs::create_directories(path.parent_path());
        std::ofstream(path, std::ios::binary) << text;
        return path;
    }

    // copy of tests/cases/runner in the temporary folder
    fs::path copy_case()
    {
        fs::path source = fs::path(KW_SOURCE_DIR) / "tests" / "cases" / "runner";
        fs::copy(source, root / "case", fs::copy_options::recursive);
        return root / "case";
    }

    std::string in_case(const std::string &name) { return (root / "case" / name).string(); }
};

namespace {

using kw_test::error_of;
using kw_test::has;

}  // namespace

// ======================================================================
// Digest
// ======================================================================

TEST(Sha256, KnownVectors)
{
    EXPECT_EQ(kw::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(kw::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Sha256, OneByteApartDiffers)
{
    EXPECT_NE(kw::sha256_hex("abc"), kw::sha256_hex("abd"));
    EXPECT_NE(kw::sha256_hex("abc"), kw::sha256_hex("abc\n"));
}

// ======================================================================
// Include walk on the case tree
// ======================================================================

TEST_F(CacheTest, CaseTreeFollowsOnlyTheCalledSection)
{
    copy_case();
    std::vector<std::string> files = kw::reached_files(in_case("deck.sp"));
    std::vector<std::string> expected{in_case("models/corner.lib"), in_case("models/params/typical.spice")};
    EXPECT_EQ(files, expected);
}

TEST_F(CacheTest, NestedEditChangesKey)
{
    copy_case();
    std::string deck = in_case("deck.sp");
    std::string first = kw::cache_key(deck, "ngspice-45", {});
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(kw::cache_key(deck, "ngspice-45", {}), first);

    std::ofstream(in_case("models/params/typical.spice"), std::ios::app) << ".param extra = 1\n";
    EXPECT_NE(kw::cache_key(deck, "ngspice-45", {}), first);
}

TEST_F(CacheTest, UncalledSectionEditKeepsKey)
{
    copy_case();
    std::string deck = in_case("deck.sp");
    std::string first = kw::cache_key(deck, "ngspice-45", {});
    std::ofstream(in_case("models/params/slow.spice"), std::ios::app) << ".param extra = 1\n";
    EXPECT_EQ(kw::cache_key(deck, "ngspice-45", {}), first);
}

TEST_F(CacheTest, MissingNestedFileThrows)
{
    copy_case();
    fs::remove(in_case("models/params/typical.spice"));
    std::string message = error_of([&] { kw::reached_files(in_case("deck.sp")); });
    EXPECT_TRUE(has(message, "typical.spice")) << message;
    EXPECT_TRUE(has(message, "corner.lib:6")) << message;
    EXPECT_THROW(kw::cache_key(in_case("deck.sp"), "ngspice-45", {}), kw::Error);
}

TEST_F(CacheTest, MissingDeckThrows)
{
    std::string message = error_of([&] { kw::reached_files((root / "absent.sp").string()); });
    EXPECT_TRUE(has(message, "absent.sp")) << message;
}

// ======================================================================
// Directive forms
// ======================================================================

TEST_F(CacheTest, IncludeFormsAndOrder)
{
    write("sub/b.spice", "* b\n");
    write("sub/with space.spice", "* spaced\n");
    write("sub/c.spice", ".include ../d.spice\n");
    write("d.spice", "* d\n");
    fs::path absolute = write("far/e.spice", "* e\n");
    fs::path deck = write("deck.sp",
                          "* title\n"
                          ".INC sub/b.spice\n"
                          "  .Include \"sub/with space.spice\"\n"
                          ".include 'sub/c.spice' $ trailing comment\n"
                          ".include " + absolute.string() + "\n");

    std::vector<std::string> expected{(root / "sub/b.spice").string(), (root / "sub/with space.spice").string(),
                                      (root / "sub/c.spice").string(), (root / "d.spice").string(),
                                      absolute.string()};
    EXPECT_EQ(kw::reached_files(deck.string()), expected);
}

TEST_F(CacheTest, EachFileOnceAndCyclesEnd)
{
    write("a.spice", ".include b.spice\n");
    write("b.spice", ".include a.spice\n.include ./a.spice\n");
    fs::path deck = write("deck.sp", "* title\n.include a.spice\n.include b.spice\n.include a.spice\n");

    std::vector<std::string> expected{(root / "a.spice").string(), (root / "b.spice").string()};
    EXPECT_EQ(kw::reached_files(deck.string()), expected);
}

TEST_F(CacheTest, CommentedIncludeIsIgnored)
{
    fs::path deck = write("deck.sp", "* title\n* .include absent.spice\n.end\n");
    EXPECT_TRUE(kw::reached_files(deck.string()).empty());
}

TEST_F(CacheTest, SectionDefinitionInDeckIsSkipped)
{
    write("used.spice", "* used\n");
    fs::path deck = write("deck.sp",
                          "* title\n"
                          ".lib unused\n.include absent.spice\n.endl unused\n"
                          ".include used.spice\n");
    std::vector<std::string> expected{(root / "used.spice").string()};
    EXPECT_EQ(kw::reached_files(deck.string()), expected);
}

TEST_F(CacheTest, SectionNamesIgnoreCase)
{
    write("lib.spice", ".lib FAST\n.include fast.spice\n.endl\n");
    write("fast.spice", "* fast\n");
    fs::path deck = write("deck.sp", "* title\n.LIB lib.spice fast\n");
    std::vector<std::string> expected{(root / "lib.spice").string(), (root / "fast.spice").string()};
    EXPECT_EQ(kw::reached_files(deck.string()), expected);
}

TEST_F(CacheTest, MissingSectionThrows)
{
    write("lib.spice", ".lib tt\n.endl tt\n");
    fs::path deck = write("deck.sp", "* title\n.lib lib.spice ss\n");
    std::string message = error_of([&] { kw::reached_files(deck.string()); });
    EXPECT_TRUE(has(message, "section ss")) << message;
    EXPECT_TRUE(has(message, "deck.sp:2")) << message;
}

TEST_F(CacheTest, IncludeWithoutFileThrows)
{
    fs::path deck = write("deck.sp", "* title\n.include\n");
    std::string message = error_of([&] { kw::reached_files(deck.string()); });
    EXPECT_TRUE(has(message, "deck.sp:2")) << message;
    EXPECT_TRUE(has(message, "names no file")) << message;
}

TEST_F(CacheTest, UnterminatedQuoteThrows)
{
    fs::path deck = write("deck.sp", "* title\n.include \"open.spice\n");
    std::string message = error_of([&] { kw::reached_files(deck.string()); });
    EXPECT_TRUE(has(message, "deck.sp:2")) << message;
    EXPECT_TRUE(has(message, "unterminated quote")) << message;
}

TEST_F(CacheTest, MissingIncludeNamesBothFiles)
{
    fs::path deck = write("deck.sp", "* title\n\n.include gone.spice\n");
    std::string message = error_of([&] { kw::reached_files(deck.string()); });
    EXPECT_TRUE(has(message, (root / "gone.spice").string())) << message;
    EXPECT_TRUE(has(message, "deck.sp:3")) << message;
}

// ======================================================================
// Key inputs
// ======================================================================

TEST_F(CacheTest, KeyCoversDeckVersionAndInitFiles)
{
    fs::path deck = write("deck.sp", "* title\n.end\n");
    fs::path init = write("init/.spiceinit", "set ngbehavior=hsa\n");
    std::string first = kw::cache_key(deck.string(), "ngspice-45", {init.string()});

    EXPECT_NE(kw::cache_key(deck.string(), "ngspice-44", {init.string()}), first);
    EXPECT_NE(kw::cache_key(deck.string(), "ngspice-45", {}), first);

    write("init/.spiceinit", "set ngbehavior=ps\n");
    EXPECT_NE(kw::cache_key(deck.string(), "ngspice-45", {init.string()}), first);

    std::string before = kw::cache_key(deck.string(), "ngspice-45", {});
    write("deck.sp", "* title \n.end\n");
    EXPECT_NE(kw::cache_key(deck.string(), "ngspice-45", {}), before);
}

TEST_F(CacheTest, FieldBoundariesCannotRunTogether)
{
    fs::path deck = write("deck.sp", "* title\n");
    fs::path left = write("one/a", "bc");
    fs::path right = write("two/ab", "c");
    EXPECT_NE(kw::cache_key(deck.string(), "v", {left.string()}),
              kw::cache_key(deck.string(), "v", {right.string()}));
}

TEST_F(CacheTest, IncludedFilePathIsKeyed)
{
    write("a/p.spice", "* same\n");
    write("b/p.spice", "* same\n");
    fs::path deck_a = write("a/deck.sp", "* title\n.include p.spice\n");
    fs::path deck_b = write("b/deck.sp", "* title\n.include p.spice\n");
    EXPECT_NE(kw::cache_key(deck_a.string(), "v", {}), kw::cache_key(deck_b.string(), "v", {}));
}

TEST_F(CacheTest, MissingInitFileThrows)
{
    fs::path deck = write("deck.sp", "* title\n");
    std::string message = error_of([&] { kw::cache_key(deck.string(), "v", {(root / "absent").string()}); });
    EXPECT_TRUE(has(message, "init file")) << message;
    EXPECT_TRUE(has(message, "absent")) << message;
}

// ======================================================================
// Kit
// ======================================================================

TEST_F(CacheTest, KitTypicalSectionReachesItsParameters)
{
    const char *environment = std::getenv("PDK_ROOT");
    fs::path kit_root = environment && *environment ? environment : "/opt/pdk";
    fs::path library = kit_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
    if (!fs::is_regular_file(library))
        FAIL() << "the kit library " << library.string() << " is absent, so the key of a kit deck cannot be taken";

    fs::path deck = write("deck.sp", "* kit\n.lib \"" + library.string() + "\" tt\n.end\n");
    std::vector<std::string> files = kw::reached_files(deck.string());

    auto ends_with = [&](const std::string &tail) {
        return std::any_of(files.begin(), files.end(), [&](const std::string &file) {
            return file.size() >= tail.size() && file.compare(file.size() - tail.size(), tail.size(), tail) == 0;
        });
    };
    ASSERT_FALSE(files.empty());
    EXPECT_EQ(files.front(), library.lexically_normal().string());
    EXPECT_TRUE(ends_with("continuous/parameters_fet_tt.spice"));
    EXPECT_TRUE(ends_with("corners/tt.spice"));
    EXPECT_FALSE(ends_with("continuous/parameters_fet_ss.spice"));
}
