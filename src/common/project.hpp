// ----------------------------------------------------------------------
// project.hpp    Kit paths, build folders and JSON files
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace kw {

using Json = nlohmann::json;

struct Kit {
    std::string name;
    std::string root;     // $PDK_ROOT/NAME

    std::string models() const { return root + "/libs.tech/combined/sky130.lib.spice"; }
    std::string netlist() const { return root + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }
    std::string liberty() const { return root + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"; }
    std::string lef() const { return root + "/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"; }
};

// the kit NAME under $PDK_ROOT (default /opt/pdk); throws when its model library,
// netlist, Liberty or LEF is missing
Kit find_kit(const std::string &name);

Json read_json(const std::string &path);                     // throws naming the path
void write_json(const std::string &path, const Json &value); // makes the folder
std::string read_file(const std::string &path);              // throws naming the path
void write_file(const std::string &path, const std::string &text);
void make_folder(const std::string &path);
std::string lower(std::string text);
std::string trimmed(const std::string &text);                 // without blanks, tabs and CR at either end

// field of a JSON object, or an error naming the file and the key
const Json &field(const Json &object, const std::string &key, const std::string &source);

}  // namespace kw
