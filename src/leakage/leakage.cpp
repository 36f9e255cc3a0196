#include "leakage/leakage.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <regex>
#include <set>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "build_info.h"
#include "common/csv.h"
#include "common/error.h"
#include "deck_templates.h"
#include "kit/liberty_header.h"
#include "spice/deck.h"
#include "spice/deck_template.h"

namespace pl {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string volts(double value) { return format_number("%.3f", value) + " V"; }

std::string level_name(bool high) { return high ? "high" : "low"; }

// A simulation error's first line and the first line that ngspice printed, without the rest of its log
std::string short_reason(const std::string& message) {
  std::vector<std::string> lines;
  std::size_t begin = 0;
  while (begin <= message.size() && lines.size() < 2) {
    std::size_t end = message.find('\n', begin);
    if (end == std::string::npos) end = message.size();
    std::string line = message.substr(begin, end - begin);
    std::size_t first = line.find_first_not_of(" \t");
    if (first != std::string::npos) lines.push_back(line.substr(first));
    begin = end + 1;
  }
  std::string text;
  for (const auto& line : lines) text += (text.empty() ? "" : "; ") + line;
  return text;
}

bool is_input(const CellConfig& cell, const std::string& name) {
  return std::any_of(cell.pins.begin(), cell.pins.end(),
                     [&](const PinConfig& pin) { return pin.name == name && pin.direction == "input"; });
}

// The stored value is read from the output, so the output must show the first storage variable
void check_output_shows_storage(const CellConfig& cell) {
  const std::string& function = cell.pin(cell.output).function;
  if (function != cell.storage_variables.front())
    throw InputError(cell.path + ": output " + cell.output + " has function \"" + function +
                     "\", but leakage states take the stored value from an output whose function is the first "
                     "storage variable (" + cell.storage_variables.front() + ")");
}

const std::set<std::string> kLeakageFields = {"title", "temperature", "models", "netlist", "vdd",
                                              "input_sources", "ports", "cell", "output_node", "nodesets",
                                              "step", "stop", "max_step", "osdi"};

const DeckTemplate& leakage_template() {
  static const DeckTemplate deck = [] {
    const std::string name = "decks/leakage.sp";
    auto text = kDeckTemplates.find(name);
    if (text == kDeckTemplates.end()) throw InputError(name + ": template not built into the tool");
    return parse_deck_template(name, text->second, kLeakageFields);
  }();
  return deck;
}

std::map<std::string, std::string> deck_values(const CellContext& context, const LeakageState& state,
                                               const std::string& stage, const std::string& sources,
                                               const std::string& nodesets, double stop_ps, double max_step_ps) {
  const auto& setup = context.setup;
  std::string netlist = context.netlist.text;
  if (!netlist.empty() && netlist.back() == '\n') netlist.pop_back();
  std::string ports;
  for (const auto& port : context.netlist.ports) ports += (ports.empty() ? "" : " ") + lower(port);
  return {{"title", "pushout-ledger leakage run: " + context.cell.name + " when " + state.when + ", " + stage},
          {"temperature", format_number("%.6g", setup.temperature)},
          {"models", setup.model_path},
          {"netlist", netlist},
          {"vdd", format_number("%.6g", setup.vdd)},
          {"input_sources", sources},
          {"ports", ports},
          {"cell", context.netlist.cell},
          {"output_node", lower(context.cell.output)},
          {"nodesets", nodesets},
          {"step", format_ps(max_step_ps / 10)},
          {"stop", format_ps(stop_ps)},
          {"max_step", format_ps(max_step_ps)},
          {"osdi", setup.osdi_path}};
}

// The deck up to its analysis, which the session loads, and the analysis as a command
std::vector<std::string> circuit_part(const std::string& deck) {
  std::vector<std::string> lines;
  std::size_t begin = 0;
  while (begin < deck.size()) {
    std::size_t end = deck.find('\n', begin);
    if (end == std::string::npos) end = deck.size();
    std::string line = deck.substr(begin, end - begin);
    if (line.rfind(".tran ", 0) == 0) return lines;
    lines.push_back(line);
    begin = end + 1;
  }
  throw InputError("decks/leakage.sp: no .tran line");
}

std::string tran_part(const std::string& deck) {
  std::size_t at = deck.find("\n.tran ");
  if (at == std::string::npos) throw InputError("decks/leakage.sp: no .tran line");
  std::size_t end = deck.find('\n', at + 1);
  return deck.substr(at + 2, end - at - 2);
}

}  // namespace

