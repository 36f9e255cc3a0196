#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "kit/liberty_header.h"
#include "leakage/leakage.h"
#include "ledger/ledger.h"
#include "spice/deck_template.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/leakage/";
const std::string kStates = kCases + "states.lib";

CellConfig cell_config(const std::string& name) {
  return read_cell_config(std::string(PROJECT_ROOT) + "/cells/" + name + ".toml");
}

// The flop's description under the name of one case cell of states.lib
CellConfig flop_named(const std::string& name) {
  CellConfig cell = cell_config("DFFHQNx1_ASAP7_75t_R");
  cell.name = name;
  return cell;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

// Units

TEST(LeakageUnit, ThreeTenthsOfANanoampAtSevenTenthsOfAVoltIs210Picowatts) {
  EXPECT_NEAR(leakage_in_unit(0.3e-9, 0.7, leakage_unit_watts("1pW")), 210, 1e-9);
  EXPECT_NEAR(leakage_in_unit(0.3e-9, 0.7, leakage_unit_watts("1nW")), 0.21, 1e-12);
  EXPECT_NEAR(leakage_in_unit(0.3e-9, 0.7, leakage_unit_watts("10pW")), 21, 1e-9);
}

TEST(LeakageUnit, ScaleAndPrefix) {
  EXPECT_DOUBLE_EQ(leakage_unit_watts("1pW"), 1e-12);
  EXPECT_DOUBLE_EQ(leakage_unit_watts("100pW"), 1e-10);
  EXPECT_DOUBLE_EQ(leakage_unit_watts("10nW"), 1e-8);
  EXPECT_DOUBLE_EQ(leakage_unit_watts("1uW"), 1e-6);
  EXPECT_DOUBLE_EQ(leakage_unit_watts("1mW"), 1e-3);
}

TEST(LeakageUnit, GarbledUnitFails) {
  for (const char* unit : {"", "pW", "1 pW", "1pw", "2pW", "1000pW", "1kW", "1W", "1pWatt", "1e-12", "1pW;"})
    expect_input_error([&] { leakage_unit_watts(unit); }, "leakage_power_unit");
}

TEST(LeakageUnit, HeaderUnitNamesFileAndLine) {
  EXPECT_DOUBLE_EQ(header_leakage_unit_watts(read_liberty_header(kCases + "unit_nanowatt.lib")), 1e-8);
  expect_input_error([] { header_leakage_unit_watts(read_liberty_header(kCases + "unit_garbled.lib")); },
                     "unit_garbled.lib:3: leakage_power_unit \"1 pWatt\"");
  expect_input_error([] { header_leakage_unit_watts(read_liberty_header(kCases + "unit_missing.lib")); },
                     "unit_missing.lib: the header has no leakage_power_unit");
}

TEST(LeakageUnit, NonFiniteFiguresFail) {
  EXPECT_THROW(leakage_in_unit(std::nan(""), 0.7, 1e-12), std::invalid_argument);
  EXPECT_THROW(leakage_in_unit(1e-10, 0.7, 0), std::invalid_argument);
}

// Mean over the states

namespace {

LedgerRow leakage_row(const std::string& when, double value, bool has_value = true) {
  LedgerRow row;
  row.group = "leakage";
  row.table = "leakage_power";
  row.when = when;
  row.has_value = has_value;
  row.value = has_value ? value : 0;
  row.runs = 1;
  row.status = has_value ? "ok" : "error: ngspice: 'op' did not complete";
  return row;
}

}  // namespace

TEST(LeakageMean, MeanOfUnequalStatesInBothOrders) {
  std::vector<LedgerRow> rows = {leakage_row("(CLK * D * !QN)", 100), leakage_row("(CLK * D * QN)", 300)};
  EXPECT_DOUBLE_EQ(mean_leakage(rows), 200);
  std::swap(rows[0], rows[1]);
  EXPECT_DOUBLE_EQ(mean_leakage(rows), 200);
}

TEST(LeakageMean, StateWithoutValueLeavesNoMean) {
  std::vector<LedgerRow> rows = {leakage_row("(CLK * D * !QN)", 100), leakage_row("(CLK * D * QN)", 0, false)};
  expect_input_error([&] { mean_leakage(rows); }, "(CLK * D * QN) has no value");
  std::swap(rows[0], rows[1]);
  expect_input_error([&] { mean_leakage(rows); }, "(CLK * D * QN) has no value");
  expect_input_error([] { mean_leakage({}); }, "no leakage_power rows");
}

// The kit's states

TEST(LeakageStates, VddStatesWithWhenInTheKitsOrder) {
  auto states = kit_leakage_states(cell_config("DFFHQNx1_ASAP7_75t_R"), kStates);
  ASSERT_EQ(states.size(), 2u);
  EXPECT_EQ(states[0].when, "(CLK * D * !QN)");
  EXPECT_EQ(states[0].where, kStates + ":8");
  EXPECT_EQ(states[1].when, "(!CLK * !D * QN)");
  EXPECT_EQ(states[1].where, kStates + ":18");
  EXPECT_TRUE(states[0].input("CLK"));
  EXPECT_TRUE(states[0].input("D"));
  EXPECT_FALSE(states[0].output_high);
  EXPECT_FALSE(states[1].input("CLK"));
  EXPECT_FALSE(states[1].input("D"));
  EXPECT_TRUE(states[1].output_high);
}

TEST(LeakageStates, KitStateCounts) {
  kit_environment();
  for (const auto& [cell, count] : std::vector<std::pair<std::string, std::size_t>>{
           {"DFFHQNx1_ASAP7_75t_R", 8}, {"DFFLQNx2_ASAP7_75t_L", 8}, {"DHLx1_ASAP7_75t_SL", 6}, {"SDFHx1_ASAP7_75t_R", 32}}) {
    CellConfig config = cell_config(cell);
    std::string liberty = kit_path("FLOW_HOME", "platforms/asap7/lib/NLDM/" + config.liberty);
    EXPECT_EQ(kit_leakage_states(config, liberty).size(), count) << cell;
  }
}

TEST(LeakageStates, WhenThatCannotBeReadFailsWithItsLine) {
  expect_input_error([] { kit_leakage_states(flop_named("UNCLOSED"), kStates); },
                     "states.lib:28: when \"(CLK * D * !QN\" cannot be read");
}

TEST(LeakageStates, WhenNamingAnUnknownPinFailsWithItsLine) {
  expect_input_error([] { kit_leakage_states(flop_named("UNKNOWN_PIN"), kStates); },
                     "states.lib:38: when \"(CLK * E * !QN)\" names E");
}

TEST(LeakageStates, WhenThatIsNotOneStateFails) {
  expect_input_error([] { kit_leakage_states(flop_named("NOT_PRODUCT"), kStates); },
                     "states.lib:44: when \"(CLK + D) * QN\" is not a product");
  expect_input_error([] { kit_leakage_states(flop_named("TWICE"), kStates); }, "states.lib:50: when \"(CLK * D * !D * QN)\" sets D twice");
  expect_input_error([] { kit_leakage_states(flop_named("NO_INPUT"), kStates); }, "states.lib:56: when \"(CLK * QN)\" sets no level of input D");
  expect_input_error([] { kit_leakage_states(flop_named("NO_OUTPUT"), kStates); }, "states.lib:62: when \"(CLK * D)\" sets no level of output QN");
  expect_input_error([] { kit_leakage_states(flop_named("EMPTY_WHEN"), kStates); }, "states.lib:68: leakage_power group of EMPTY_WHEN has an empty when");
}

TEST(LeakageStates, GroupsWithoutAVddStateFail) {
  expect_input_error([] { kit_leakage_states(flop_named("NO_SUPPLY"), kStates); },
                     "states.lib:73: leakage_power group of NO_SUPPLY has no related_pg_pin");
  expect_input_error([] { kit_leakage_states(flop_named("ONLY_GROUND"), kStates); },
                     "cell ONLY_GROUND has no leakage_power group with related_pg_pin VDD and a when");
  expect_input_error([] { kit_leakage_states(flop_named("nokit_cell"), kStates); }, "no cell nokit_cell");
  expect_input_error([] { kit_leakage_states(flop_named("DFFHQNx1_ASAP7_75t_R"), kCases + "missing.lib"); },
                     "cannot open");
}

TEST(LeakageStates, OutputThatDoesNotShowTheFirstVariableFails) {
  CellConfig cell = cell_config("DFFHQNx1_ASAP7_75t_R");
  for (auto& pin : cell.pins)
    if (pin.name == "QN") pin.function = "IQNN";
  expect_input_error([&] { parse_leakage_state(cell, "(CLK * D * !QN)", "case:1"); }, "function \"IQNN\"");
}

// Store levels and states that the cell cannot hold

TEST(LeakageStates, FlopStoresWithTheFewestInputsChanged) {
  CellConfig flop = cell_config("DFFHQNx1_ASAP7_75t_R");
  auto own = store_levels(flop, parse_leakage_state(flop, "(CLK * D * !QN)", "case:1"));
  ASSERT_EQ(own.size(), 1u);
  EXPECT_TRUE(own.front().at("D"));
  auto other = store_levels(flop, parse_leakage_state(flop, "(CLK * D * QN)", "case:2"));
  ASSERT_EQ(other.size(), 1u);
  EXPECT_FALSE(other.front().at("D"));
  EXPECT_EQ(other.front().count("CLK"), 0u);

  // QN high means a low was captured: SE high takes SI, so the scan flop changes SI alone first,
  // and every other way changes two or three inputs
  CellConfig scan = cell_config("SDFHx1_ASAP7_75t_R");
  auto levels = store_levels(scan, parse_leakage_state(scan, "(CLK * D * SE * SI * QN)", "case:3"));
  ASSERT_EQ(levels.size(), 4u);
  EXPECT_EQ(levels.front(), (std::map<std::string, bool>{{"D", true}, {"SE", true}, {"SI", false}}));
  for (const auto& store : levels) EXPECT_TRUE(scan.next_state_level(store));
}

TEST(LeakageStates, OpenLatchHoldsOnlyItsDataLevel) {
  CellConfig latch = cell_config("DHLx1_ASAP7_75t_SL");
  for (const char* when : {"(CLK * D * !Q)", "(CLK * !D * Q)"}) {
    std::string reason = unholdable_reason(latch, parse_leakage_state(latch, when, "case:1"));
    EXPECT_NE(reason.find("the latch is open with CLK high, so Q follows D"), std::string::npos) << when << ": " << reason;
  }
  for (const char* when : {"(CLK * D * Q)", "(CLK * !D * !Q)", "(!CLK * D * !Q)", "(!CLK * !D * Q)"})
    EXPECT_EQ(unholdable_reason(latch, parse_leakage_state(latch, when, "case:1")), "") << when;

  CellConfig flop = cell_config("DFFLQNx2_ASAP7_75t_L");
  for (const char* when : {"(CLK * D * QN)", "(!CLK * D * QN)", "(!CLK * !D * !QN)"})
    EXPECT_EQ(unholdable_reason(flop, parse_leakage_state(flop, when, "case:1")), "") << when;
}

// Judgement of the operating point

class LeakageJudge : public ::testing::Test {
 protected:
  // QN low is stored: its storage node (the output stage's gate) high, a floating node in the
  // middle and a stack node that ends the transient high and solves low
  std::map<std::string, double> stored_ = {{"time", 4e-10},      {"qn", 0.0001},         {"xdut.store", 0.699},
                                           {"xdut.float", 0.35}, {"xdut.stack", 0.682},  {"vvdd#branch", -2e-9},
                                           {"n.xdut.n0#di", 0.7}};
  std::map<std::string, double> held_ = {{"qn", 0.0001},      {"xdut.store", 0.6999},     {"xdut.float", 0.02},
                                         {"xdut.stack", 0.026}, {"vvdd#branch", -2.07e-10}, {"n.xdut.n0#di", 0.0}};
  const double vdd_ = 0.7;

  LeakageJudgement judge(bool output_high = false) const {
    return judge_leakage(stored_, held_, "QN", output_high, vdd_, {"xdut.store"});
  }
};

TEST_F(LeakageJudge, PointThatKeepsTheStateGivesItsCurrent) {
  LeakageJudgement judgement = judge();
  ASSERT_TRUE(judgement.ok) << judgement.reason;
  EXPECT_DOUBLE_EQ(judgement.current_a, 2.07e-10);
}

// The storage node on either rail that solves on the other is the other stored value, in both
// directions; a stack node that does so is not judged
TEST_F(LeakageJudge, StorageNodeThatSolvesOnTheOtherRailIsTheOtherStoredValue) {
  held_["xdut.store"] = 0.0002;
  LeakageJudgement high_to_low = judge();
  EXPECT_FALSE(high_to_low.ok);
  EXPECT_NE(high_to_low.reason.find("landed in the other stored value: storage node xdut.store from 0.699 V to 0.000 V"),
            std::string::npos)
      << high_to_low.reason;

  stored_ = {{"qn", 0.6999}, {"xdut.store", 0.001}, {"vvdd#branch", -2e-9}};
  held_ = {{"qn", 0.6999}, {"xdut.store", 0.6995}, {"vvdd#branch", -2.07e-10}};
  LeakageJudgement low_to_high = judge(true);
  EXPECT_FALSE(low_to_high.ok);
  EXPECT_NE(low_to_high.reason.find("storage node xdut.store from 0.001 V to 0.700 V"), std::string::npos)
      << low_to_high.reason;
  held_["xdut.store"] = 0.0001;
  EXPECT_TRUE(judge(true).ok) << judge(true).reason;
}

TEST_F(LeakageJudge, StorageNodeOnTheOutputsRailIsAnError) {
  stored_["xdut.store"] = 0.0001;
  held_["xdut.store"] = 0.0001;
  LeakageJudgement judgement = judge();
  EXPECT_FALSE(judgement.ok);
  EXPECT_NE(judgement.reason.find("not on the rail opposite QN"), std::string::npos) << judgement.reason;
}

TEST_F(LeakageJudge, RailBandsJustInsideAndJustPast) {
  // The storage node within 10% of the high rail after the transient and at the operating point
  stored_["xdut.store"] = 0.63 + 1e-6;
  held_["xdut.store"] = 0.63 + 1e-6;
  EXPECT_TRUE(judge().ok) << judge().reason;
  stored_["xdut.store"] = 0.63 - 1e-6;
  EXPECT_NE(judge().reason.find("not on the rail opposite QN"), std::string::npos) << judge().reason;
  stored_["xdut.store"] = 0.63 + 1e-6;
  held_["xdut.store"] = 0.63 - 1e-6;
  EXPECT_NE(judge().reason.find("not on the rail opposite QN"), std::string::npos) << judge().reason;
  held_["xdut.store"] = 0.07 - 1e-6;
  EXPECT_NE(judge().reason.find("landed in the other stored value"), std::string::npos) << judge().reason;
  held_["xdut.store"] = 0.6999;

  // The output within 10% of the rail that the when names
  held_["qn"] = 0.07 - 1e-6;
  EXPECT_TRUE(judge().ok) << judge().reason;
  held_["qn"] = 0.07 + 1e-6;
  EXPECT_NE(judge().reason.find("the operating point has QN at 0.070 V, not on the low rail"), std::string::npos)
      << judge().reason;
  stored_["qn"] = 0.63 + 1e-6;
  held_["qn"] = 0.69;
  stored_["xdut.store"] = 0.0001;
  held_["xdut.store"] = 0.0001;
  EXPECT_TRUE(judge(true).ok) << judge(true).reason;
  stored_["qn"] = 0.63 - 1e-6;
  EXPECT_NE(judge(true).reason.find("the storing transient ends with QN at 0.630 V, not on the high rail"),
            std::string::npos)
      << judge(true).reason;
}

TEST_F(LeakageJudge, MissingOrWrongFiguresFail) {
  auto without = [&](std::map<std::string, double>& figures, const std::string& name, const std::string& part) {
    auto saved = figures;
    figures.erase(name);
    LeakageJudgement judgement = judge();
    EXPECT_FALSE(judgement.ok) << name;
    EXPECT_NE(judgement.reason.find(part), std::string::npos) << judgement.reason;
    figures = saved;
  };
  without(stored_, "qn", "the storing transient reported no qn");
  without(held_, "qn", "the operating point reported no qn");
  without(held_, "vvdd#branch", "the operating point reported no vvdd#branch");
  without(held_, "xdut.store", "the operating point reported no storage node xdut.store");
  without(stored_, "xdut.store", "the storing transient reported no storage node xdut.store");

  held_["vvdd#branch"] = 1e-12;
  EXPECT_NE(judge().reason.find("draws -1e-12 A from VDD"), std::string::npos) << judge().reason;
  held_["vvdd#branch"] = 0;
  EXPECT_FALSE(judge().ok);
  held_["vvdd#branch"] = std::nan("");
  EXPECT_FALSE(judge().ok);
}

// The output stage's gates from each cell's netlist
TEST(LeakageNodes, StorageNodesAreTheOutputStagesGates) {
  kit_environment();
  auto gates = [](const std::string& cell) {
    CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/" + cell + ".toml");
    return output_stage_gates(context.netlist, context.cell.output);
  };
  EXPECT_EQ(gates("DFFHQNx1_ASAP7_75t_R"), (std::vector<std::string>{"xdut.n_m11_g", "xdut.n_m23_g"}));
  EXPECT_EQ(gates("DFFLQNx2_ASAP7_75t_L"),
            (std::vector<std::string>{"xdut.n_m11_g", "xdut.n_m12_g", "xdut.n_m24_g", "xdut.n_m25_g"}));
  EXPECT_EQ(gates("DHLx1_ASAP7_75t_SL"), (std::vector<std::string>{"xdut.n_m15_g", "xdut.n_m7_g"}));
  EXPECT_EQ(gates("SDFHx1_ASAP7_75t_R"), (std::vector<std::string>{"xdut.n_m15_g", "xdut.n_m31_g"}));
  PreparedNetlist garbled;
  garbled.cell = "nokit_cell";
  garbled.text = "x_PM_nokit_cell%QN vss QN N_QN_1\n";
  EXPECT_THROW(output_stage_gates(garbled, "QN"), InputError);
  EXPECT_THROW(output_stage_gates(garbled, "Q"), InputError);
}

TEST(LeakageNodes, CircuitNodesAreNotTimeBranchesOrDeviceNodes) {
  EXPECT_TRUE(is_circuit_node("qn"));
  EXPECT_TRUE(is_circuit_node("xdut.x_pm_dffhqnx1_asap7_75t_r%clk.5"));
  EXPECT_FALSE(is_circuit_node("time"));
  EXPECT_FALSE(is_circuit_node("vvdd#branch"));
  EXPECT_FALSE(is_circuit_node("n.xdut.n0#di"));
}

// Decks

TEST(LeakageDeck, StoreAndHoldDecksOfTheFlop) {
  CellContext context = kit_flop_context();
  LeakageState state = parse_leakage_state(context.cell, "(CLK * D * QN)", "case:1");
  auto store = store_levels(context.cell, state);
  ASSERT_FALSE(store.empty());
  LeakageDeck deck = store_deck(context, state, store.front());
  std::string constraint = read_text(std::string(PROJECT_ROOT) + "/decks/constraint.sp");
  std::string option = constraint.substr(constraint.find("\n.option") + 1);
  option = option.substr(0, option.find('\n'));

  EXPECT_EQ(deck.text.rfind("* pushout-ledger leakage run: DFFHQNx1_ASAP7_75t_R when (CLK * D * QN), storing transient\n", 0), 0u)
      << deck.text.substr(0, 200);
  EXPECT_NE(deck.text.find("\n" + option + "\n"), std::string::npos);
  EXPECT_NE(deck.text.find("\nset num_threads=1\n"), std::string::npos);
  EXPECT_EQ(deck.text.find(".nodeset"), std::string::npos);

  // D starts low, which stores QN high at the rising edge, and rises while CLK stays high
  double ramp = context.fastest_ramp();
  std::string vdd = "0.7";
  std::string clock = "\nvclk clk 0 pwl(0 0 " + format_ps(20) + " 0 " + format_ps(20 + ramp) + " " + vdd + ")\n";
  EXPECT_NE(deck.text.find(clock), std::string::npos) << clock;
  double moved = 20 + ramp / 2 + 4 * context.cell.nominal_delay_ps;
  std::string data = "\nvd d 0 pwl(0 0 " + format_ps(moved - ramp / 2) + " 0 " + format_ps(moved + ramp / 2) + " " + vdd + ")\n";
  EXPECT_NE(deck.text.find(data), std::string::npos) << data;
  EXPECT_DOUBLE_EQ(deck.stop_ps, moved + 4 * context.cell.nominal_delay_ps);

  std::map<std::string, double> stored = {{"time", 1e-9}, {"clk", 0.7}, {"d", 0.7}, {"vdd", 0.7}, {"vss", 0},
                                          {"qn", 0.6999}, {"xdut.n_m5_g", 0.0123456789}, {"vclk#branch", 1e-12},
                                          {"n.xdut.n0#t", 0}};
  LeakageDeck hold = hold_deck(context, state, stored);
  EXPECT_NE(hold.text.find(", operating point\n"), std::string::npos);
  EXPECT_NE(hold.text.find("\nvclk clk 0 dc 0.7\nvd d 0 dc 0.7\n"), std::string::npos) << hold.text;
  EXPECT_NE(hold.text.find("\n.nodeset v(qn)=0.6999\n.nodeset v(xdut.n_m5_g)=0.0123457\n.tran "), std::string::npos);
  for (const char* driven : {"v(clk)", "v(d)", "v(vdd)", "v(vss)", "#"})
    EXPECT_EQ(hold.text.find(std::string(".nodeset ") + driven), std::string::npos) << driven;
  EXPECT_NE(hold.text.find("\n.meas tran supply_start find i(vvdd) at=0\n"), std::string::npos);

  expect_input_error([&] { hold_deck(context, state, {{"time", 1e-9}, {"clk", 0.7}}); }, "reported no node");
  EXPECT_THROW(store_deck(context, state, {{"D", true}}), std::logic_error);
}

TEST(LeakageDeck, TemplateIsTheFileInDecks) {
  std::string text = read_text(std::string(PROJECT_ROOT) + "/decks/leakage.sp");
  DeckTemplate deck = parse_deck_template("leakage", text, {"title", "temperature", "models", "netlist", "vdd",
                                                            "input_sources", "ports", "cell", "output_node",
                                                            "nodesets", "step", "stop", "max_step", "osdi"});
  EXPECT_EQ(deck.lines.front(), "* {title}");
  EXPECT_EQ(deck.lines.back(), ".end");
}

// Ledger rows of leakage states

class LeakageLedger : public FolderTest {};

TEST_F(LeakageLedger, RowsWithoutPinRoundTrip) {
  std::vector<LedgerRow> rows = {leakage_row("(CLK * D * !QN)", 145.0173),
                                 leakage_row("(CLK * !D * QN)", 0, false)};
  rows[0].cache_hits = 1;
  write_ledger(file("leakage.csv"), rows);
  std::vector<LedgerRow> again = read_ledger(file("leakage.csv"));
  ASSERT_EQ(again.size(), 2u);
  EXPECT_EQ(again[0].when, "(CLK * !D * QN)");
  EXPECT_FALSE(again[0].has_value);
  EXPECT_EQ(again[0].status, "error: ngspice: 'op' did not complete");
  EXPECT_EQ(again[1].when, "(CLK * D * !QN)");
  EXPECT_EQ(again[1].pin, "");
  EXPECT_EQ(again[1].related_pin, "");
  EXPECT_EQ(again[1].timing_type, "");
  EXPECT_DOUBLE_EQ(again[1].value, 145.0173);
  EXPECT_EQ(again[1].cache_hits, 1);
}

TEST_F(LeakageLedger, LeakageRowWithoutWhenFails) {
  const std::string header =
      "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,step_divisor,"
      "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status,"
      "reference_nonmonotone,when,set_by\n";
  std::ofstream(file("no_when.csv")) << header << "leakage,,,,leakage_power,0,0,145.0173,1,0,ok,,,,,,,,,,\n";
  expect_input_error([&] { read_ledger(file("no_when.csv")); }, "no_when.csv:2: leakage_power row has no when");

  // Every other table still needs its pin
  std::ofstream(file("no_pin.csv")) << header << "pins,,,,capacitance,0,0,0.52,1,0,ok,,,,,,,,,,\n";
  expect_input_error([&] { read_ledger(file("no_pin.csv")); }, "no_pin.csv:2: empty pin");
  EXPECT_THROW(write_ledger(file("out.csv"), {leakage_row("", 100)}), std::runtime_error);
}

}  // namespace pl
