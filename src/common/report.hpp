// ----------------------------------------------------------------------
// report.hpp    Head lines and numbers of generated reports
// ----------------------------------------------------------------------
#pragma once

#include <string>

namespace kw {

// commit of the checkout, with "+changes" when the tree differs from it; "no commit" outside git
std::string commit_label();

// first lines of every generated report
std::string report_head(const std::string &title, const std::string &command);

// one number in a printf pattern, such as "%.2f"
std::string formatted(const char *pattern, double value);

// rise or fall
inline std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace kw
