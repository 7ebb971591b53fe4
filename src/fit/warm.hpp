// ----------------------------------------------------------------------
// warm.hpp    Committed answer of a whole library, from which its fits start
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "fit/model.hpp"
#include "fit/params.hpp"

namespace kw {

// one state-edge of the committed answer
struct WarmRow {
    std::string cell;
    std::string arc;           // Arc::id()
    bool output_rise = false;
    EdgeModel model;
};

struct WarmFile {
    std::string path;
    std::string condition;     // condition of the fit that wrote it
    std::vector<WarmRow> rows;
};

// The file that make sample writes beside the committed library: the line naming its generator,
// the condition and every fitted state-edge of the cells given, one a line. Throws naming the
// cell and state-edge on a parameter that is not a finite number.
std::string warm_file_text(const std::vector<FittedCell> &cells, const std::string &condition,
                           const std::string &command);

// Throws naming the path on a missing file, one that is not JSON, a missing or mistyped key, an
// output edge other than rise or fall, an unknown form or knee, a parameter that is not a finite
// number, and a state-edge given twice. A row whose form or parameter count differs from what a
// fit asks is read, and warm_start falls back on it.
WarmFile read_warm_file(const std::string &path);

// The start of one requested state-edge: the file's model where its form, knee and parameter
// counts are the request's, else none and the reason, for the fit to take the fixed list of starts.
struct WarmStart {
    bool found = false;
    EdgeModel model;
    std::string reason;        // why there is none, naming the file
};
WarmStart warm_start(const WarmFile &file, const std::string &cell, const EdgeRequest &request);

}  // namespace kw
