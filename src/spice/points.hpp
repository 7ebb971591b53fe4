// ----------------------------------------------------------------------
// points.hpp    JSON form of arcs and bench points
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "spice/bench.hpp"

namespace kw {

Json arc_json(const Arc &arc);
Arc arc_from_json(const Json &json, const std::string &source);
Json point_json(const BenchPoint &point);
BenchPoint point_from_json(const Json &json, const std::string &source);

// seconds to load sky130.lib.spice once, from the cost report
constexpr double library_load_s = 9.0;

}  // namespace kw
