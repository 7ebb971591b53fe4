// ----------------------------------------------------------------------
// pending.cpp    Rows of signoff/pending that a list stands behind
// ----------------------------------------------------------------------
#include "common/pending.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace kw {

std::vector<std::string> pending_keys(const std::string &path, const std::string &prefix) {
    if (!std::filesystem::exists(path)) throw Error(path + ": no such file");
    std::ifstream file(path);
    std::vector<std::string> keys;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string key, reason;
        if (!(words >> key) || key.compare(0, prefix.size(), prefix) != 0) continue;
        if (!(words >> reason)) throw Error(path + ": row " + key + " gives no reason");
        keys.push_back(key);
    }
    return keys;
}

void check_pending(const std::string &path, const std::string &prefix, const std::vector<std::string> &names) {
    std::vector<std::string> keys = pending_keys(path, prefix);
    for (const auto &name : names)
        if (std::find(keys.begin(), keys.end(), prefix + name) == keys.end())
            throw Error(path + ": no row " + prefix + name);
    for (const auto &key : keys) {
        bool named = std::any_of(names.begin(), names.end(), [&](const std::string &name) { return key == prefix + name; });
        if (!named) throw Error(path + ": row " + key + " stands behind no listed item");
    }
}

}  // namespace kw
