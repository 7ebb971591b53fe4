// ----------------------------------------------------------------------
// drift.hpp    Watched values against a baseline
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "watch/values.hpp"

namespace kw {

enum class ToleranceKind { Relative, Absolute };

struct Tolerance {
    std::string value;          // one of numeric_value_names()
    ToleranceKind kind = ToleranceKind::Relative;
    double amount = 0;          // share of the baseline, or ps per ps for k
};

struct Tolerances {
    std::vector<Tolerance> items;

    // throws on a name it does not hold
    const Tolerance &of(const std::string &value) const;
};

// value names with a tolerance, in report order (all but sense and form)
const std::vector<std::string> &numeric_value_names();

// k is absolute, every other numeric value relative; throws on a name that is not numeric
ToleranceKind kind_of(const std::string &value);
std::string kind_name(ToleranceKind kind);   // relative or absolute

// (now - baseline) / |baseline| or now - baseline; a relative change from a zero baseline is
// zero when now is zero too and infinite otherwise
double change_of(double baseline, double now, ToleranceKind kind);

// item of tau and p_inv
inline const std::string inverter_item = "inv_1";

// a numeric value of one state-edge: g, p, k, Cin, delay or slew
double edge_value(const EdgeValues &edge, const std::string &value);

// the state-edges of `other` in the order of `values`; throws naming both conditions when the
// two hold different state-edges or either holds one twice
std::vector<const EdgeValues *> paired_edges(const WatchValues &values, const WatchValues &other);

struct DriftRow {
    std::string condition;
    std::string baseline_condition;
    std::string item;            // WatchedEdge::name(), or inv_1 for tau and p_inv
    std::string value;
    std::string baseline_text;
    std::string now_text;
    double baseline = 0;
    double now = 0;
    double change = 0;
    double tolerance = 0;
    bool exact = false;          // sense and form
    bool outside = false;        // |change| > tolerance, or a differing text where exact
};

// tau and p_inv first, then each state-edge in the baseline's order with g, p, k, Cin, delay,
// slew, sense and form. Throws naming both conditions when they hold different state-edges.
std::vector<DriftRow> drift_rows(const WatchValues &baseline, const WatchValues &now, const Tolerances &tolerances);

std::size_t outside_count(const std::vector<DriftRow> &rows);

// |change| over the tolerance of a numeric row; throws on an exact row or a tolerance that is not
// finite and positive
double share_of_tolerance(const DriftRow &row);

// the numeric row whose change is the largest share of its tolerance, the first of equal ones;
// nullptr when no row is numeric
const DriftRow *largest_share(const std::vector<DriftRow> &rows);

// Decimals of a change printed in the unit of its tolerance (percent, or ps per ps for k): enough
// to show the tolerance to two significant digits, and at least one. Throws unless the tolerance
// is finite and positive.
int change_decimals(double tolerance_in_unit);

// a row's change in the drift table: percent for a relative value, ps per ps for k, signed, with
// change_decimals of its tolerance; same or the new text for sense and form
std::string table_change(const DriftRow &row);

// One section of reports/drift.md: a sentence on what the condition changes (about), the count
// of rows outside, the largest change as a share of its tolerance, and one table row an item.
std::string drift_section(int number, const std::string &reference, const std::string &condition,
                          const std::string &about, const std::vector<DriftRow> &rows);

// markdown table and a sentence naming every row outside
std::string drift_text(const std::vector<DriftRow> &rows);

// one console line a row
std::string drift_lines(const std::vector<DriftRow> &rows);

}  // namespace kw
