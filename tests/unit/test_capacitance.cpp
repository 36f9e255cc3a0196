#include <gtest/gtest.h>

#include <string>

#include "search/context.h"
#include "search/delay.h"
#include "check/replay.h"
#include "search/runner.h"
#include "test_support.h"

namespace pl {
namespace {

class PinCapacitance : public FolderTest {};

// Pin capacitance is judged only roughly by signoff, so each pin's figure is compared here
// with a second simulation: batch ngspice integrating the same source current with .meas
TEST_F(PinCapacitance, AgreesWithBatchIntegral) {
  CellContext context = kit_flop_context();
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));

  auto rows = measure_pin_capacitances(context, runner, "pins");
  ASSERT_EQ(rows.size(), 6u);
  for (const auto& row : rows) {
    ASSERT_EQ(row.status, "ok") << row.pin << " " << row.table;
    if (row.table == "capacitance") continue;

    auto point = capacitance_point(context, row.pin);
    auto figures = run_batch(standalone_deck(point.spec), file(row.pin), "capacitance");
    bool rise = row.table == "rise_capacitance";
    const char* name = rise ? "q_rise" : "q_fall";
    ASSERT_TRUE(figures.count(name)) << row.pin << ": batch deck printed no " << name;

    // The source's branch current is negative while it charges the pin
    double batch = (rise ? -figures[name] : figures[name]) / context.setup.vdd * 1e15;
    EXPECT_NEAR(row.value, batch, 0.01 * batch) << row.pin << " " << row.table;
    EXPECT_GT(row.value, 0.1) << row.pin;
    EXPECT_LT(row.value, 5.0) << row.pin;
  }
}

}  // namespace
}  // namespace pl
