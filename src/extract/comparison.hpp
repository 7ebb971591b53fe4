// ----------------------------------------------------------------------
// comparison.hpp    Verdict of netgen's comparison with the kit
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "catalogue/catalogue.hpp"

namespace kw {

// Judges netgen's report of an extraction against the kit's netlist of the cell. Only a unique
// match with no property error, no pin change and no mismatch passes, because netgen ends a
// comparison with a doubled length in "Circuits match uniquely." and reports the property error on
// the next line. Throws naming the cell and the report on anything else, an empty report, a report
// of another cell, and a report with no final result or with more than one.
void judge_comparison(const std::string &report, const CellSpec &cell, const std::string &source);

}  // namespace kw
