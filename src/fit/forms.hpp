// ----------------------------------------------------------------------
// forms.hpp    Committed model form of each state-edge
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "fit/model.hpp"

namespace kw {

// The two-stage form must cut the one-stage form's worst training residual by this share,
// unless the one-stage form misses the bound on its own training points.
constexpr double two_stage_cut = 1.0 / 3.0;

// whether the two-stage residual cuts the one-stage one by two_stage_cut, the first library's rule alone
bool cuts_a_third(double one_stage_worst, double two_stage_worst);

// worst training residuals in bounds, the larger of delay and output slew: the two-stage form
// where it cuts the one-stage residual by a third, or where the one-stage residual is above 1
// and the two-stage one is smaller
Form choose_form(double one_stage_worst, double two_stage_worst);

struct FormChoice {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    Form form = Form::OneStage;
    double one_stage_worst = 0;
    double two_stage_worst = 0;
};

struct FormFile {
    std::string path;
    bool present = false;
    std::vector<FormChoice> rows;
};

// A missing file reads as present = false. Throws naming the file on a row whose cell is not
// in the catalogue, whose arc is not one of the cell's, whose edge or form is unknown, or
// that repeats another.
FormFile read_forms(const std::string &path, const std::vector<CellSpec> &catalogue);

// form of one state-edge of a cell with an internal stage; throws naming the cell and arc
// when the file is missing or holds no row for it
Form form_of(const FormFile &file, const std::string &cell, const std::string &arc, const std::string &output_edge);

// throws when the file names a cell that has no internal stage
void check_no_rows(const FormFile &file, const std::string &cell);

// text of the committed file, rows in the order given
std::string forms_text(const std::vector<FormChoice> &rows, const std::string &command);

}  // namespace kw