bool LeakageState::input(const std::string& pin) const {
  for (const auto& [name, high] : inputs)
    if (name == pin) return high;
  throw std::logic_error("leakage state " + when + " sets no input " + pin);
}

LeakageState parse_leakage_state(const CellConfig& cell, const std::string& when, const std::string& where) {
  check_output_shows_storage(cell);
  auto failure = [&](const std::string& what) { return InputError(where + ": when \"" + when + "\" " + what); };
  BoolExpr expression;
  try {
    expression = BoolExpr::parse(when);
  } catch (const std::invalid_argument& error) {
    throw failure(std::string("cannot be read: ") + error.what());
  }
  for (const std::string& name : expression.names())
    if (!is_input(cell, name) && name != cell.output)
      throw failure("names " + name + ", which is neither an input of " + cell.name + " nor its output " +
                    cell.output);
  auto product = expression.product();
  if (!product) throw failure("is not a product of pin levels");
  std::map<std::string, bool> levels;
  for (const auto& [pin, high] : *product)
    if (!levels.emplace(pin, high).second) throw failure("sets " + pin + " twice");

  LeakageState state;
  state.when = when;
  state.where = where;
  for (const PinConfig& pin : cell.pins) {
    if (pin.direction != "input") continue;
    auto found = levels.find(pin.name);
    if (found == levels.end()) throw failure("sets no level of input " + pin.name);
    state.inputs.push_back({pin.name, found->second});
  }
  auto output = levels.find(cell.output);
  if (output == levels.end()) throw failure("sets no level of output " + cell.output);
  state.output_high = output->second;
  return state;
}

std::vector<LeakageState> kit_leakage_states(const CellConfig& cell, const std::string& liberty_path) {
  std::vector<LeakageState> states;
  for (const KitLeakageState& kit : read_leakage_states(liberty_path, cell.name, kLeakageSupply))
    states.push_back(parse_leakage_state(cell, kit.when, liberty_path + ":" + std::to_string(kit.line)));
  return states;
}

std::string unholdable_reason(const CellConfig& cell, const LeakageState& state) {
  if (cell.storage != "latch") return "";
  const std::string& clock = cell.storage_clock.pin;
  bool clock_high = state.input(clock);
  if (clock_high == cell.idle_high()) return "";

  std::map<std::string, bool> levels(state.inputs.begin(), state.inputs.end());
  bool passed = cell.next_state_level(levels);
  if (passed == state.output_high) return "";
  return "the latch is open with " + clock + " " + level_name(clock_high) + ", so " + cell.output +
         " follows " + cell.data_in + " and cannot be " + level_name(state.output_high) + " as the when names";
}

std::vector<std::map<std::string, bool>> store_levels(const CellConfig& cell, const LeakageState& state) {
  std::vector<std::string> pins;
  std::map<std::string, bool> levels;
  for (const auto& [pin, high] : state.inputs) {
    if (pin == cell.storage_clock.pin) continue;
    pins.push_back(pin);
    levels[pin] = high;
  }
  if (pins.size() > 16) throw InputError(cell.path + ": more than 16 data inputs");

  std::vector<std::map<std::string, bool>> found;
  for (std::size_t changed = 0; changed <= pins.size(); ++changed) {
    for (unsigned mask = 0; mask < (1u << pins.size()); ++mask) {
      if (static_cast<std::size_t>(__builtin_popcount(mask)) != changed) continue;
      std::map<std::string, bool> candidate = levels;
      for (std::size_t k = 0; k < pins.size(); ++k)
        if ((mask >> k) & 1u) candidate[pins[k]] = !candidate[pins[k]];
      if (cell.next_state_level(candidate) == state.output_high) found.push_back(candidate);
    }
  }
  return found;
}

