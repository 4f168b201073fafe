#include "spice/job.hpp"

#include "core/error.hpp"

namespace rove::spice {

const std::vector<double>& vector_of(const Job& job, const Result& result, const std::string& name, size_t length) {
  auto found = result.vectors.find(name);
  if (found == result.vectors.end()) throw PointError(job.id + ": no vector " + name);
  if (length && found->second.size() != length)
    throw PointError(job.id + ": " + name + " has " + std::to_string(found->second.size()) + " points where " +
                     std::to_string(length) + " were planned");
  return found->second;
}

void to_json(nlohmann::json& j, const Alter& a) {
  j = {{"element", a.element}, {"parameter", a.parameter}, {"values", a.values}};
}

void from_json(const nlohmann::json& j, Alter& a) {
  j.at("element").get_to(a.element);
  j.at("parameter").get_to(a.parameter);
  j.at("values").get_to(a.values);
}

void to_json(nlohmann::json& j, const Job& job) {
  j = {{"id", job.id},           {"measure", job.measure},   {"deck", job.deck},
       {"deck_values", job.deck_values}, {"parameters", job.parameters},
       {"alters", job.alters},   {"analysis", job.analysis}, {"saves", job.saves},
       {"max_points", job.max_points},   {"context", job.context}};
}

void from_json(const nlohmann::json& j, Job& job) {
  j.at("id").get_to(job.id);
  j.at("measure").get_to(job.measure);
  j.at("deck").get_to(job.deck);
  job.deck_values = j.at("deck_values");
  j.at("parameters").get_to(job.parameters);
  j.at("alters").get_to(job.alters);
  j.at("analysis").get_to(job.analysis);
  j.at("saves").get_to(job.saves);
  j.at("max_points").get_to(job.max_points);
  job.context = j.at("context");
}

}  // namespace rove::spice
