// ----------------------------------------------------------------------
// kitlib.cpp    Kit Liberty reader, header, tables and LEF area
// ----------------------------------------------------------------------
#include "kit/kitlib.hpp"

#include "common/error.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace kw {

// ======================================================================
// Groups
// ======================================================================

const std::string *LibGroup::attr(const std::string &name) const {
    for (const auto &[key, value] : simple)
        if (key == name) return &value;
    return nullptr;
}

std::vector<const LibGroup *> LibGroup::children(const std::string &type_name) const {
    std::vector<const LibGroup *> found;
    for (const auto &group : groups)
        if (group->type == type_name) found.push_back(group.get());
    return found;
}

namespace {

// ======================================================================
// Lexer
// ======================================================================

enum class TokenKind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    int line = 0;
};

bool is_word_char(char c) {
    switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
    case ' ': case '\t': case '\n': case '\r': case '\f': case '\v':
        return false;
    default:
        return static_cast<unsigned char>(c) >= 0x20;
    }
}

class Lexer {
public:
    Lexer(const std::string &text, const std::string &file) : text_(text), file_(file) {}

    [[noreturn]] void fail(int line, const std::string &message) const {
        throw Error(file_ + ":" + std::to_string(line) + ": " + message);
    }

    Token next() {
        skip_blank();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size()) return token;

        char c = text_[pos_];
        switch (c) {
        case '(': token.kind = TokenKind::open_paren; break;
        case ')': token.kind = TokenKind::close_paren; break;
        case '{': token.kind = TokenKind::open_brace; break;
        case '}': token.kind = TokenKind::close_brace; break;
        case ':': token.kind = TokenKind::colon; break;
        case ';': token.kind = TokenKind::semicolon; break;
        case ',': token.kind = TokenKind::comma; break;
        case '"': read_string(token); return token;
        default:
            if (!is_word_char(c)) fail(line_, std::string("unexpected character '") + printable(c) + "'");
            read_word(token);
            return token;
        }
        token.text.assign(1, c);
        ++pos_;
        return token;
    }

