#include "opwear/cache.h"

#include <openssl/evp.h>
#include <sqlite3.h>

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace opwear {

std::string sha256_hex(const std::string& text) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr) != 1)
    throw std::runtime_error("sha256 failed");
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int i = 0; i < length; ++i) {
    out += hex[digest[i] >> 4];
    out += hex[digest[i] & 15];
  }
  return out;
}

namespace {

void collect(const std::filesystem::path& file, std::set<std::string>& seen, std::string& joined) {
  std::string key = std::filesystem::weakly_canonical(file).string();
  if (!seen.insert(key).second) return;
  std::ifstream in(file);
  if (!in) throw std::runtime_error("model file missing: " + file.string());
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();
  joined += key + "\n" + sha256_hex(text) + "\n";

  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword, target;
    words >> keyword >> target;
    for (auto& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (keyword != ".include" && keyword != ".inc" && keyword != ".lib") continue;
    if (target.empty()) continue;
    if (target.front() == '"' || target.front() == '\'') target = target.substr(1, target.size() - 2);
    std::filesystem::path next = target;
    if (next.is_relative()) next = file.parent_path() / next;
    // .lib NAME inside a library file opens a section, not a file
    if (keyword == ".lib" && !std::filesystem::exists(next)) continue;
    collect(next, seen, joined);
  }
}

}  // namespace

std::string model_hash(const std::string& library_path) {
  std::set<std::string> seen;
  std::string joined;
  collect(library_path, seen, joined);
  return sha256_hex(joined);
}

Cache::Cache(const std::string& path) {
  std::filesystem::path file(path);
  if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path());
  if (sqlite3_open(path.c_str(), &db_) != SQLITE_OK)
    throw std::runtime_error("cannot open cache " + path);
  sqlite3_busy_timeout(db_, 60000);
  char* error = nullptr;
  if (sqlite3_exec(db_,
                   "PRAGMA journal_mode=WAL;"
                   "CREATE TABLE IF NOT EXISTS results (key TEXT PRIMARY KEY, value TEXT NOT NULL);",
                   nullptr, nullptr, &error) != SQLITE_OK) {
    std::string message = error ? error : "unknown";
    sqlite3_free(error);
    throw std::runtime_error("cache " + path + ": " + message);
  }
}

Cache::~Cache() { sqlite3_close(db_); }

std::optional<std::vector<double>> Cache::get(const std::string& key) {
  sqlite3_stmt* statement = nullptr;
  sqlite3_prepare_v2(db_, "SELECT value FROM results WHERE key = ?", -1, &statement, nullptr);
  sqlite3_bind_text(statement, 1, key.c_str(), -1, SQLITE_TRANSIENT);
  std::optional<std::vector<double>> result;
  if (sqlite3_step(statement) == SQLITE_ROW) {
    std::istringstream in(reinterpret_cast<const char*>(sqlite3_column_text(statement, 0)));
    std::vector<double> values;
    std::string word;
    while (in >> word) values.push_back(std::stod(word));
    result = values;
  }
  sqlite3_finalize(statement);
  return result;
}

void Cache::put(const std::string& key, const std::vector<double>& values) { put_many({{key, values}}); }

void Cache::put_many(const std::vector<std::pair<std::string, std::vector<double>>>& rows) {
  sqlite3_exec(db_, "BEGIN", nullptr, nullptr, nullptr);
  sqlite3_stmt* statement = nullptr;
  sqlite3_prepare_v2(db_, "INSERT OR REPLACE INTO results (key, value) VALUES (?, ?)", -1, &statement,
                     nullptr);
  for (const auto& [key, values] : rows) {
    std::ostringstream out;
    out.precision(17);
    for (double value : values) out << value << ' ';
    std::string text = out.str();
    sqlite3_bind_text(statement, 1, key.c_str(), -1, SQLITE_TRANSIENT);
    sqlite3_bind_text(statement, 2, text.c_str(), -1, SQLITE_TRANSIENT);
    if (sqlite3_step(statement) != SQLITE_DONE) {
      sqlite3_finalize(statement);
      sqlite3_exec(db_, "ROLLBACK", nullptr, nullptr, nullptr);
      throw std::runtime_error("cache write failed");
    }
    sqlite3_reset(statement);
  }
  sqlite3_finalize(statement);
  sqlite3_exec(db_, "COMMIT", nullptr, nullptr, nullptr);
}

}  // namespace opwear
