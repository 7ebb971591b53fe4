// ----------------------------------------------------------------------
// study.hpp    Training grid study of slew count and knee
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/settings.hpp"
#include "fit/model.hpp"

namespace kw {

// largest worst training residual, in bounds, that a choice of the study may leave; the rest of
// the bound is kept for what lies between the training points
constexpr double study_training_margin = 0.8;

// one state-edge of the study
struct StudyEdge {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    std::string reason;         // why it is studied
};

// Throws naming the file and row on a missing or garbled file, an unknown key, a state-edge that
// is not in the catalogue, an empty reason, a repeated row or a file without rows.
std::vector<StudyEdge> read_study_edges(const std::string &path, const std::vector<CellSpec> &catalogue);

// one training grid and knee, with its cost and its worst training residual over the studied edges
struct StudyCase {
    int slews = 0;
    SlewKnee knee = SlewKnee::Fade;
    double points = 0;                 // planned points of the first library
    double worst_training = 0;         // in bounds, the larger of delay and output slew
};

// The cheapest case whose worst training residual is at most the margin, the smaller residual
// between cases of equal cost; with none within the margin, the smallest residual, the cheaper
// between equal ones. Throws on no cases, a non-finite or negative figure, or a slew count below 2.
StudyCase choose_study(const std::vector<StudyCase> &cases, double margin = study_training_margin);

// fits every studied state-edge at each slew count (build folder study/sN) with each knee and
// both forms where the cell has an internal stage, and writes reports/training_study.md
int run_study(const Settings &settings, const std::string &study_folder, const std::vector<int> &slew_counts,
              const std::string &edges_path);

}  // namespace kw
