#pragma once

#include <string>
#include <vector>

namespace pl {

// Joins per-cell libraries from write_cell_library into one library. Their headers must
// agree, a template name must mean the same grid everywhere and a cell may appear once.
// Throws InputError naming the file and line of the first conflict.
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& generator);

}  // namespace pl