private:
    static std::string printable(char c) {
        if (static_cast<unsigned char>(c) >= 0x20 && c != 0x7f) return std::string(1, c);
        char code[8];
        std::snprintf(code, sizeof code, "\\x%02x", static_cast<unsigned char>(c));
        return code;
    }

    // backslash, optional trailing blanks, then a newline
    bool at_continuation(std::size_t &after) const {
        std::size_t p = pos_ + 1;
        while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
        if (p < text_.size() && text_[p] == '\n') {
            after = p + 1;
            return true;
        }
        return false;
    }

    void skip_blank() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++pos_;
            } else if (c == '\\') {
                std::size_t after = 0;
                if (!at_continuation(after)) fail(line_, "stray backslash");
                ++line_;
                pos_ = after;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                int start = line_;
                std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string::npos) fail(start, "comment is not closed");
                for (std::size_t p = pos_; p < close; ++p)
                    if (text_[p] == '\n') ++line_;
                pos_ = close + 2;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
                while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
            } else {
                return;
            }
        }
    }

    void read_word(Token &token) {
        token.kind = TokenKind::word;
        std::size_t start = pos_;
        while (pos_ < text_.size() && is_word_char(text_[pos_])) {
            if (text_[pos_] == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/'))
                break;
            ++pos_;
        }
        token.text.assign(text_, start, pos_ - start);
    }

    // Continuations inside a string are dropped; other backslashes are kept as written.
    void read_string(Token &token) {
        token.kind = TokenKind::string;
        int start = line_;
        ++pos_;
        while (true) {
            std::size_t stop = text_.find_first_of("\"\\\n", pos_);
            if (stop == std::string::npos) fail(start, "string is not closed");
            token.text.append(text_, pos_, stop - pos_);
            pos_ = stop;
            char c = text_[pos_];
            if (c == '"') {
                ++pos_;
                return;
            }
            if (c == '\n') {
                token.text += '\n';
                ++line_;
                ++pos_;
                continue;
            }
            std::size_t after = 0;
            if (at_continuation(after)) {
                ++line_;
                pos_ = after;
            } else {
                token.text += '\\';
                ++pos_;
                if (pos_ < text_.size() && text_[pos_] != '\n') token.text += text_[pos_++];
            }
        }
    }

    const std::string &text_;
    const std::string &file_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

// ======================================================================
// LibertyParser
// ======================================================================

const char *describe(const Token &token) {
    switch (token.kind) {
    case TokenKind::word: return "a word";
    case TokenKind::string: return "a string";
    case TokenKind::open_paren: return "'('";
    case TokenKind::close_paren: return "')'";
    case TokenKind::open_brace: return "'{'";
    case TokenKind::close_brace: return "'}'";
    case TokenKind::colon: return "':'";
    case TokenKind::semicolon: return "';'";
    case TokenKind::comma: return "','";
    case TokenKind::end: return "the end of the file";
    }
    return "a token";
}

std::string quoted_text(const Token &token) {
    if (token.kind == TokenKind::end) return describe(token);
    if (token.kind == TokenKind::string) return "\"" + token.text + "\"";
    return "'" + token.text + "'";
}

class LibertyParser {
public:
    LibertyParser(const std::string &text, const std::string &file) : lexer_(text, file) { advance(); }

    std::shared_ptr<LibGroup> top() {
        if (token_.kind == TokenKind::end) lexer_.fail(token_.line, "no library group");
        auto library = std::make_shared<LibGroup>();
        Token name = take_name();
        if (token_.kind != TokenKind::open_paren)
            lexer_.fail(name.line, "expected a library group, found " + quoted_text(name));
        library->type = name.text;
        library->line = name.line;
        library->args = take_arguments(name);
        if (token_.kind != TokenKind::open_brace)
            lexer_.fail(name.line, "expected '{' after " + name.text + "(...), found " + quoted_text(token_));
        take_body(*library, name);
        if (token_.kind != TokenKind::end)
            lexer_.fail(token_.line, "text after the end of group " + name.text + ": " + quoted_text(token_));
        return library;
    }

private:
    void advance() { token_ = lexer_.next(); }

    Token take_name() {
        if (token_.kind != TokenKind::word)
            lexer_.fail(token_.line, "expected an attribute or group name, found " + quoted_text(token_));
        Token name = std::move(token_);
        advance();
        return name;
    }

    std::vector<std::string> take_arguments(const Token &name) {
        std::vector<std::string> args;
        advance();
        if (token_.kind == TokenKind::close_paren) {
            advance();
            return args;
        }
        while (true) {
            if (token_.kind != TokenKind::word && token_.kind != TokenKind::string)
                lexer_.fail(token_.line, "expected a value in " + name.text + "(...), found " + quoted_text(token_));
            args.push_back(std::move(token_.text));
            advance();
            if (token_.kind == TokenKind::close_paren) {
                advance();
                return args;
            }
            if (token_.kind != TokenKind::comma)
                lexer_.fail(token_.line, "expected ',' or ')' in " + name.text + "(...), found " + quoted_text(token_));
            advance();
        }
    }

    // statements up to and including the closing brace
    void take_body(LibGroup &group, const Token &name) {
        advance();
        while (token_.kind != TokenKind::close_brace) {
            if (token_.kind == TokenKind::end)
                lexer_.fail(token_.line, "group " + name.text + " opened at line " + std::to_string(name.line) +
                                             " is not closed");
            take_statement(group);
        }
        advance();
    }

    void take_statement(LibGroup &group) {
        Token name = take_name();

        if (token_.kind == TokenKind::colon) {
            advance();
            if (token_.kind != TokenKind::word && token_.kind != TokenKind::string)
                lexer_.fail(token_.line, "expected a value for " + name.text + ", found " + quoted_text(token_));
            std::string value = std::move(token_.text);
            advance();
            if (token_.kind != TokenKind::semicolon)
                lexer_.fail(name.line, "missing ';' after attribute " + name.text + ", found " + quoted_text(token_));
            advance();
            group.simple.emplace_back(std::move(name.text), std::move(value));
            return;
        }

        if (token_.kind != TokenKind::open_paren)
            lexer_.fail(name.line, "expected ':' or '(' after " + quoted_text(name) + ", found " + quoted_text(token_));
        std::vector<std::string> args = take_arguments(name);

        if (token_.kind == TokenKind::open_brace) {
            auto child = std::make_shared<LibGroup>();
            child->type = name.text;
            child->args = std::move(args);
            child->line = name.line;
            take_body(*child, name);
            group.groups.push_back(std::move(child));
            return;
        }
        if (token_.kind != TokenKind::semicolon)
            lexer_.fail(name.line, "missing ';' after " + name.text + "(...), found " + quoted_text(token_));
        advance();
        group.complex.emplace_back(std::move(name.text), std::move(args));
    }

    Lexer lexer_;
    Token token_;
};

// ======================================================================
// Values
// ======================================================================

std::string where(const LibGroup &library) {
    if (!library.file.empty()) return library.file;
    return "library " + (library.args.empty() ? library.type : library.args.front());
}

bool parse_liberty_number(const std::string &text, double &value) {
    const char *begin = text.c_str();
    char *stop = nullptr;
    value = std::strtod(begin, &stop);
    if (stop == begin) return false;
    while (*stop == ' ' || *stop == '\t' || *stop == '\n' || *stop == '\r') ++stop;
    return *stop == '\0' && std::isfinite(value);
}

std::vector<std::string> split_commas(const std::string &text) {
    std::vector<std::string> items;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        std::string item = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        std::size_t first = item.find_first_not_of(" \t\r\n");
        std::size_t last = item.find_last_not_of(" \t\r\n");
        items.push_back(first == std::string::npos ? std::string() : item.substr(first, last - first + 1));
        if (comma == std::string::npos) return items;
        start = comma + 1;
    }
}

