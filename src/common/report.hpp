// ----------------------------------------------------------------------
// report.hpp    Head lines and numbers of generated reports
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

// commit of the checkout, with "+changes" when the tree differs from it; "no commit" outside git
std::string commit_label();

// first lines of every generated report
std::string report_head(const std::string &title, const std::string &command);

// the commit that a line written by report_head names, or "" for any other line
std::string report_commit(const std::string &line);

// trimmed cells of a Markdown table row, "| a | b |" giving a and b; none for a line that is
// not a row
std::vector<std::string> table_cells(const std::string &line);

// one number in a printf pattern, such as "%.2f"
std::string formatted(const char *pattern, double value);

// rise or fall
inline std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace kw
