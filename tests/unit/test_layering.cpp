// ----------------------------------------------------------------------
// test_layering.cpp    Each stage includes only the stages below it
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

// src/ folders from the bottom up: a file may include its own folder and those before it
const std::vector<std::string> layers{"common", "kit", "catalogue", "spice", "extract",
                                      "fit",    "liberty", "proofs", "watch"};

int rank_of(const std::string &folder) {
    auto found = std::find(layers.begin(), layers.end(), folder);
    return found == layers.end() ? -1 : int(found - layers.begin());
}

TEST(Layering, NoStageIncludesAStageAboveIt) {
    fs::path source = fs::path(KW_SOURCE_DIR) / "src";
    const std::regex include_line(R"re(^\s*#\s*include\s+"([a-z_]+)/[^"]+")re");
    int files = 0;
    for (const auto &entry : fs::recursive_directory_iterator(source)) {
        if (!entry.is_regular_file() || entry.path().parent_path() == source) continue;
        std::string folder = entry.path().parent_path().filename().string();
        int rank = rank_of(folder);
        ASSERT_GE(rank, 0) << "src/" << folder << " is not among the layers of this test";
        ++files;

        std::ifstream in(entry.path());
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            std::smatch match;
            if (!std::regex_search(line, match, include_line)) continue;
            int included = rank_of(match[1]);
            EXPECT_GE(included, 0) << entry.path() << ":" << number << " includes an unknown folder " << match[1];
            EXPECT_LE(included, rank) << entry.path() << ":" << number << " includes " << match[1]
                                      << ", which lies above " << folder;
        }
    }
    EXPECT_GT(files, 40);
}

}  // namespace