// numbers of one quoted list, or of several unquoted arguments
std::vector<double> number_list(const std::vector<std::string> &args, const std::string &context) {
    std::vector<double> numbers;
    for (const auto &arg : args) {
        for (const auto &item : split_commas(arg)) {
            double value = 0;
            if (!parse_liberty_number(item, value)) throw Error(context + ": '" + item + "' is not a number");
            numbers.push_back(value);
        }
    }
    if (numbers.empty()) throw Error(context + ": empty list");
    return numbers;
}

const std::vector<std::string> *complex_attr(const LibGroup &group, const std::string &name) {
    for (const auto &[key, values] : group.complex)
        if (key == name) return &values;
    return nullptr;
}

std::string group_label(const LibGroup &group) {
    std::string label = group.type;
    if (!group.args.empty()) label += " " + group.args.front();
    return label + " (line " + std::to_string(group.line) + ")";
}

std::vector<double> table_index(const LibGroup &library, const LibGroup &table, const std::string &cell,
                                const std::string &name) {
    std::string context = where(library) + ": cell " + cell + ", " + group_label(table) + ", " + name;
    const auto *args = complex_attr(table, name);
    if (!args) throw Error(context + " is missing");
    return number_list(*args, context);
}

const LibGroup *find_cell(const LibGroup &library, const std::string &full_cell_name) {
    if (const LibGroup *cell = library_cell(library, full_cell_name)) return cell;
    throw Error("unknown cell " + full_cell_name + " in " + where(library));
}

std::string normal_when(const std::string &when) {
    std::string text;
    for (char c : when)
        if (c != ' ' && c != '\t' && c != '\r' && c != '\n') text += c;

    // strip parentheses only when the first one closes at the very end
    while (text.size() >= 2 && text.front() == '(' && text.back() == ')') {
        int depth = 0;
        std::size_t close = 0;
        for (std::size_t i = 0; i < text.size(); ++i) {
            if (text[i] == '(') ++depth;
            if (text[i] == ')' && --depth == 0) {
                close = i;
                break;
            }
        }
        if (close != text.size() - 1) break;
        text = text.substr(1, text.size() - 2);
    }
    return text;
}

