#include "spice/driver.hpp"

#include "core/error.hpp"
#include "core/io.hpp"
#include "spice/cache.hpp"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <condition_variable>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

namespace rove::spice {

namespace {

namespace fs = std::filesystem;

struct Column {
  std::string name;
  bool is_scale = false;
  bool is_complex = false;
  std::vector<double> real;
  std::vector<double> imag;
};

// Process-wide state of the one libngspice instance. It lives in a function-local
// static, because a worker can start from a global constructor before other globals exist.
struct Library {
  std::mutex mutex;
  std::condition_variable changed;
  bool initialised = false;
  bool lost = false;
  int exit_status = 0;
  std::string spiceinit_text;
  std::string version;
  const Simulator* owner = nullptr;
  std::vector<std::string> lines;

  bool finished = true;
  bool over_limit = false;
  bool non_finite = false;
  long max_points = 0;
  long points = 0;
  std::vector<Column> columns;
  std::vector<int> slots;  // column of each streamed vector, in SendData order
};

Library& library() {
  static Library state;
  return state;
}

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string number_text(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

// callbacks
int on_char(char* text, int, void*) {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  lib.lines.emplace_back(text ? text : "");
  return 0;
}

int on_stat(char*, int, void*) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  lib.lost = true;
  lib.exit_status = status;
  lib.changed.notify_all();
  return 0;
}

int on_init_data(pvecinfoall info, int, void*) {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  lib.columns.clear();
  lib.slots.clear();
  for (int i = 0; i < info->veccount; ++i) {
    Column column;
    column.name = lower(info->vecs[i]->vecname);
    column.is_complex = !info->vecs[i]->is_real;
    lib.columns.push_back(std::move(column));
  }
  return 0;
}

int on_data(pvecvaluesall values, int, int, void*) {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  if (lib.over_limit) return 0;
  if (++lib.points > lib.max_points) {
    lib.over_limit = true;
    lib.changed.notify_all();
    return 0;
  }

  if (lib.slots.empty()) {
    for (int i = 0; i < values->veccount; ++i) {
      std::string name = lower(values->vecsa[i]->name);
      int slot = -1;
      for (size_t c = 0; c < lib.columns.size(); ++c)
        if (lib.columns[c].name == name) slot = static_cast<int>(c);
      if (slot < 0) {
        Column column;
        column.name = name;
        lib.columns.push_back(column);
        slot = static_cast<int>(lib.columns.size()) - 1;
      }
      lib.columns[slot].is_scale = values->vecsa[i]->is_scale;
      lib.columns[slot].is_complex = values->vecsa[i]->is_complex;
      lib.slots.push_back(slot);
    }
  }

  int count = std::min<int>(values->veccount, static_cast<int>(lib.slots.size()));
  for (int i = 0; i < count; ++i) {
    Column& column = lib.columns[lib.slots[i]];
    double real = values->vecsa[i]->creal;
    double imag = values->vecsa[i]->cimag;
    if (!std::isfinite(real) || (column.is_complex && !std::isfinite(imag))) lib.non_finite = true;
    column.real.push_back(real);
    if (column.is_complex) column.imag.push_back(imag);
  }
  return 0;
}

// ngspice calls this with true when the background thread has ended
int on_thread(NG_BOOL ended, int, void*) {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  if (ended) {
    lib.finished = true;
    lib.changed.notify_all();
  }
  return 0;
}

// An error block spans several lines (the failing card, then the reason), so a failure
// reports every stderr line of the job, up to 20
std::vector<std::string> error_lines(const std::vector<std::string>& lines) {
  if (std::none_of(lines.begin(), lines.end(), is_error_line)) return {};
  std::vector<std::string> report;
  for (const std::string& line : lines)
    if ((is_error_line(line) || line.compare(0, 7, "stderr ") == 0) && report.size() < 20)
      report.push_back(line);
  return report;
}

[[noreturn]] void fail(const Job& job, const std::string& reason,
                       const std::vector<std::string>& lines = {}) {
  std::string message = job.id + ": " + reason;
  for (const std::string& line : lines) message += "\n  " + line;
  throw PointError(message);
}

// analysis stop
struct Analysis {
  std::string kind;
  std::vector<double> numbers;
  std::vector<std::string> words;
};

Analysis parse_analysis(const Job& job) {
  std::istringstream stream(job.analysis);
  Analysis analysis;
  stream >> analysis.kind;
  analysis.kind = lower(analysis.kind);
  std::string word;
  while (stream >> word) analysis.words.push_back(lower(word));

  auto number = [&](size_t index) {
    if (index >= analysis.words.size()) fail(job, "analysis '" + job.analysis + "' is incomplete");
    try {
      return spice_number(analysis.words[index]);
    } catch (const std::invalid_argument&) {
      fail(job, "analysis '" + job.analysis + "' has no number at '" + analysis.words[index] + "'");
    }
  };

  if (analysis.kind == "tran") {
    analysis.numbers = {number(0), number(1)};
  } else if (analysis.kind == "dc") {
    if (analysis.words.size() != 4 && analysis.words.size() != 8)
      fail(job, "analysis '" + job.analysis + "' needs one or two sweeps");
    for (size_t i = 0; i < analysis.words.size(); i += 4)
      for (size_t k = 1; k <= 3; ++k) analysis.numbers.push_back(number(i + k));
  } else if (analysis.kind == "ac") {
    if (analysis.words.size() != 4 ||
        (analysis.words[0] != "lin" && analysis.words[0] != "dec" && analysis.words[0] != "oct"))
      fail(job, "analysis '" + job.analysis + "' is not ac lin|dec|oct N FSTART FSTOP");
    analysis.numbers = {number(1), number(2), number(3)};
  } else if (analysis.kind == "op") {
    if (!analysis.words.empty()) fail(job, "analysis '" + job.analysis + "' has extra words");
  } else {
    fail(job, "analysis '" + job.analysis + "' is not tran, dc, ac or op");
  }
  return analysis;
}

long sweep_points(double start, double stop, double step) {
  if (step == 0 || (stop - start) / step < 0) return 0;
  return static_cast<long>(std::floor((stop - start) / step + 1e-6)) + 1;
}

bool close(double a, double b, double scale) { return std::fabs(a - b) <= 1e-6 * scale; }

void check_stop(const Job& job, const Analysis& analysis, const std::vector<double>& scale) {
  long points = static_cast<long>(scale.size());
  if (points == 0) fail(job, "analysis '" + job.analysis + "' streamed no point");
  double last = scale.back();
  const std::vector<double>& n = analysis.numbers;

  if (analysis.kind == "tran") {
    if (last < n[1] * (1 - 1e-9))
      fail(job, "transient stopped at " + number_text(last) + " s short of " + number_text(n[1]));
  } else if (analysis.kind == "dc") {
    long expected = sweep_points(n[0], n[1], n[2]);
    if (n.size() == 6) expected *= sweep_points(n[3], n[4], n[5]);
    double end = n[0] + (sweep_points(n[0], n[1], n[2]) - 1) * n[2];
    if (points != expected || !close(last, end, std::fabs(n[2])))
      fail(job, "dc sweep gave " + std::to_string(points) + " points ending at " +
                    number_text(last) + ", expected " + std::to_string(expected) +
                    " ending at " + number_text(end));
  } else if (analysis.kind == "ac") {
    double count = n[0], start = n[1], stop = n[2];
    bool reached;
    if (analysis.words[0] == "lin") {
      reached = points == static_cast<long>(count) && close(last, stop, stop);
    } else {
      double factor = std::pow(analysis.words[0] == "dec" ? 10.0 : 2.0, 1.0 / count);
      reached = last <= stop * (1 + 1e-6) && last * factor > stop * (1 - 1e-6) && last >= start;
    }
    if (!reached)
      fail(job, "ac sweep gave " + std::to_string(points) + " points ending at " +
                    number_text(last) + " Hz, short of " + number_text(stop));
  } else if (points != 1) {
    fail(job, "operating point streamed " + std::to_string(points) + " points");
  }
}

// v(out) is streamed as out and i(vin) as vin#branch
std::string plot_name(const std::string& save) {
  std::string text = lower(save);
  text.erase(std::remove_if(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c); }),
             text.end());
  if (text.size() > 3 && text.back() == ')' && text.find(',') == std::string::npos) {
    if (text.compare(0, 2, "v(") == 0) return text.substr(2, text.size() - 3);
    if (text.compare(0, 2, "i(") == 0) return text.substr(2, text.size() - 3) + "#branch";
  }
  return text;
}

