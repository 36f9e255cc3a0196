#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "ledger/ledger.h"

namespace pl {

// Parts measured apart from the arcs, each from a ledger of its own. A part that is not given is
// neither written nor left out, because the unmet list names it until its ledger is committed;
// rows of such a part are refused.
struct CellParts {
  bool pulse_width = false;  // min_pulse_width groups of the cell's [[pulse]]
  bool leakage = false;      // leakage_power groups and cell_leakage_power
};

// One cell as a complete Liberty library, built from the ledger rows of one criterion.
// Tables with a missing, failed or absent entry are not written; each one is named in
// *left_out. Throws InputError on a header attribute that is missing or garbled and on a
// row that belongs to no arc of the cell.
// Tables named in misses (by table_label) missed an accuracy gate and are left out with the
// given reason. A miss that names no table of the cell throws.
// An arc with side states has a table for each state and an unconditioned one derived from
// them (set_by). For each table name they are written or left out together, in one left-out
// item that names every state that failed. A constraint gets a timing group for each state
// (when, sdf_cond) followed by the unconditioned group, and a delay the unconditioned group only.
// The clock's pulse widths follow the constraints' rules, with the unconditioned group last on
// the pin, since OpenSTA keeps only the last min_pulse_width group that it reads.
// Leakage is written only when every state has a value; otherwise all of it is left out.
std::string write_cell_library(const LibertyHeader& header, const CellConfig& cell,
                               const CellSize& size, const std::vector<LedgerRow>& rows,
                               const std::string& criterion, const std::string& generator,
                               std::vector<std::string>* left_out,
                               const std::map<std::string, std::string>& misses = {},
                               const CellParts& parts = {});

// PIN/TIMING_TYPE/TABLE, and for one side state its when after it
// (D/setup_rising/rise_constraint when "!SE & SI", CLK/min_pulse_width/rise_constraint)
std::string table_label(const std::string& pin, const std::string& timing_type,
                        const std::string& table, const std::string& when = "");

// Picoseconds in one time unit of the header (time_unit "1ns" gives 1000)
double library_picoseconds(const LibertyHeader& header);

// Label of the leakage of a cell in left-out items (VDD/leakage/leakage_power)
std::string leakage_label();

}  // namespace pl