bool names_pin(const std::string &list, const std::string &pin) {
    std::istringstream words(list);
    std::string word;
    while (words >> word)
        if (word == pin) return true;
    return false;
}

}  // namespace

// ======================================================================
// Reader
// ======================================================================

std::shared_ptr<LibGroup> read_liberty(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot open Liberty file " + path);
    std::string text;
    in.seekg(0, std::ios::end);
    std::streamoff size = in.tellg();
    in.seekg(0, std::ios::beg);
    if (size > 0) {
        text.resize(static_cast<std::size_t>(size));
        in.read(text.data(), size);
    }
    if (!in) throw Error("cannot read Liberty file " + path);

    LibertyParser parser(text, path);
    auto library = parser.top();
    library->file = path;
    return library;
}

// ======================================================================
// Header
// ======================================================================

LibHeader read_header(const LibGroup &library) {
    std::string context = where(library) + ": library group";

    auto text = [&](const char *name) {
        const std::string *value = library.attr(name);
        if (!value) throw Error(context + " lacks attribute " + name);
        if (value->empty()) throw Error(context + ": attribute " + std::string(name) + " is empty");
        return *value;
    };
    auto number = [&](const char *name) {
        std::string value = text(name);
        double result = 0;
        if (!parse_liberty_number(value, result))
            throw Error(context + ": attribute " + std::string(name) + " is not a number: \"" + value + "\"");
        return result;
    };

    LibHeader header;
    header.time_unit               = text("time_unit");
    header.voltage_unit            = text("voltage_unit");
    header.current_unit            = text("current_unit");
    header.leakage_power_unit      = text("leakage_power_unit");
    header.pulling_resistance_unit = text("pulling_resistance_unit");

    const auto *load_unit = complex_attr(library, "capacitive_load_unit");
    if (!load_unit) throw Error(context + " lacks attribute capacitive_load_unit");
    if (load_unit->size() != 2 || !parse_liberty_number((*load_unit)[0], header.capacitive_load_unit) ||
        (*load_unit)[1].empty())
        throw Error(context + ": attribute capacitive_load_unit must hold a number and a unit name");
    header.capacitive_load_name = (*load_unit)[1];

    header.input_threshold_rise   = number("input_threshold_pct_rise");
    header.input_threshold_fall   = number("input_threshold_pct_fall");
    header.output_threshold_rise  = number("output_threshold_pct_rise");
    header.output_threshold_fall  = number("output_threshold_pct_fall");
    header.slew_lower_rise        = number("slew_lower_threshold_pct_rise");
    header.slew_lower_fall        = number("slew_lower_threshold_pct_fall");
    header.slew_upper_rise        = number("slew_upper_threshold_pct_rise");
    header.slew_upper_fall        = number("slew_upper_threshold_pct_fall");
    header.slew_derate            = number("slew_derate_from_library");
    header.default_max_transition = number("default_max_transition");
    return header;
}

// ======================================================================
// Cells and tables
// ======================================================================

Grid cell_grid(const LibGroup &library, const std::string &full_cell_name) {
    const LibGroup *cell = find_cell(library, full_cell_name);
    for (const auto *pin : cell->children("pin")) {
        for (const auto *timing : pin->children("timing")) {
            for (const auto &table : timing->groups) {
                if (table->type != "cell_rise" && table->type != "cell_fall") continue;
                Grid grid;
                grid.slew = table_index(library, *table, full_cell_name, "index_1");
                grid.load = table_index(library, *table, full_cell_name, "index_2");
                return grid;
            }
        }
    }
    throw Error(where(library) + ": cell " + full_cell_name + " has no cell_rise or cell_fall table");
}

