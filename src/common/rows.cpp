// ----------------------------------------------------------------------
// rows.cpp    Committed TOML files of one row array
// ----------------------------------------------------------------------
#include "common/rows.hpp"

#include <algorithm>
#include <filesystem>

#include "common/error.hpp"

namespace kw {

std::vector<toml::table> read_rows(const std::string &path, const std::string &array,
                                   const std::vector<std::string> &keys) {
    if (!std::filesystem::exists(path)) throw Error(path + ": no such file");
    toml::table file;
    try {
        file = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        throw Error(path + ": line " + std::to_string(error.source().begin.line) + ": " +
                    std::string(error.description()));
    }
    for (const auto &[key, node] : file)
        if (key.str() != array) throw Error(path + ": unknown key " + std::string(key.str()));

    std::vector<toml::table> rows;
    auto *list = file[array].as_array();
    if (!list) {
        if (file.contains(array))
            throw Error(path + ": no [[" + array + "]] table; " + array + " is not an array of tables");
        return rows;
    }
    for (auto &node : *list) {
        std::string where = path + ": row " + std::to_string(rows.size() + 1);
        auto *table = node.as_table();
        if (!table) throw Error(where + ": [[" + array + "]] is not a table");
        for (const auto &[key, value] : *table)
            if (std::find(keys.begin(), keys.end(), std::string(key.str())) == keys.end())
                throw Error(where + ": unknown key " + std::string(key.str()) + " in a [[" + array + "]] row");
        rows.push_back(*table);
    }
    return rows;
}

}  // namespace kw
