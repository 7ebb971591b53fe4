// ----------------------------------------------------------------------
// error.hpp    Error type shared by every stage
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace kw {

struct Error : std::runtime_error {
    explicit Error(const std::string &what) : std::runtime_error(what) {}
};

}  // namespace kw
