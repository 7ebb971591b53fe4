// ----------------------------------------------------------------------
// project.cpp    Kit paths, build folders and JSON files
// ----------------------------------------------------------------------
#include "common/project.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace kw {

namespace fs = std::filesystem;

Kit find_kit(const std::string &name) {
    const char *pdk_root = std::getenv("PDK_ROOT");
    Kit kit;
    kit.name = name;
    kit.root = std::string(pdk_root && *pdk_root ? pdk_root : "/opt/pdk") + "/" + name;
    if (!fs::is_directory(kit.root)) throw Error("kit " + name + " is not on this machine (no folder " + kit.root + ")");
    for (const auto &path : {kit.models(), kit.netlist(), kit.liberty(), kit.lef()})
        if (!fs::is_regular_file(path)) throw Error("kit " + name + ": missing file " + path);
    return kit;
}

std::string read_file(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lower(std::string text) {
    for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trimmed(const std::string &text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

void make_folder(const std::string &path) {
    if (path.empty()) return;
    std::error_code error;
    fs::create_directories(path, error);
    if (error) throw Error("cannot make folder " + path + ": " + error.message());
}

void write_file(const std::string &path, const std::string &text) {
    make_folder(fs::path(path).parent_path().string());
    std::string temporary = path + ".partial";
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out) throw Error("cannot write " + path);
        out << text;
        if (!out) throw Error("cannot write " + path);
    }
    fs::rename(temporary, path);
}

Json read_json(const std::string &path) {
    std::string text = read_file(path);
    try {
        return Json::parse(text);
    } catch (const Json::exception &error) {
        throw Error(path + ": " + error.what());
    }
}

void write_json(const std::string &path, const Json &value) { write_file(path, value.dump(1) + "\n"); }

const Json &field(const Json &object, const std::string &key, const std::string &source) {
    if (!object.is_object() || !object.contains(key)) throw Error(source + ": missing field " + key);
    return object.at(key);
}

}  // namespace kw