std::string key_name(const std::string& save) {
  std::string text = lower(save);
  text.erase(std::remove_if(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c); }),
             text.end());
  return text;
}

}  // namespace

bool is_error_line(const std::string& line) {
  bool from_stderr = line.compare(0, 7, "stderr ") == 0;
  std::string text = line;
  if (from_stderr || line.compare(0, 7, "stdout ") == 0) text = line.substr(7);
  text = lower(trim(text));
  if (text.compare(0, 5, "error") == 0) return true;
  if (!from_stderr) return false;
  return text.find("error") != std::string::npos || text.find("aborted") != std::string::npos ||
         text.find("timestep too small") != std::string::npos ||
         text.find("singular matrix") != std::string::npos;
}

double spice_number(const std::string& text) {
  std::string word = lower(trim(text));
  if (word.empty()) throw std::invalid_argument("empty number");
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (end == word.c_str()) throw std::invalid_argument("no number in '" + text + "'");
  std::string suffix(end);
  if (!std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isalpha(c); }))
    throw std::invalid_argument("garbled number '" + text + "'");

  static const std::pair<const char*, double> scales[] = {
      {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  for (const auto& [name, scale] : scales)
    if (suffix.compare(0, std::char_traits<char>::length(name), name) == 0) return value * scale;
  return value;  // bare number or a unit only (1v, 2s)
}

std::string render_deck(const fs::path& decks_dir, const Job& job) {
  return render_template(read_text(decks_dir / job.deck), job.deck_values);
}

std::string ngspice_version() {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  if (!lib.initialised) throw FatalError("ngspice version asked before any Simulator started");
  return lib.version;
}

Simulator::Simulator(fs::path run_folder, fs::path spiceinit, std::vector<std::string> options)
    : run_folder_(fs::absolute(run_folder)), options_(std::move(options)) {
  Library& lib = library();
  std::string spiceinit_text = read_text(spiceinit);
  for (const fs::path& file : osdi_files(spiceinit))
    if (!fs::is_regular_file(file)) throw FatalError("OSDI file missing: " + file.string());

  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    if (lib.owner) throw FatalError("a Simulator already runs in this process");
    if (lib.lost) throw FatalError("the process's ngspice instance has exited");
    if (lib.initialised && lib.spiceinit_text != spiceinit_text)
      throw FatalError("ngspice was initialised with another .spiceinit than " + spiceinit.string());
    lib.owner = this;
  }

  try {
    fs::create_directories(run_folder_);
    write_text_atomic(run_folder_ / ".spiceinit", spiceinit_text);
    // ngspice reads .spiceinit from the current folder when it is initialised, and it
    // looks for a relative include there before the sourcepath
    previous_folder_ = fs::current_path();
    if (::chdir(run_folder_.c_str()) != 0)
      throw FatalError("cannot enter run folder " + run_folder_.string());

    bool first;
    {
      std::lock_guard<std::mutex> lock(lib.mutex);
      first = !lib.initialised;
      lib.lines.clear();
    }
    if (first) {
      ngSpice_Init(on_char, on_stat, on_exit, on_data, on_init_data, on_thread, nullptr);
      std::lock_guard<std::mutex> lock(lib.mutex);
      lib.initialised = true;
      lib.spiceinit_text = spiceinit_text;
      for (const std::string& line : lib.lines) {
        std::string text = trim(line.substr(std::min<size_t>(7, line.size())));
        if (text.compare(0, 10, "** ngspice") == 0 || text.compare(0, 16, "** Creation Date") == 0)
          lib.version += (lib.version.empty() ? "" : "; ") + text.substr(3);
      }
      std::vector<std::string> errors = error_lines(lib.lines);
      if (!errors.empty()) throw FatalError("ngspice start-up printed an error: " + errors.front());
      if (lib.version.empty()) throw FatalError("ngspice printed no version banner");
    }
    issue("set num_threads=1");
  } catch (...) {
    std::error_code error;
    if (!previous_folder_.empty()) fs::current_path(previous_folder_, error);
    std::lock_guard<std::mutex> lock(lib.mutex);
    lib.owner = nullptr;
    throw;
  }
}

