// ----------------------------------------------------------------------
// rows.hpp    Committed TOML files of one row array
// ----------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

#include "common/error.hpp"

namespace kw {

// The rows of the array of tables `array` in a committed file, none when the file has no such
// array. Throws naming the file when it is missing or garbled (with the line), holds another
// top-level key, or has a row that is not a table or holds a key outside `keys` (with the row,
// counted from 1).
std::vector<toml::table> read_rows(const std::string &path, const std::string &array,
                                   const std::vector<std::string> &keys);

// value of one key of a row; throws naming the row (where) when the key is missing or not of the type
template <typename T>
T required_value(const toml::table &row, const std::string &key, const std::string &type, const std::string &where) {
    if (!row.contains(key)) throw Error(where + ": lacks " + key);
    std::optional<T> value = row[key].value<T>();
    if (!value) throw Error(where + ": " + key + " is not " + type);
    return *value;
}

}  // namespace kw
