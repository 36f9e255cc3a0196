#include "spice/session.h"

#include <dlfcn.h>
#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cmath>
#include <cstring>
#include <deque>

namespace pl {

using InitFn = int (*)(SendChar*, SendStat*, ControlledExit*, SendData*, SendInitData*,
                       BGThreadRunning*, void*);
using CommandFn = int (*)(char*);
using CircFn = int (*)(char**);
using VecInfoFn = pvector_info (*)(char*);
using CurPlotFn = char* (*)();
using AllVecsFn = char** (*)(char*);

struct SpiceSession::State {
  InitFn init = nullptr;
  CommandFn command = nullptr;
  CircFn circ = nullptr;
  VecInfoFn vec_info = nullptr;
  CurPlotFn current_plot = nullptr;
  AllVecsFn all_vectors = nullptr;
  bool exited = false;
  std::vector<std::string> errors;
  std::deque<std::string> recent;  // last lines printed, which carry an error's cause
  bool stepping_completed = false;  // gmin or source stepping found an operating point
  std::string version;
};

namespace {

int on_output(char* text, int, void* user) {
  auto* state = static_cast<SpiceSession::State*>(user);
  std::string line = text ? text : "";
  if (line.rfind("stderr ", 0) == 0) line = line.substr(7);
  if (line.rfind("stdout ", 0) == 0) line = line.substr(7);
  if (line.find("ngspice-") != std::string::npos && state->version.empty()) {
    auto at = line.find("ngspice-");
    auto end = line.find_first_of(" :", at);
    state->version = line.substr(at, end == std::string::npos ? std::string::npos : end - at);
  }

  if (!line.empty()) {
    state->recent.push_back(line);
    if (state->recent.size() > 8) state->recent.pop_front();
  }

  // BSIM-CMG model cards carry HSPICE-only parameters that ngspice ignores with a warning
  bool error = line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
               line.find("Timestep too small") != std::string::npos ||
               line.find("singular") != std::string::npos ||
               line.find("aborted") != std::string::npos;
  if (error) state->errors.push_back(line);
  if (line.find("stepping completed") != std::string::npos) state->stepping_completed = true;
  return 0;
}

int on_status(char*, int, void*) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void* user) {
  auto* state = static_cast<SpiceSession::State*>(user);
  state->exited = true;
  state->errors.push_back("ngspice called its exit with status " + std::to_string(status));
  return 0;
}

int on_thread(NG_BOOL, int, void*) { return 0; }

template <typename T>
T symbol(void* library, const char* name) {
  void* address = dlsym(library, name);
  if (!address) throw SimulationError(std::string("libngspice has no symbol ") + name);
  return reinterpret_cast<T>(address);
}

}  // namespace

const std::vector<double>& Waveforms::at(const std::string& name) const {
  auto found = vectors.find(name);
  if (found == vectors.end()) throw SimulationError("vector " + name + " was not saved");
  return found->second;
}

SpiceSession::SpiceSession(std::string osdi_path) : osdi_path_(std::move(osdi_path)) {
  // A failed start must not leave a used copy of the library for the next session
  try {
    start();
  } catch (...) {
    stop();
    throw;
  }
}

SpiceSession::~SpiceSession() { stop(); }

void SpiceSession::start() {
  state_ = std::make_unique<State>();
  library_ = dlopen("libngspice.so.0", RTLD_NOW | RTLD_LOCAL);
  if (!library_) library_ = dlopen("libngspice.so", RTLD_NOW | RTLD_LOCAL);
  if (!library_) throw SimulationError(std::string("cannot load libngspice: ") + dlerror());

  state_->init = symbol<InitFn>(library_, "ngSpice_Init");
  state_->command = symbol<CommandFn>(library_, "ngSpice_Command");
  state_->circ = symbol<CircFn>(library_, "ngSpice_Circ");
  state_->vec_info = symbol<VecInfoFn>(library_, "ngGet_Vec_Info");
  state_->current_plot = symbol<CurPlotFn>(library_, "ngSpice_CurPlot");
  state_->all_vectors = symbol<AllVecsFn>(library_, "ngSpice_AllVecs");
  state_->init(on_output, on_status, on_exit, nullptr, nullptr, on_thread, state_.get());

  command("version");
  version_ = state_->version.empty() ? "ngspice-unknown" : state_->version;
  command("set num_threads=1");
  command("osdi " + osdi_path_);
  if (!state_->errors.empty()) fail("loading " + osdi_path_);
  if (!circuit_.empty()) load(circuit_);
}

void SpiceSession::stop() {
  if (library_) {
    if (state_ && !state_->exited && state_->command) state_->command(const_cast<char*>("quit"));
    dlclose(library_);
    library_ = nullptr;
  }
}

