#include "search/runner.h"

#include <algorithm>
#include <cctype>

#include "build_info.h"

namespace pl {

static std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

NodeFigures RunFigures::node(const std::string& name) const {
  return node_figures_from_json(figures.at("nodes").at(lower(name)));
}

double RunFigures::charge(const std::string& name) const {
  return figures.at("charges").at(name).get<double>();
}

Extremes RunFigures::extremes(const std::string& name) const {
  const auto& pair = figures.at("extremes").at(name);
  return {pair.at(0).get<double>(), pair.at(1).get<double>()};
}

Runner::Runner(const SimulationSetup& setup, const Thresholds& thresholds,
               const std::string& cache_path)
    : Runner(setup, thresholds, CacheFiles{cache_path, "", ""}) {}

Runner::Runner(const SimulationSetup& setup, const Thresholds& thresholds, const CacheFiles& cache_files)
    : setup_(setup), thresholds_(thresholds), cache_(cache_files) {
  model_hashes_ = sha256_file(setup.model_path) + " " + sha256_file(setup.osdi_path);
}

SpiceSession& Runner::session() {
  if (!session_) session_ = std::make_unique<SpiceSession>(setup_.osdi_path);
  return *session_;
}

std::string Runner::ngspice_version() { return session().version(); }

std::string Runner::key(const DeckSpec& spec) {
  return sha256_hex(standalone_deck(spec) + "\nmodels " + model_hashes_ + "\nsimulator " +
                    ngspice_version() + "\nmeasure " + kMeasureHash);
}

RunFigures Runner::run(const DeckSpec& spec) {
  ++runs_;
  RunFigures result;
  std::string run_key = key(spec);
  if (auto cached = cache_.get(run_key)) {
    ++cache_hits_;
    result.from_cache = true;
    result.figures = nlohmann::json::parse(*cached);
    return result;
  }

  // Same template, sources and edge counts: alter the loaded circuit, otherwise load it afresh
  std::string shape = spec.kind + " " + spec.netlist->cell;
  for (const auto& [pin, stimulus] : spec.inputs) {
    shape += " " + pin + ":" + std::to_string(stimulus.edges.size());
  }
  for (const auto& [pin, high] : spec.held) shape += " " + pin + "=" + (high ? "1" : "0");
  try {
    auto& simulator = session();
    if (shape != loaded_shape_ || simulator.restarts() != loaded_restarts_) {
      loaded_shape_.clear();
      simulator.load(circuit_lines(spec));
      loaded_shape_ = shape;
      loaded_restarts_ = simulator.restarts();
    }
    for (const auto& line : alter_lines(spec)) simulator.command(line);

    std::vector<std::string> vectors;
    for (const auto& name : spec.saved) vectors.push_back(lower(name));
    for (const auto& window : spec.charges) vectors.push_back(source_name(window.pin) + "#branch");
    for (const auto& window : spec.extremes) vectors.push_back(lower(window.node));
    std::sort(vectors.begin(), vectors.end());
    vectors.erase(std::unique(vectors.begin(), vectors.end()), vectors.end());

    Waveforms waves = simulator.transient(tran_line(spec), vectors, spec.stop_ps * 1e-12);
    const auto& time = waves.at("time");
    nlohmann::json nodes = nlohmann::json::object();
    for (const auto& name : spec.saved) {
      nodes[lower(name)] = to_json(node_figures(time, waves.at(lower(name)), setup_.vdd, thresholds_));
    }
    nlohmann::json charges = nlohmann::json::object();
    for (const auto& window : spec.charges) {
      // A source's branch current flows into its positive node, so the charge it delivers is the negative integral
      charges[window.name] =
          -integral(time, waves.at(source_name(window.pin) + "#branch"), window.from_ps, window.to_ps);
    }
    result.figures = {{"nodes", nodes}, {"charges", charges}, {"stop_ps", time.back() * 1e12}};
    if (!spec.extremes.empty()) {
      nlohmann::json extremes = nlohmann::json::object();
      for (const auto& window : spec.extremes) {
        Extremes found = window_extremes(time, waves.at(lower(window.node)), window.from_ps, window.to_ps);
        extremes[window.name] = {found.minimum, found.maximum};
      }
      result.figures["extremes"] = extremes;
    }
  } catch (const SimulationError& error) {
    loaded_shape_.clear();
    result.error = true;
    result.reason = error.what();
    return result;
  }

  cache_.put(run_key, result.figures.dump());
  return result;
}

}  // namespace pl
