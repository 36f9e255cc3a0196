#pragma once

#include <memory>
#include <string>

#include <nlohmann/json.hpp>

#include "cache/cache.h"
#include "measure/waveform.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace pl {

// Raw figures of one run, or why it is an error
struct RunFigures {
  bool error = false;
  std::string reason;
  bool from_cache = false;
  nlohmann::json figures;  // nodes: {clk: NodeFigures, d: ..., qn: ...}, charges: {name: coulomb},
                           // extremes: {name: [min, max]}

  NodeFigures node(const std::string& name) const;
  double charge(const std::string& name) const;
  Extremes extremes(const std::string& name) const;
};

// Runs decks through one session, with the cache in front
class Runner {
 public:
  Runner(const SimulationSetup& setup, const Thresholds& thresholds, const std::string& cache_path);
  Runner(const SimulationSetup& setup, const Thresholds& thresholds, const CacheFiles& cache_files);

  RunFigures run(const DeckSpec& spec);
  std::string key(const DeckSpec& spec);

  int runs() const { return runs_; }
  int cache_hits() const { return cache_hits_; }
  void reset_counts() { runs_ = 0; cache_hits_ = 0; }
  void hand_back_cache() { cache_.hand_back(); }
  const SimulationSetup& setup() const { return setup_; }
  const Thresholds& thresholds() const { return thresholds_; }
  std::string ngspice_version();

 private:
  SpiceSession& session();

  SimulationSetup setup_;
  Thresholds thresholds_;
  RunCache cache_;
  std::unique_ptr<SpiceSession> session_;
  std::string loaded_shape_;
  int loaded_restarts_ = 0;
  std::string model_hashes_;
  int runs_ = 0;
  int cache_hits_ = 0;
};

}  // namespace pl
