#pragma once

#include <string>
#include <vector>

namespace pl {

// Joins per-cell libraries from write_cell_library into one library. Their headers must
// agree line by line and a cell may appear once. A template is kept once per grid; one whose
// name an earlier file gives to another grid is renamed to the first NAME_2, NAME_3, ... that no
// file uses, and the tables of its own file follow it. Every table must name a template of its
// own file (or scalar). Throws InputError naming the file and line of the first conflict.
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& generator);

}  // namespace pl
