// ----------------------------------------------------------------------
// baseline.hpp    Committed watched values of one condition
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "common/project.hpp"
#include "watch/values.hpp"
#include "watch/watch_list.hpp"

namespace kw {

// The baseline document of one condition. Numbers are written so that they read back
// exactly. Throws naming the condition and the item on a value that is not finite.
Json values_json(const WatchValues &values, const std::string &command);

// Values of a baseline file, in watch-list order. Throws naming the file, and the state-edge or
// key where there is one, when the file is missing, garbled or truncated, holds another
// condition, lacks a watched state-edge, holds one twice or one the watch list does not hold,
// lacks a key or holds an unknown one, or on a value that is not a finite number, a tau_ps that
// is not positive, or an unknown sense, form or input edge.
WatchValues read_baseline(const std::string &path, const WatchList &watch, const std::string &condition);

}  // namespace kw
