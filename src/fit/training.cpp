// ----------------------------------------------------------------------
// training.cpp    Training points of each state-edge
// ----------------------------------------------------------------------
#include "fit/training.hpp"

#include <map>

#include "common/error.hpp"
#include "spice/points.hpp"

namespace kw {

std::vector<TrainingGroup> training_groups(const Json &measured, const std::string &source) {
    std::map<std::string, size_t> index;
    std::vector<TrainingGroup> groups;
    for (const auto &row : field(measured, "points", source)) {
        if (field(row, "kind", source).get<std::string>() != "training") continue;
        Arc arc = arc_from_json(field(row, "arc", source), source);
        bool output_rise = field(row, "output_edge", source).get<std::string>() == "rise";
        bool input_rise = field(row, "input_edge", source).get<std::string>() == "rise";
        std::string key = arc.id() + "/" + (output_rise ? "rise" : "fall");
        auto found = index.find(key);
        if (found == index.end()) {
            index[key] = groups.size();
            groups.push_back(TrainingGroup{arc, output_rise, input_rise, {}});
        } else if (groups[found->second].input_rise != input_rise) {
            throw Error(source + ": " + key + " is reached by both input edges");
        }
        Point point;
        point.slew_ps = field(row, "slew_ps", source).get<double>();
        point.load_ff = field(row, "load_ff", source).get<double>();
        point.delay_ps = field(row, "delay_ps", source).get<double>();
        point.out_slew_ps = field(row, "out_slew_ps", source).get<double>();
        groups[index[key]].points.push_back(point);
    }
    return groups;
}

}  // namespace kw
