#pragma once

#include <string>

#include "cache/cache.h"

namespace pl {

// pushout leakage: every kit leakage state of one cell into a ledger of its own, and where a folder
// is given, each state's storing transient and operating point as standalone decks
int leakage_command(const std::string& cell_path, const std::string& out, const CacheFiles& cache_files,
                    const std::string& deck_folder);

}  // namespace pl
