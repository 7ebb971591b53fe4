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

// seconds to load sky130.lib.spice once; make cost has measured 6.2 to 9.9 s, varying between runs
constexpr double library_load_s = 7.0;

}  // namespace kw
