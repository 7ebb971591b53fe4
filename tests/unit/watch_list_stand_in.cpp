// ----------------------------------------------------------------------
// watch_list_stand_in.cpp    Weak WatchList::edges for the unit tests
// ----------------------------------------------------------------------
#include "watch/watch_list.hpp"

namespace kw {

// The watch-list reader is written on another branch, and the tests of the baseline need
// edges() to link. This definition is weak, so the library's own takes over wherever both are
// linked; the file is to be deleted when watch_list.cpp lands.
__attribute__((weak)) std::vector<WatchedEdge> WatchList::edges() const {
    std::vector<WatchedEdge> out;
    for (const auto &arc : arcs)
        for (const char *output : {"rise", "fall"}) out.push_back({arc.cell, arc.arc, output});
    return out;
}

}  // namespace kw
