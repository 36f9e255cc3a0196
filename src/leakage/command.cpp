#include "leakage/command.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <utility>

#include "common/csv.h"
#include "common/progress.h"
#include "leakage/leakage.h"
#include "search/context.h"

namespace pl {

int leakage_command(const std::string& cell_path, const std::string& out, const CacheFiles& cache_files,
                    const std::string& deck_folder) {
  auto start = std::chrono::steady_clock::now();
  CellContext context = load_cell_context(cell_path);
  double unit_watts = header_leakage_unit_watts(context.header);
  const std::string& unit = context.header.attributes.at("leakage_power_unit");

  std::vector<LeakageState> states = kit_leakage_states(context.cell, context.liberty_path);
  LeakageRunner runner(context, cache_files);
  std::vector<LedgerRow> rows;
  std::size_t without_value = 0;
  for (std::size_t i = 0; i < states.size(); ++i) {
    LeakageEntry entry = measure_leakage_state(context, runner, states[i], unit_watts);
    const LedgerRow& row = entry.row;
    std::string shown = row.has_value ? format_number("%.4f", row.value) + " [" + unit + "]"
                                      : "no value (" + one_line(row.status) + ")";
    std::fprintf(stderr, "[%zu/%zu] leakage %s when %s: %s (%d runs, %d cached, %.1f s)\n", i + 1, states.size(),
                 context.cell.name.c_str(), row.when.c_str(), shown.c_str(), row.runs, row.cache_hits, entry.seconds);
    without_value += row.has_value ? 0 : 1;
    rows.push_back(row);

    if (deck_folder.empty()) continue;
    std::filesystem::create_directories(deck_folder);
    std::string name = deck_folder + "/" + context.cell.name + "_" + std::to_string(i + 1);
    for (const auto& [suffix, text] : {std::pair{"_store.sp", &entry.store_deck}, std::pair{"_hold.sp", &entry.hold_deck}}) {
      if (text->empty()) continue;
      std::ofstream file(name + suffix);
      file << *text;
      if (!file) throw std::runtime_error("cannot write " + name + suffix);
    }
  }
  write_ledger(out, rows);

  if (without_value == 0) {
    std::fprintf(stderr, "%s: cell_leakage_power %.4f [%s], the mean of %zu states\n", out.c_str(), mean_leakage(rows),
                 unit.c_str(), rows.size());
  } else {
    std::fprintf(stderr, "%s: no cell_leakage_power, %zu of %zu states have no value\n", out.c_str(), without_value,
                 rows.size());
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  print_progress(progress_line(ProgressGroup{context.cell.name, "leakage", "", "leakage_power", rows.size(),
                                             without_value, runner.runs(), runner.cache_hits(), seconds}));
  return 0;
}

}  // namespace pl
