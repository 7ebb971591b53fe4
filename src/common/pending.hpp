// ----------------------------------------------------------------------
// pending.hpp    Rows of signoff/pending that a list stands behind
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

// Keys of signoff/pending that start with prefix, in file order. A row is a key, blanks and a
// reason; throws naming the file when it is missing or a row under the prefix has no reason.
std::vector<std::string> pending_keys(const std::string &path, const std::string &prefix);

// Throws naming the file unless the keys under prefix are exactly prefix + each name, so that a
// committed list and signoff/pending say the same.
void check_pending(const std::string &path, const std::string &prefix, const std::vector<std::string> &names);

}  // namespace kw
