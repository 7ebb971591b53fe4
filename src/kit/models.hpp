// ----------------------------------------------------------------------
// models.hpp    Device models of a section of the kit's model library
// ----------------------------------------------------------------------
#pragma once

#include <string>

namespace kw {

// file of the FET models, whose include ends the part of a section that the decks load
constexpr const char *fet_models_file = "continuous/models_fet.spice";

// The lines of section SECTION of the kit's model library LIBRARY (sky130.lib.spice) from its
// first line to its include of the FET models, each include made absolute against the library's
// folder: the section's own parameters, the parameter files and the global and FET models. The
// bipolar, diode, resistor, capacitor and legacy discrete models that the section includes after
// them are left out, because no cell of the catalogue instantiates one and they made up most of
// a deck's load time (datasheet section 7). The first line is a comment naming the
// library and section. Throws naming the library on a missing or unreadable file, a section that
// it lacks, a section without the FET include, and any line before that include other than a
// .param or its continuation, an .include, a comment or a blank line.
std::string device_models(const std::string &library, const std::string &section);

}  // namespace kw