Table kit_table(const LibGroup &library, const std::string &full_cell_name, const std::string &output,
                const std::string &related, const std::string &when, const std::string &kind,
                const std::string &sense) {
    const LibGroup *cell = find_cell(library, full_cell_name);
    std::string arc = "cell " + full_cell_name + ", pin " + output + ", related_pin " + related + ", when \"" +
                      when + "\"" + (sense.empty() ? "" : ", " + sense) + ", " + kind;
    std::string wanted = normal_when(when);

    const LibGroup *pin = nullptr;
    for (const auto *candidate : cell->children("pin"))
        for (const auto &name : candidate->args)
            if (name == output && !pin) pin = candidate;
    if (!pin) throw Error(where(library) + ": cell " + full_cell_name + " has no pin " + output);

    const LibGroup *table = nullptr;
    int matches = 0;
    for (const auto *timing : pin->children("timing")) {
        const std::string *timing_related = timing->attr("related_pin");
        if (!timing_related || !names_pin(*timing_related, related)) continue;
        const std::string *timing_when = timing->attr("when");
        if (normal_when(timing_when ? *timing_when : std::string()) != wanted) continue;
        if (!sense.empty()) {
            const std::string *timing_sense = timing->attr("timing_sense");
            if (!timing_sense || *timing_sense != sense) continue;
        }
        auto tables = timing->children(kind);
        if (tables.empty()) continue;
        if (!table) table = tables.front();
        ++matches;
        if (sense.empty()) break;
    }
    if (!table) throw Error(where(library) + ": no table for " + arc);
    if (matches > 1)
        throw Error(where(library) + ": " + std::to_string(matches) + " timing groups hold the table for " + arc);

    return table_of(library, *table, full_cell_name, arc);
}

const LibGroup *library_cell(const LibGroup &library, const std::string &full_cell_name) {
    for (const auto *cell : library.children("cell"))
        if (!cell->args.empty() && cell->args.front() == full_cell_name) return cell;
    return nullptr;
}

Table table_of(const LibGroup &library, const LibGroup &table, const std::string &full_cell_name,
               const std::string &context_text) {
    Table result;
    result.index_1 = table_index(library, table, full_cell_name, "index_1");
    result.index_2 = table_index(library, table, full_cell_name, "index_2");

    std::string context = where(library) + ": " + context_text + " (line " + std::to_string(table.line) + ")";
    const auto *rows = complex_attr(table, "values");
    if (!rows) throw Error(context + ": values are missing");
    if (rows->size() != result.index_1.size())
        throw Error(context + ": " + std::to_string(rows->size()) + " rows of values for " +
                    std::to_string(result.index_1.size()) + " points of index_1");
    for (std::size_t i = 0; i < rows->size(); ++i) {
        std::string row_context = context + ", row " + std::to_string(i + 1);
        std::vector<double> row = number_list({(*rows)[i]}, row_context);
        if (row.size() != result.index_2.size())
            throw Error(row_context + ": " + std::to_string(row.size()) + " values for " +
                        std::to_string(result.index_2.size()) + " points of index_2");
        result.values.push_back(std::move(row));
    }
    return result;
}

// ======================================================================
// LEF
// ======================================================================

double lef_area(const std::string &lef_path, const std::string &full_cell_name) {
    std::ifstream in(lef_path);
    if (!in) throw Error("cannot open LEF file " + lef_path);

    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(in, line)) {
        ++number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword)) continue;

        if (!inside) {
            std::string name;
            if (keyword == "MACRO" && words >> name && name == full_cell_name) inside = true;
            continue;
        }

        std::string name;
        if (keyword == "END" && words >> name && name == full_cell_name) break;
        if (keyword != "SIZE") continue;

        std::string width_text, by, height_text, semicolon, extra;
        double width = 0, height = 0;
        words >> width_text >> by >> height_text >> semicolon;
        if (by != "BY" || semicolon != ";" || words >> extra || !parse_liberty_number(width_text, width) ||
            !parse_liberty_number(height_text, height) || width <= 0 || height <= 0)
            throw Error(lef_path + ":" + std::to_string(number) + ": macro " + full_cell_name +
                        ": SIZE must read 'SIZE width BY height ;' with positive sizes");
        return width * height;
    }
    if (!inside) throw Error("macro " + full_cell_name + " not found in " + lef_path);
    throw Error(lef_path + ": macro " + full_cell_name + " has no SIZE");
}

}  // namespace kw
