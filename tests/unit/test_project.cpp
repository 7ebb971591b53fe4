// ----------------------------------------------------------------------
// test_project.cpp    Kit lookup and project file helpers
// ----------------------------------------------------------------------
#include "common/project.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>

#include <unistd.h>
#include "support.hpp"

namespace {

namespace fs = std::filesystem;
using kw::Error;

using kw_test::error_of;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

std::string project_case(const std::string &name) { return std::string(KW_SOURCE_DIR) + "/tests/cases/project/" + name; }

// PDK_ROOT as it stood, put back when the test ends however it ends
class SavedPdkRoot {
public:
    SavedPdkRoot() {
        if (const char *value = std::getenv("PDK_ROOT")) saved_ = value;
    }
    ~SavedPdkRoot() {
        if (saved_) setenv("PDK_ROOT", saved_->c_str(), 1);
        else unsetenv("PDK_ROOT");
    }

private:
    std::optional<std::string> saved_;
};

class ProjectFiles : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() / ("kw_project_" + std::to_string(getpid()));
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }
    void TearDown() override {
        std::error_code ignored;
        fs::remove_all(folder_, ignored);
    }
    std::string path(const std::string &name) const { return (folder_ / name).string(); }

    fs::path folder_;
};

// ======================================================================
// Kit
// ======================================================================

TEST(FindKit, UnknownKitNamesIt) {
    std::string message = error_of([] { kw::find_kit("nokit"); });
    EXPECT_CONTAINS(message, "kit nokit is not on this machine");
}

TEST(FindKit, DefaultRootWhenUnset) {
    SavedPdkRoot saved;
    unsetenv("PDK_ROOT");
    EXPECT_CONTAINS(error_of([] { kw::find_kit("nokit"); }), "/opt/pdk/nokit");
    setenv("PDK_ROOT", "", 1);
    EXPECT_CONTAINS(error_of([] { kw::find_kit("nokit"); }), "/opt/pdk/nokit");
}

TEST_F(ProjectFiles, EmptyKitTreeNamesEachMissingFile) {
    SavedPdkRoot saved;
    fs::path root = folder_ / "sky130A";
    fs::create_directories(root / "libs.tech" / "combined");
    fs::create_directories(root / "libs.ref" / "sky130_fd_sc_hd" / "spice");
    fs::create_directories(root / "libs.ref" / "sky130_fd_sc_hd" / "lib");
    fs::create_directories(root / "libs.ref" / "sky130_fd_sc_hd" / "lef");
    setenv("PDK_ROOT", folder_.c_str(), 1);

    // files are added one at a time, and each error names the next one missing
    kw::Kit layout;
    layout.root = root.string();
    const std::string files[] = {layout.models(), layout.netlist(), layout.liberty(), layout.lef()};
    for (const auto &file : files) {
        std::string message = error_of([] { kw::find_kit("sky130A"); });
        EXPECT_CONTAINS(message, "kit sky130A: missing file " + file);
        kw::write_file(file, "* placeholder\n");
    }

    kw::Kit kit = kw::find_kit("sky130A");
    EXPECT_EQ(kit.name, "sky130A");
    EXPECT_EQ(kit.root, root.string());
}

TEST(FindKit, InstalledKit) {
    try {
        kw::Kit kit = kw::find_kit("sky130A");
        EXPECT_TRUE(fs::is_regular_file(kit.liberty()));
    } catch (const Error &error) {
        FAIL() << error.what();
    }
}

// ======================================================================
// JSON files
// ======================================================================

TEST_F(ProjectFiles, ReadJsonMissingFile) {
    std::string missing = path("absent.json");
    EXPECT_CONTAINS(error_of([&] { kw::read_json(missing); }), missing);
}

TEST(ReadJson, GarbledFileNamesPath) {
    std::string garbled = project_case("garbled.json");
    EXPECT_CONTAINS(error_of([&] { kw::read_json(garbled); }), garbled);
}

TEST_F(ProjectFiles, WriteJsonThenRead) {
    kw::Json value = {{"cell", "inv_1"}, {"tau_ps", 1.0 / 3.0}, {"pins", {{{"pin", "A"}, {"rise_ff", 2.0}}}}};
    kw::write_json(path("params/inv_1.json"), value);
    EXPECT_EQ(kw::read_json(path("params/inv_1.json")), value);
}

TEST(Field, PresentAndMissing) {
    kw::Json object = {{"cell", "inv_1"}, {"points", kw::Json::array()}};
    EXPECT_EQ(kw::field(object, "cell", "points.json"), "inv_1");

    std::string message = error_of([&] { kw::field(object, "charges", "points.json"); });
    EXPECT_CONTAINS(message, "points.json");
    EXPECT_CONTAINS(message, "missing field charges");

    // an array holds no fields at all
    message = error_of([&] { kw::field(kw::Json::array({1, 2}), "cell", "plan.json"); });
    EXPECT_CONTAINS(message, "plan.json");
    EXPECT_CONTAINS(message, "cell");
}

// ======================================================================
// Text files
// ======================================================================

TEST_F(ProjectFiles, WriteThenReadLeavesNoPartial) {
    std::string text = std::string("line one\r\nline two\n") + '\0' + "after a nul byte";
    std::string file = path("deep/folder/out.txt");
    kw::write_file(file, text);
    EXPECT_EQ(kw::read_file(file), text);
    EXPECT_FALSE(fs::exists(file + ".partial"));

    // a second write replaces the first
    kw::write_file(file, "short\n");
    EXPECT_EQ(kw::read_file(file), "short\n");
    EXPECT_FALSE(fs::exists(file + ".partial"));

    kw::write_file(file, "");
    EXPECT_EQ(kw::read_file(file), "");
}

TEST_F(ProjectFiles, ReadFileMissing) {
    std::string missing = path("absent.txt");
    EXPECT_CONTAINS(error_of([&] { kw::read_file(missing); }), missing);
}

TEST_F(ProjectFiles, WriteFileIntoAFileFails) {
    kw::write_file(path("plain"), "x");
    std::string target = path("plain/inside.txt");
    EXPECT_CONTAINS(error_of([&] { kw::write_file(target, "y"); }), path("plain"));
}

}  // namespace