void SpiceSession::fail(const std::string& what) {
  std::string message = what;
  for (const auto& line : state_->errors) message += "\n  " + line;
  for (const auto& line : state_->recent) {
    if (std::find(state_->errors.begin(), state_->errors.end(), line) == state_->errors.end()) {
      message += "\n  " + line;
    }
  }
  bool exited = state_->exited;
  state_->errors.clear();
  state_->recent.clear();
  if (exited) {
    // The library asked to be unloaded; a fresh copy serves the next point
    stop();
    ++restarts_;
    start();
  }
  throw SimulationError(message);
}

void SpiceSession::command(const std::string& line) {
  std::string copy = line;
  state_->command(copy.data());
  if (state_->exited) fail("ngspice exited during '" + line + "'");
}

void SpiceSession::load(const std::vector<std::string>& circuit) {
  circuit_ = circuit;
  if (circuit_.empty() || circuit_.back() != ".end") circuit_.push_back(".end");
  command("remcirc");
  state_->errors.clear();
  state_->recent.clear();
  std::vector<std::string> copies = circuit_;
  std::vector<char*> lines;
  for (auto& line : copies) lines.push_back(line.data());
  lines.push_back(nullptr);
  state_->circ(lines.data());
  if (state_->exited || !state_->errors.empty()) fail("loading the circuit");
}

Waveforms SpiceSession::transient(const std::string& tran_line,
                                  const std::vector<std::string>& vectors, double stop_time) {
  state_->errors.clear();
  state_->recent.clear();
  command(tran_line);
  if (!state_->errors.empty()) fail("'" + tran_line + "' did not complete");

  Waveforms result;
  result.stop_time = stop_time;
  std::vector<std::string> names = {"time"};
  names.insert(names.end(), vectors.begin(), vectors.end());

  // ngGet_Vec_Info reuses its storage, so each vector is copied before the next is asked for
  for (const auto& name : names) {
    std::string copy = name;
    pvector_info info = state_->vec_info(copy.data());
    if (!info || !info->v_realdata || info->v_length < 2) {
      command("destroy all");
      fail("vector " + name + " is missing after '" + tran_line + "'");
    }
    std::vector<double> values(info->v_realdata, info->v_realdata + info->v_length);
    for (double value : values) {
      if (!std::isfinite(value)) {
        command("destroy all");
        fail("vector " + name + " holds NaN or Inf");
      }
    }
    result.vectors[name] = std::move(values);
  }
  command("destroy all");

  const auto& time = result.vectors["time"];
  // The stop time is printed to 0.1 fs in the tran line
  if (time.back() < stop_time - 1e-15) {
    throw SimulationError("run cut short at " + std::to_string(time.back() * 1e12) + " ps of " +
                          std::to_string(stop_time * 1e12) + " ps");
  }
  return result;
}

std::map<std::string, double> SpiceSession::last_values(const std::string& analysis) {
  // The plot's name list and ngGet_Vec_Info's storage are the library's, so names are copied first
  std::vector<std::string> names;
  char* plot = state_->current_plot();
  char** listed = plot ? state_->all_vectors(plot) : nullptr;
  for (int i = 0; listed && listed[i]; ++i) names.emplace_back(listed[i]);

  std::map<std::string, double> values;
  for (const auto& name : names) {
    std::string copy = name;
    pvector_info info = state_->vec_info(copy.data());
    if (!info || !info->v_realdata || info->v_length < 1) {
      command("destroy all");
      fail("vector " + name + " is empty after '" + analysis + "'");
    }
    double value = info->v_realdata[info->v_length - 1];
    if (!std::isfinite(value)) {
      command("destroy all");
      fail("vector " + name + " holds NaN or Inf after '" + analysis + "'");
    }
    values[name] = value;
  }
  command("destroy all");
  if (values.empty()) fail("'" + analysis + "' left no vectors");
  return values;
}

std::map<std::string, double> SpiceSession::transient_end(const std::string& tran_line, double stop_time) {
  state_->errors.clear();
  state_->recent.clear();
  command(tran_line);
  if (!state_->errors.empty()) fail("'" + tran_line + "' did not complete");
  auto values = last_values(tran_line);
  auto time = values.find("time");
  if (time == values.end()) fail("'" + tran_line + "' left no time vector");
  if (time->second < stop_time - 1e-15) {
    throw SimulationError("run cut short at " + std::to_string(time->second * 1e12) + " ps of " +
                          std::to_string(stop_time * 1e12) + " ps");
  }
  return values;
}

std::map<std::string, double> SpiceSession::operating_point() {
  state_->errors.clear();
  state_->recent.clear();
  state_->stepping_completed = false;
  command("op");

  // ngspice warns of a singular matrix when its first Newton attempt fails (a BSIM-CMG thermal node
  // in some states of the scan flop) and then finds the point by gmin or source stepping. Only
  // that warning is forgiven, and only when the stepping completed.
  auto& errors = state_->errors;
  if (state_->stepping_completed)
    errors.erase(std::remove_if(errors.begin(), errors.end(),
                                [](const std::string& line) { return line.find("singular matrix") != std::string::npos; }),
                 errors.end());
  if (!errors.empty()) fail("'op' did not complete");
  return last_values("op");
}

}  // namespace pl
