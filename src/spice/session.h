#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace pl {

// The simulator stopped, left out a vector or called its exit: the point is an error
class SimulationError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Waveforms {
  std::map<std::string, std::vector<double>> vectors;  // time and the saved nodes, copied
  double stop_time = 0;                                // the transient's requested end
  const std::vector<double>& at(const std::string& name) const;
};

// One libngspice per process, loaded with dlopen so that an exit call can be recovered by
// loading it again.
class SpiceSession {
 public:
  explicit SpiceSession(std::string osdi_path);
  ~SpiceSession();
  SpiceSession(const SpiceSession&) = delete;
  SpiceSession& operator=(const SpiceSession&) = delete;

  // Circuit lines without analysis; loaded once and then altered
  void load(const std::vector<std::string>& circuit);
  void command(const std::string& line);

  // Runs tran and copies the named vectors; throws SimulationError on any failure
  Waveforms transient(const std::string& tran_line, const std::vector<std::string>& vectors,
                      double stop_time);

  // Every vector of the analysis at its last point (node voltages, device nodes, source currents);
  // throw as transient does
  std::map<std::string, double> transient_end(const std::string& tran_line, double stop_time);
  std::map<std::string, double> operating_point();

  std::string version() const { return version_; }
  int restarts() const { return restarts_; }

  // Callback state, public for the C callbacks
  struct State;

 private:
  void start();
  void stop();
  void fail(const std::string& what);
  std::map<std::string, double> last_values(const std::string& analysis);

  std::string osdi_path_;
  std::vector<std::string> circuit_;
  std::unique_ptr<State> state_;
  void* library_ = nullptr;
  std::string version_;
  int restarts_ = 0;
};

}  // namespace pl
