// ----------------------------------------------------------------------
// models.cpp    Device models of a section of the kit's model library
// ----------------------------------------------------------------------
#include "kit/models.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include "common/error.hpp"
#include "common/project.hpp"

namespace kw {

namespace {

std::vector<std::string> words_of(const std::string &line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

std::string unquoted(std::string word) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        word = word.substr(1, word.size() - 2);
    return word;
}

}  // namespace

std::string device_models(const std::string &library, const std::string &section) {
    std::ifstream in(library);
    if (!in) throw Error(library + ": the kit's model library is missing or unreadable");
    std::filesystem::path folder = std::filesystem::path(library).parent_path();

    std::string out = "* models: section " + section + " of " + library + " up to its FET models\n";
    bool inside = false;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string text = trimmed(line);
        auto words = words_of(text);
        std::string where = library + ":" + std::to_string(number);
        if (!inside) {
            inside = words.size() == 2 && lower(words[0]) == ".lib" && lower(words[1]) == lower(section);
            continue;
        }
        if (text.empty() || text[0] == '*') continue;
        std::string directive = lower(words[0]);
        if (directive == ".param" || text[0] == '+') {
            out += text + "\n";
            continue;
        }
        if (directive == ".include" || directive == ".inc") {
            if (words.size() != 2) throw Error(where + ": an include of section " + section + " names no single file");
            std::string name = unquoted(words[1]);
            std::filesystem::path path(name);
            if (path.is_relative()) path = folder / path;
            out += ".include \"" + path.lexically_normal().string() + "\"";
            if (std::filesystem::path(name).lexically_normal() == std::filesystem::path(fet_models_file)) return out;
            out += "\n";
            continue;
        }
        if (directive == ".endl")
            throw Error(where + ": section " + section + " ends without including " + fet_models_file);
        throw Error(where + ": section " + section + " has '" + text + "' before its FET models, which the decks "
                    "do not load apart from the section");
    }
    if (!inside) throw Error(library + ": no section " + section);
    throw Error(library + ": section " + section + " ends without including " + fet_models_file);
}

}  // namespace kw