Simulator::~Simulator() {
  Library& lib = library();
  if (alive()) {
    if (!loaded_deck_.empty()) issue("remcirc");
    issue("destroy all");
  }
  std::error_code error;
  fs::current_path(previous_folder_, error);
  std::lock_guard<std::mutex> lock(lib.mutex);
  lib.owner = nullptr;
}

bool Simulator::alive() const {
  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  return !lib.lost;
}

void Simulator::issue(const std::string& text) {
  ngSpice_Command(const_cast<char*>(text.c_str()));
}

std::vector<std::string> Simulator::command(const std::string& text) {
  Library& lib = library();
  size_t first;
  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    first = lib.lines.size();
  }
  issue(text);
  std::lock_guard<std::mutex> lock(lib.mutex);
  return std::vector<std::string>(lib.lines.begin() + std::min(first, lib.lines.size()), lib.lines.end());
}

std::vector<double> Simulator::read_vector(const std::string& name) {
  pvector_info info = ngGet_Vec_Info(const_cast<char*>(name.c_str()));
  if (!info || info->v_length <= 0) throw PointError("ngspice has no value for " + name);
  std::vector<double> values;
  for (int i = 0; i < info->v_length; ++i)
    values.push_back(info->v_realdata ? info->v_realdata[i] : info->v_compdata[i].cx_real);
  return values;
}

