// ----------------------------------------------------------------------
// rows.hpp    Committed TOML files of one row array
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace kw {

// The rows of the array of tables `array` in a committed file, none when the file has no such
// array. Throws naming the file when it is missing or garbled (with the line), holds another
// top-level key, or has a row that is not a table or holds a key outside `keys` (with the row,
// counted from 1).
std::vector<toml::table> read_rows(const std::string &path, const std::string &array,
                                   const std::vector<std::string> &keys);

}  // namespace kw
