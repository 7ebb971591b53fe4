// ----------------------------------------------------------------------
// cache.cpp    Content keys of SPICE decks and their includes
// ----------------------------------------------------------------------
#include "spice/cache.hpp"

#include "common/error.hpp"
#include "common/project.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <utility>

namespace kw {

namespace fs = std::filesystem;

namespace {

// ======================================================================
// Digest
// ======================================================================

class Sha256 {
public:
    Sha256() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free)
    {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw Error("sha256: cannot set up an OpenSSL digest context");
    }

    void update(const std::string &data)
    {
        if (EVP_DigestUpdate(context_.get(), data.data(), data.size()) != 1)
            throw Error("sha256: OpenSSL digest update failed");
    }

    // Every field carries a tag and its length, so two different inputs
    // can never run together into the same byte stream.
    void field(const std::string &tag, const std::string &data)
    {
        update(tag + ' ' + std::to_string(data.size()) + '\n');
        update(data);
        update("\n");
    }

    std::string hex()
    {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int length = 0;
        if (EVP_DigestFinal_ex(context_.get(), digest, &length) != 1)
            throw Error("sha256: OpenSSL digest final failed");

        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int i = 0; i < length; ++i) {
            text += digits[digest[i] >> 4];
            text += digits[digest[i] & 15];
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX *)> context_;
};

// ======================================================================
// Reading
// ======================================================================

bool read_text(const fs::path &path, std::string &text)
{
    std::error_code code;
    if (!fs::is_regular_file(path, code))
        return false;
    std::uintmax_t size = fs::file_size(path, code);
    if (code)
        return false;
    std::ifstream in(path, std::ios::binary);
    if (!in)
        return false;
    text.resize(static_cast<size_t>(size));
    in.read(text.data(), static_cast<std::streamsize>(size));
    return static_cast<std::uintmax_t>(in.gcount()) == size;
}

fs::path normal_absolute(const fs::path &path)
{
    return fs::absolute(path).lexically_normal();
}

// ======================================================================
// Directive parsing
// ======================================================================

struct Directive {
    std::string name;                   // lower case, with the dot
    std::vector<std::string> words;     // arguments, quotes removed
};

// Splits a dot line into its directive and arguments; a quoted argument
// may hold spaces. Returns false for lines that are not directives.
bool parse_directive(const std::string &line, Directive &directive, std::string &problem)
{
    size_t at = line.find_first_not_of(" \t");
    if (at == std::string::npos || line[at] != '.')
        return false;

    directive = Directive{};
    size_t end = line.find_first_of(" \t", at);
    directive.name = lower(line.substr(at, end == std::string::npos ? std::string::npos : end - at));
    at = end;

    while (at != std::string::npos) {
        at = line.find_first_not_of(" \t", at);
        if (at == std::string::npos)
            break;
        char quote = line[at];
        if (quote == '"' || quote == '\'') {
            size_t close = line.find(quote, at + 1);
            if (close == std::string::npos) {
                problem = "unterminated quote";
                return true;
            }
            directive.words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            end = line.find_first_of(" \t", at);
            directive.words.push_back(line.substr(at, end == std::string::npos ? std::string::npos : end - at));
            at = end;
        }
    }
    return true;
}

// ======================================================================
// Include walk
// ======================================================================

// Only the named section of a library is followed, never the whole file.
// A one-word .lib line opens a section definition and .endl closes it;
// lines inside a definition count only when that section is called.
class Walk {
public:
    explicit Walk(const std::string &deck_path)
    {
        fs::path deck = normal_absolute(deck_path);
        if (!read_text(deck, deck_text))
            throw Error("cannot read deck " + deck.string());
        texts_[deck.string()] = deck_text;
        whole_done_.insert(deck.string());
        scan(deck, "");
    }

    std::string deck_text;
    std::vector<std::string> order;

    const std::string &text_of(const std::string &path) const { return texts_.at(path); }

private:
    std::map<std::string, std::string> texts_;
    std::set<std::string> whole_done_;
    std::set<std::pair<std::string, std::string>> sections_done_;

