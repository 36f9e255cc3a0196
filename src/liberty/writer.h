#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "ledger/ledger.h"

namespace pl {

// One cell as a complete Liberty library, built from the ledger rows of one criterion.
// Tables with a missing, failed or absent entry are not written; each one is named in
// *left_out. Throws InputError on a header attribute that is missing or garbled and on a
// row that belongs to no arc of the cell.
// Tables named in misses ("PIN/TIMING_TYPE/TABLE", as left_out names them) missed an accuracy
// gate and are left out with the given reason.
std::string write_cell_library(const LibertyHeader& header, const CellConfig& cell,
                               const CellSize& size, const std::vector<LedgerRow>& rows,
                               const std::string& criterion, const std::string& generator,
                               std::vector<std::string>* left_out,
                               const std::map<std::string, std::string>& misses = {});

// Picoseconds in one time unit of the header (time_unit "1ns" gives 1000)
double library_picoseconds(const LibertyHeader& header);

}  // namespace pl