void Simulator::check_alters(const Job& job) {
  auto text = [](const std::vector<double>& values) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : " ") + number_text(value);
    return out;
  };
  for (const Alter& alter : job.alters) {
    std::string name = "@" + alter.element + "[" + alter.parameter + "]";
    std::vector<double> read;
    try {
      read = read_vector(name);
    } catch (const PointError& e) {
      fail(job, e.what());
    }
    bool same = read.size() == alter.values.size();
    for (size_t i = 0; same && i < read.size(); ++i) {
      double a = read[i], b = alter.values[i];
      same = std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
    }
    if (!same)
      fail(job, alter.element + " " + alter.parameter + " reads back " + text(read) +
                    " where the job set " + text(alter.values));
  }
}

void Simulator::load(const Job& job, const std::string& rendered_deck) {
  // A parameter from an earlier point that this one does not set would keep its value
  // through reset, so the deck is sourced afresh to restore it.
  bool stale = std::any_of(altered_parameters_.begin(), altered_parameters_.end(),
                           [&](const std::string& name) {
                             return std::none_of(job.parameters.begin(), job.parameters.end(),
                                                 [&](const auto& p) { return lower(p.first) == name; });
                           });
  if (rendered_deck == loaded_deck_ && !stale) return;

  fs::path deck_file = run_folder_ / ("deck-" + sha256_hex(rendered_deck).substr(0, 16) + ".sp");
  write_text_atomic(deck_file, rendered_deck);
  if (!loaded_deck_.empty()) issue("remcirc");
  loaded_deck_.clear();
  altered_parameters_.clear();
  issue("source " + deck_file.string());

  Library& lib = library();
  std::lock_guard<std::mutex> lock(lib.mutex);
  std::vector<std::string> errors = error_lines(lib.lines);
  if (!errors.empty()) fail(job, "deck " + deck_file.string() + " did not load", errors);
  loaded_deck_ = rendered_deck;
}

