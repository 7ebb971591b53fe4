// ----------------------------------------------------------------------
// cache.hpp    Content keys of SPICE decks and their cached output
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

std::string sha256_hex(const std::string &data);

// every file reached from a deck through .include and .lib, transitively,
// with paths resolved relative to the including file; throws on a missing file
std::vector<std::string> reached_files(const std::string &deck_path);

// SHA-256 over the deck's text, the ngspice version line, the init files and every reached file
std::string cache_key(const std::string &deck_path,
                      const std::string &version_line,
                      const std::vector<std::string> &init_files);

}  // namespace kw