double leakage_unit_watts(const std::string& unit) {
  static const std::regex pattern("^(1|10|100)([munp])W$");
  std::smatch match;
  if (!std::regex_match(unit, match, pattern))
    throw InputError("leakage_power_unit \"" + unit + "\" is not one of 1, 10 or 100 times mW, uW, nW or pW");
  const std::map<std::string, double> prefixes = {{"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}};
  return std::stod(match[1].str()) * prefixes.at(match[2].str());
}

double header_leakage_unit_watts(const LibertyHeader& header) {
  auto unit = header.attributes.find("leakage_power_unit");
  if (unit == header.attributes.end()) throw input_error(header.path, 0, "the header has no leakage_power_unit");
  auto line = header.attribute_lines.find("leakage_power_unit");
  try {
    return leakage_unit_watts(unit->second);
  } catch (const InputError& error) {
    throw input_error(header.path, line == header.attribute_lines.end() ? 0 : line->second, error.what());
  }
}

double leakage_in_unit(double current_a, double vdd, double unit_watts) {
  if (!std::isfinite(current_a) || !std::isfinite(vdd) || !std::isfinite(unit_watts) || unit_watts <= 0)
    throw std::invalid_argument("leakage of " + format_number("%g", current_a) + " A at " + format_number("%g", vdd) +
                                " V in units of " + format_number("%g", unit_watts) + " W");
  return current_a * vdd / unit_watts;
}

double mean_leakage(const std::vector<LedgerRow>& rows) {
  double sum = 0;
  int count = 0;
  for (const LedgerRow& row : rows) {
    if (row.table != "leakage_power") continue;
    if (!row.has_value)
      throw InputError("leakage state " + row.when + " has no value (" + row.status +
                       "), so the cell has no cell_leakage_power");
    sum += row.value;
    ++count;
  }
  if (count == 0) throw InputError("no leakage_power rows, so the cell has no cell_leakage_power");
  return sum / count;
}

LeakageDeck store_deck(const CellContext& context, const LeakageState& state,
                       const std::map<std::string, bool>& store) {
  const CellConfig& cell = context.cell;
  if (cell.next_state_level(store) != state.output_high)
    throw std::logic_error("store levels that do not store the value of " + state.when);

  double ramp = context.fastest_ramp();
  double settle = 4 * cell.nominal_delay_ps;
  double at = 20 + ramp / 2;

  // Storing edge: a flop's active edge, or a latch opening and then closing
  const std::string& clock_pin = cell.storage_clock.pin;
  bool idle_high = cell.idle_high();
  bool latch = cell.storage == "latch";
  Stimulus clock{idle_high, {}};
  if (latch) {
    clock.edges.push_back({at, ramp, !idle_high});
    at += settle;
  }
  bool clock_high = latch ? idle_high : !idle_high;
  clock.edges.push_back({at, ramp, clock_high});

  // The clock to the state's level, then the other inputs
  bool wanted_clock = state.input(clock_pin);
  if (wanted_clock != clock_high) {
    at += settle;
    clock.edges.push_back({at, ramp, wanted_clock});
  }
  at += settle;
  std::map<std::string, Stimulus> inputs = {{clock_pin, clock}};
  for (const auto& [pin, high] : state.inputs) {
    if (pin == clock_pin) continue;
    Stimulus data{store.at(pin), {}};
    if (data.start_high != high) data.edges.push_back({at, ramp, high});
    inputs[pin] = data;
  }
  double stop = at + settle;

  std::string sources;
  for (const auto& [pin, high] : state.inputs)
    sources += (sources.empty() ? "" : "\n") + source_name(pin) + " " + lower(pin) + " 0 pwl(" +
               pwl_values(inputs.at(pin), context.setup.vdd) + ")";
  double max_step = step_cap_ps(ramp);
  return {fill_deck_template(leakage_template(),
                             deck_values(context, state, "storing transient", sources, "", stop, max_step)),
          stop};
}

bool is_circuit_node(const std::string& vector) { return vector != "time" && vector.find('#') == std::string::npos; }

LeakageDeck hold_deck(const CellContext& context, const LeakageState& state,
                      const std::map<std::string, double>& stored) {
  std::string sources;
  std::set<std::string> driven = {"vdd", "vss"};
  for (const auto& [pin, high] : state.inputs) {
    sources += (sources.empty() ? "" : "\n") + source_name(pin) + " " + lower(pin) + " 0 dc " +
               format_number("%.6g", high ? context.setup.vdd : 0);
    driven.insert(lower(pin));
  }

  // A source fixes its own node, so only the others are nodeset
  std::string nodesets;
  for (const auto& [name, value] : stored) {
    if (!is_circuit_node(name) || driven.count(name)) continue;
    nodesets += (nodesets.empty() ? "" : "\n") + std::string(".nodeset v(") + name + ")=" + format_number("%.6g", value);
  }
  if (nodesets.empty()) throw InputError(state.where + ": the storing transient of " + state.when + " reported no node");

  // A short transient, so that batch ngspice prints the operating point at its start
  const double stop = 10;
  const double max_step = 1;
  return {fill_deck_template(leakage_template(),
                             deck_values(context, state, "operating point", sources, nodesets, stop, max_step)),
          stop};
}

LeakageJudgement judge_leakage(const std::map<std::string, double>& stored, const std::map<std::string, double>& held,
                               const std::string& output, bool output_high, double vdd,
                               const std::vector<std::string>& storage_nodes) {
  LeakageJudgement judgement;
  double band = kLeakageRailShare * vdd;
  auto rail = [&](double value) { return value <= band ? 0 : value >= vdd - band ? 1 : -1; };
  int wanted = output_high ? 1 : 0;
  std::string node = lower(output);
  std::string named = "the " + level_name(output_high) + " rail that the when names";

  auto stored_output = stored.find(node);
  auto held_output = held.find(node);
  auto supply = held.find("vvdd#branch");
  if (stored_output == stored.end()) {
    judgement.reason = "the storing transient reported no " + node;
    return judgement;
  }
  if (held_output == held.end() || supply == held.end()) {
    judgement.reason = "the operating point reported no " + std::string(held_output == held.end() ? node : "vvdd#branch");
    return judgement;
  }
  if (rail(stored_output->second) != wanted) {
    judgement.reason = "the storing transient ends with " + output + " at " + volts(stored_output->second) +
                       ", not on " + named;
    return judgement;
  }

  // The storage node is the output stage's input: it must end the transient on the rail opposite the
  // output and solve there. Other nodes are not judged: a stack node between two off transistors
  // floats, and its operating point need not be where a transient of nanoseconds left it.
  for (const std::string& name : storage_nodes) {
    auto before = stored.find(name);
    auto solved = held.find(name);
    if (before == stored.end() || solved == held.end()) {
      judgement.reason = "the " + std::string(before == stored.end() ? "storing transient" : "operating point") +
                         " reported no storage node " + name;
      return judgement;
    }
    if (rail(before->second) >= 0 && rail(solved->second) == 1 - rail(before->second)) {
      judgement.reason = "the operating point landed in the other stored value: storage node " + name + " from " +
                         volts(before->second) + " to " + volts(solved->second) + ", " + output + " at " +
                         volts(held_output->second);
      return judgement;
    }
    if (rail(before->second) != 1 - wanted || rail(solved->second) != 1 - wanted) {
      judgement.reason = "storage node " + name + " at " + volts(before->second) + " after the transient and " +
                         volts(solved->second) + " at the operating point, not on the rail opposite " + output;
      return judgement;
    }
  }
  if (rail(held_output->second) != wanted) {
    judgement.reason = "the operating point has " + output + " at " + volts(held_output->second) + ", not on " + named;
    return judgement;
  }

  // A source's branch current flows into its positive node, so the cell draws its negative
  double current = -supply->second;
  if (!(current > 0)) {
    judgement.reason = "the operating point draws " + format_number("%.4g", current) + " A from VDD";
    return judgement;
  }
  judgement.ok = true;
  judgement.current_a = current;
  return judgement;
}

LeakageRunner::LeakageRunner(const CellContext& context, const CacheFiles& cache_files)
    : context_(context), cache_(cache_files) {
  model_hashes_ = sha256_file(context.setup.model_path) + " " + sha256_file(context.setup.osdi_path);
}

SpiceSession& LeakageRunner::session() {
  if (!session_) session_ = std::make_unique<SpiceSession>(context_.setup.osdi_path);
  return *session_;
}

std::string LeakageRunner::key(const LeakageDeck& store) {
  return sha256_hex(store.text + "\nmodels " + model_hashes_ + "\nsimulator " + session().version() + "\nleakage " +
                    kLeakageHash);
}

LeakageRun LeakageRunner::run(const LeakageState& state) {
  LeakageRun result;
  std::vector<std::string> failures;
  for (const auto& store : store_levels(context_.cell, state)) {
    ++runs_;
    LeakageDeck deck = store_deck(context_, state, store);
    result.store_deck = deck.text;
    std::string run_key = key(deck);
    if (auto cached = cache_.get(run_key)) {
      ++cache_hits_;
      auto figures = nlohmann::json::parse(*cached);
      result.from_cache = true;
      result.stored = figures.at("stored").get<std::map<std::string, double>>();
      result.held = figures.at("held").get<std::map<std::string, double>>();
      return result;
    }

    auto& simulator = session();
    try {
      simulator.load(circuit_part(deck.text));
      result.stored = simulator.transient_end(tran_part(deck.text), deck.stop_ps * 1e-12);
    } catch (const SimulationError& error) {
      failures.push_back(error.what());
      continue;
    }
    try {
      LeakageDeck hold = hold_deck(context_, state, result.stored);
      simulator.load(circuit_part(hold.text));
      result.held = simulator.operating_point();
    } catch (const SimulationError& error) {
      result.error = true;
      result.reason = error.what();
      return result;
    }
    cache_.put(run_key, nlohmann::json{{"stored", result.stored}, {"held", result.held}}.dump());
    return result;
  }

  result.error = true;
  result.stored.clear();
  result.reason = failures.empty() ? "no levels of the inputs store the value that the when names"
                                   : "every storing transient failed (" + std::to_string(failures.size()) +
                                         " store levels), the first with: " + failures.front();
  return result;
}

LeakageEntry measure_leakage_state(const CellContext& context, LeakageRunner& runner, const LeakageState& state,
                                   double unit_watts) {
  auto start = std::chrono::steady_clock::now();
  LeakageEntry entry;
  LedgerRow& row = entry.row;
  row.group = "leakage";
  row.table = "leakage_power";
  row.when = state.when;
  int runs = runner.runs();
  int hits = runner.cache_hits();

  std::string reason = unholdable_reason(context.cell, state);
  if (reason.empty() && store_levels(context.cell, state).empty())
    reason = "no levels of the inputs store the value that the when names";
  if (reason.empty()) {
    LeakageRun run = runner.run(state);
    entry.store_deck = run.store_deck;
    if (run.error) {
      reason = "ngspice: " + short_reason(run.reason);
    } else {
      entry.hold_deck = hold_deck(context, state, run.stored).text;
      LeakageJudgement judgement =
          judge_leakage(run.stored, run.held, context.cell.output, state.output_high, context.setup.vdd,
                        output_stage_gates(context.netlist, context.cell.output));
      if (judgement.ok) {
        row.has_value = true;
        row.value = leakage_in_unit(judgement.current_a, context.setup.vdd, unit_watts);
      } else {
        reason = judgement.reason;
      }
    }
  }
  row.status = row.has_value ? "ok" : "error: " + reason;
  row.runs = runner.runs() - runs;
  row.cache_hits = runner.cache_hits() - hits;
  entry.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return entry;
}

}  // namespace pl
