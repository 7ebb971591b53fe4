// ----------------------------------------------------------------------
// compare.hpp    Table values of two written libraries
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

// Every delay and transition table of one library against the same table of another, a table
// being named by its cell, pin, related pin, when, timing_sense and kind. Values are compared at
// the index points that both tables hold; a table whose indices differ is listed and compared
// there too. The change of a value is |a - b| / max(|a|, |b|), zero where both are zero.
struct LibraryComparison {
    std::size_t tables = 0;
    std::size_t values = 0;
    double largest_change = 0;
    std::string largest_at;                   // table and point of the largest change
    std::vector<std::string> other_indices;   // tables whose index_1 or index_2 differ
};

// Throws naming the file on a missing or garbled library, and naming the table on one that either
// library lacks or holds twice.
LibraryComparison compare_libraries(const std::string &path, const std::string &against);

}  // namespace kw
