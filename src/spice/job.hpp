#pragma once
#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace rove::spice {

// One element value set after the last reset and read back before the run
struct Alter {
  std::string element;    // c1, vin
  std::string parameter;  // capacitance, pulse
  std::vector<double> values;  // one value, or a source's whole parameter vector
};

// One simulation point. The deck is rendered from its template with deck_values and loaded
// once; every job with the same rendered deck reuses the loaded circuit and changes only
// its parameters (alterparam, then reset) and its element values (alter, after the reset).
struct Job {
  std::string id;          // names the point in every message: corner/cell/arc/point
  std::string measure;     // measurement kind that turns the vectors into numbers
  std::string deck;        // template name under decks/
  nlohmann::json deck_values = nlohmann::json::object();
  std::vector<std::pair<std::string, double>> parameters;  // alterparam name = value
  std::vector<Alter> alters;
  std::string analysis;    // tran 1p 3n, dc vgs 0 1.2 0.025 vds 0 1.2 0.025, ac lin 1 1meg 1meg
  std::vector<std::string> saves;  // vectors the measurement needs, v(out_y), i(vin)
  long max_points = 200000;        // a run streaming more time or sweep points is halted and fails
  nlohmann::json context = nlohmann::json::object();  // passed to the measurement untouched
};

// Vectors by the name ngspice gives them (time, v(out_y), i(vin), v-sweep), real parts;
// an AC run adds NAME#imag for each complex vector
struct Result {
  std::map<std::string, std::vector<double>> vectors;
  std::vector<std::string> log;  // every SendChar line
};

// The named vector of a run; a missing one, or one of another length where length is not
// zero, is a PointError naming the job
const std::vector<double>& vector_of(const Job& job, const Result& result, const std::string& name,
                                     size_t length = 0);

void to_json(nlohmann::json& j, const Alter& a);
void from_json(const nlohmann::json& j, Alter& a);
void to_json(nlohmann::json& j, const Job& job);
void from_json(const nlohmann::json& j, Job& job);

}  // namespace rove::spice
