// ----------------------------------------------------------------------
// support.hpp    Helpers shared by the unit tests
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.hpp"

namespace kw_test {

// message of the kw::Error that an action throws; the test fails when none is thrown
template <typename Action>
std::string error_of(Action action) {
    try {
        action();
    } catch (const kw::Error &error) {
        return error.what();
    }
    ADD_FAILURE() << "no kw::Error was thrown";
    return "";
}

// every fragment must stand in the message
inline void expect_mentions(const std::string &message, const std::vector<std::string> &fragments) {
    for (const std::string &fragment : fragments)
        EXPECT_NE(message.find(fragment), std::string::npos) << "\"" << fragment << "\" missing from: " << message;
}

}  // namespace kw_test