Result Simulator::run(const Job& job, const std::string& rendered_deck) {
  Library& lib = library();
  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    if (lib.lost) throw FatalError(job.id + ": the process's ngspice instance has exited");
    lib.lines.clear();
  }
  Analysis analysis = parse_analysis(job);
  if (job.saves.empty()) fail(job, "the job saves no vector");

  load(job, rendered_deck);

  // point values: parameters, reset, then alters
  for (const auto& [name, value] : job.parameters) {
    issue("alterparam " + name + "=" + number_text(value));
    std::string key = lower(name);
    if (std::find(altered_parameters_.begin(), altered_parameters_.end(), key) == altered_parameters_.end())
      altered_parameters_.push_back(key);
  }
  issue("reset");
  for (const std::string& option : options_) issue(option);
  for (const Alter& alter : job.alters) {
    std::string target = "@" + alter.element + "[" + alter.parameter + "]";
    if (alter.values.size() == 1) {
      issue("alter " + target + "=" + number_text(alter.values[0]));
    } else {
      std::string list;
      for (double value : alter.values) list += " " + number_text(value);
      issue("alter " + target + "=[" + list + " ]");
    }
  }
  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    std::vector<std::string> errors = error_lines(lib.lines);
    if (!errors.empty()) fail(job, "setting the point printed an error", errors);
  }
  check_alters(job);

  // saves
  issue("delete all");
  std::string save = "save";
  for (const std::string& name : job.saves) save += " " + name;
  issue(save);

  Result result;
  run_analysis(job, result);

  // checks
  std::vector<std::string> errors = error_lines(result.log);
  if (!errors.empty()) fail(job, "ngspice printed an error", errors);
  const Column* scale = nullptr;
  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    if (lib.lost) fail(job, "ngspice asked to exit with status " + std::to_string(lib.exit_status));
    if (lib.over_limit)
      fail(job, "run halted after more than " + std::to_string(job.max_points) + " points");
    if (lib.non_finite) fail(job, "ngspice streamed a value that is not finite");
    for (const Column& column : lib.columns)
      if (column.is_scale) scale = &column;
    if (!scale && analysis.kind != "op") fail(job, "ngspice streamed no scale vector");
    if (scale) {
      check_stop(job, analysis, scale->real);
      result.vectors[scale->name] = scale->real;
    } else if (lib.points != 1) {
      fail(job, "operating point streamed " + std::to_string(lib.points) + " points");
    }
    for (const std::string& name : job.saves) {
      std::string wanted = plot_name(name);
      auto column = std::find_if(lib.columns.begin(), lib.columns.end(),
                                 [&](const Column& c) { return c.name == wanted; });
      if (column == lib.columns.end() || column->real.empty())
        fail(job, "save " + name + " streamed no vector");
      result.vectors[key_name(name)] = column->real;
      if (column->is_complex) result.vectors[key_name(name) + "#imag"] = column->imag;
    }
  }
  return result;
}

void Simulator::run_analysis(const Job& job, Result& result) {
  Library& lib = library();
  {
    std::lock_guard<std::mutex> lock(lib.mutex);
    lib.finished = false;
    lib.over_limit = false;
    lib.non_finite = false;
    lib.points = 0;
    lib.max_points = job.max_points;
    lib.columns.clear();
    lib.slots.clear();
  }

  if (ngSpice_Command(const_cast<char*>(("bg_" + trim(job.analysis)).c_str())) != 0) {
    std::lock_guard<std::mutex> lock(lib.mutex);
    lib.finished = true;
    fail(job, "ngspice refused bg_" + job.analysis, lib.lines);
  }

  // The wait ends when the thread ends or when the point count passes the job's limit,
  // so a run never waits on the clock.
  std::unique_lock<std::mutex> lock(lib.mutex);
  lib.changed.wait(lock, [&] { return lib.finished || lib.over_limit || lib.lost; });
  if (!lib.finished && !lib.lost) {
    lock.unlock();
    issue("bg_halt");
    lock.lock();
    lib.changed.wait(lock, [&] { return lib.finished || lib.lost; });
  }
  result.log = lib.lines;
  lock.unlock();

  issue("destroy all");
}

}  // namespace rove::spice