    const std::string &reach(const fs::path &target, const fs::path &from, size_t line_number)
    {
        std::string key = target.string();
        auto found = texts_.find(key);
        if (found != texts_.end())
            return found->second;

        std::string text;
        if (!read_text(target, text))
            throw Error(from.string() + ":" + std::to_string(line_number) +
                        ": included file " + key + " is missing or unreadable");
        order.push_back(key);
        return texts_[key] = std::move(text);
    }

    fs::path resolve(const std::string &name, const fs::path &from)
    {
        fs::path path(name);
        if (path.is_absolute())
            return path.lexically_normal();
        return normal_absolute(from.parent_path() / path);
    }

    // An empty section scans the file outside every section definition.
    // Returns false when a named section is not in the file.
    bool scan(const fs::path &file, const std::string &section)
    {
        const std::string &text = texts_.at(file.string());
        bool whole = section.empty();
        bool inside = false;
        bool found = false;
        size_t line_number = 0;

        // Only dot lines are copied out, because model files run to megabytes.
        for (size_t start = 0; start < text.size();) {
            size_t end = text.find('\n', start);
            if (end == std::string::npos)
                end = text.size();
            size_t first = text.find_first_not_of(" \t", start);
            size_t line_start = start;
            start = end + 1;
            ++line_number;
            if (first >= end || text[first] != '.')
                continue;

            std::string line = text.substr(line_start, end - line_start);
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            Directive directive;
            std::string problem;
            if (!parse_directive(line, directive, problem))
                continue;

            const std::string &name = directive.name;
            bool is_include = name == ".include" || name == ".inc";
            bool is_lib = name == ".lib";
            bool is_endl = name == ".endl";
            if (!is_include && !is_lib && !is_endl)
                continue;

            // section boundaries
            if (is_lib && directive.words.size() == 1 && problem.empty()) {
                inside = true;
                if (!whole && lower(directive.words[0]) == section)
                    found = true;
                continue;
            }
            if (is_endl) {
                if (!whole && found)
                    return true;
                inside = false;
                continue;
            }

            bool active = whole ? !inside : found;
            if (!active)
                continue;

            std::string where = file.string() + ":" + std::to_string(line_number);
            if (!problem.empty())
                throw Error(where + ": " + problem + " in " + name + " line");
            if (directive.words.empty())
                throw Error(where + ": " + name + " names no file");

            // followed references
            fs::path target = resolve(directive.words[0], file);
            reach(target, file, line_number);
            if (is_include) {
                if (whole_done_.insert(target.string()).second)
                    scan(target, "");
            } else {
                std::string called = lower(directive.words[1]);
                if (sections_done_.insert({target.string(), called}).second && !scan(target, called))
                    throw Error(where + ": section " + directive.words[1] + " not found in " +
                                target.string());
            }
        }
        return whole || found;
    }
};

}  // namespace

// ======================================================================
// Public entry points
// ======================================================================

std::string sha256_hex(const std::string &data)
{
    Sha256 digest;
    digest.update(data);
    return digest.hex();
}

std::vector<std::string> reached_files(const std::string &deck_path)
{
    return Walk(deck_path).order;
}

std::string cache_key(const std::string &deck_path,
                      const std::string &version_line,
                      const std::vector<std::string> &init_files)
{
    Walk walk(deck_path);

    Sha256 digest;
    digest.field("kornerwatch-key", "1");
    digest.field("deck", walk.deck_text);
    digest.field("version", version_line);

    for (const std::string &init : init_files) {
        std::string text;
        if (!read_text(init, text))
            throw Error("cannot read init file " + init + " for deck " + deck_path);
        digest.field("init-name", fs::path(init).filename().string());
        digest.field("init-text", text);
    }

    for (const std::string &path : walk.order) {
        digest.field("file-path", path);
        digest.field("file-text", walk.text_of(path));
    }
    return digest.hex();
}

}  // namespace kw
