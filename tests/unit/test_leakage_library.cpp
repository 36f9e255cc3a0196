#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "ledger/ledger.h"
#include "liberty/writer.h"
#include "liberty_support.h"

namespace pl {
namespace {

// A leakage ledger holds one row a state with group leakage and no pin, related_pin or
// timing_type, and the liberty command reads it with read_ledger
TEST(LeakageLibrary, RowsWithoutPinAreRead) {
  std::vector<LedgerRow> rows;
  ASSERT_NO_THROW(rows = read_ledger(std::string(PROJECT_ROOT) + "/tests/cases/ledger/leakage.csv"));
  ASSERT_EQ(rows.size(), 8u);

  CellConfig cell = read_cell_config(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
  std::string text = write_cell_library(small_header(), cell, CellSize{1.08, 0.27}, rows, "pushout",
                                        "pushout liberty 0.1", nullptr, {}, CellParts{false, true});
  EXPECT_TRUE(has(text, "    cell_leakage_power : 229.5;\n")) << text;
}

}  // namespace
}  // namespace pl
