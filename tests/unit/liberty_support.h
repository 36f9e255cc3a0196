#pragma once

#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <string>

#include "kit/liberty_header.h"

namespace pl {

// Small library header with 2x2 templates
inline LibertyHeader small_header() {
  LibertyHeader header;
  header.path = "small_header.lib";
  header.library_name = "small";
  header.attributes = {{"time_unit", "1ps"},
                       {"voltage_unit", "1V"},
                       {"current_unit", "1mA"},
                       {"pulling_resistance_unit", "1kohm"},
                       {"leakage_power_unit", "1pW"},
                       {"input_threshold_pct_rise", "50"},
                       {"input_threshold_pct_fall", "50"},
                       {"output_threshold_pct_rise", "50"},
                       {"output_threshold_pct_fall", "50"},
                       {"slew_lower_threshold_pct_rise", "10"},
                       {"slew_lower_threshold_pct_fall", "10"},
                       {"slew_upper_threshold_pct_rise", "90"},
                       {"slew_upper_threshold_pct_fall", "90"},
                       {"slew_derate_from_library", "1"},
                       {"nom_process", "1"},
                       {"nom_temperature", "25"},
                       {"nom_voltage", "0.7"},
                       {"default_operating_conditions", "PVT_0P7V_25C"}};
  header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}};
  header.operating_conditions = {{"PVT_0P7V_25C", 1, 25, 0.7}};
  header.templates["constraint_template_2x2"] = {
      "constraint_template_2x2",
      "lu_table_template",
      {"constrained_pin_transition", "related_pin_transition"},
      {{5, 20}, {5, 20}}};
  header.templates["delay_template_2x2"] = {
      "delay_template_2x2",
      "lu_table_template",
      {"input_net_transition", "total_output_net_capacitance"},
      {{5, 20}, {0.72, 1.44}}};
  return header;
}

inline bool has(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

inline std::size_t occurrences(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
    ++count;
  return count;
}

inline void save(const std::string& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
  ASSERT_TRUE(out.good()) << path;
}

// Output and errors of a shell command; a missing tool shows as status 127
inline std::string run(const std::string& command, int& status) {
  FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
  if (!pipe) {
    status = -1;
    return "";
  }
  std::string output;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  status = ::pclose(pipe);
  return output;
}

// OpenSTA reads the library without an error or warning and finds `cells` cells. The script
// is written next to the library.
inline void expect_sta_reads(const std::string& library, int cells) {
  std::string script = library + ".tcl";
  save(script, "read_liberty " + library + "\nputs \"cells: [llength [get_lib_cells */*]]\"\n");
  int status = 0;
  std::string output = run("sta -no_init -exit " + script, status);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(has(output, "Error")) << output;
  EXPECT_FALSE(has(output, "Warning")) << output;
  EXPECT_TRUE(has(output, "cells: " + std::to_string(cells))) << output;
}

}  // namespace pl
