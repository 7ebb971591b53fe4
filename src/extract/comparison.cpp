// ----------------------------------------------------------------------
// comparison.cpp    Verdict of netgen's comparison with the kit
// ----------------------------------------------------------------------
#include "extract/comparison.hpp"

#include <sstream>

#include "common/error.hpp"

namespace kw {

void judge_comparison(const std::string &report, const CellSpec &cell, const std::string &source) {
    auto fail = [&](const std::string &message) { throw Error(cell.name + ": " + source + ": " + message); };
    std::string name = cell.full_name();
    std::string final_prefix = "Final result: ";
    std::string same_class = "Device classes " + name + " and " + name + " are equivalent.";

    std::istringstream lines(report);
    std::string line, final_result;
    int finals = 0;
    bool named = false, property_errors = false, mismatch = false, pins_altered = false;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.rfind(final_prefix, 0) == 0) {
            ++finals;
            final_result = line.substr(final_prefix.size());
        }
        named = named || line == same_class;
        property_errors = property_errors || line == "Property errors were found.";
        mismatch = mismatch || line.find("**Mismatch**") != std::string::npos;
        pins_altered = pins_altered || line.rfind("Cell pin lists for ", 0) == 0;
    }

    if (report.empty()) fail("netgen's report is empty");
    if (finals == 0) fail("netgen's report has no final result");
    if (finals > 1) fail("netgen's report has " + std::to_string(finals) + " final results, not one");
    if (!named) fail("netgen's report does not compare " + name + " with itself");
    if (final_result != "Circuits match uniquely.") fail("netgen: " + final_result);
    if (property_errors) fail("netgen: the circuits match uniquely, but property errors were found");
    if (pins_altered) fail("netgen: the pin lists were altered to match");
    if (mismatch) fail("netgen: the report holds a mismatch");
}

}  // namespace kw
