#pragma once

#include <optional>
#include <string>
#include <vector>

struct sqlite3;

namespace opwear {

std::string sha256_hex(const std::string& text);

// hash of a model library and of every file it includes, recursively
std::string model_hash(const std::string& library_path);

class Cache {
 public:
  explicit Cache(const std::string& path);
  ~Cache();
  Cache(const Cache&) = delete;
  Cache& operator=(const Cache&) = delete;

  std::optional<std::vector<double>> get(const std::string& key);
  void put(const std::string& key, const std::vector<double>& values);
  void put_many(const std::vector<std::pair<std::string, std::vector<double>>>& rows);

 private:
  sqlite3* db_ = nullptr;
};

}  // namespace opwear
