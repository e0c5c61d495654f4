// Block parameters of the loop model, one 'name value' pair a line
#pragma once

#include <map>
#include <string>

namespace whelk::sim {

class Parameters {
public:
  // Blank lines and lines starting with '#' are skipped. Anything else must be
  // exactly a name and a finite number, and a name may appear only once.
  static Parameters parse(const std::string& text, const std::string& source);
  static Parameters read(const std::string& path);

  bool has(const std::string& name) const;
  double number(const std::string& name) const;
  double positive(const std::string& name) const;
  int integer(const std::string& name) const;
  void set(const std::string& name, double value);
  // every name that starts with prefix
  void remove_prefix(const std::string& prefix);

  const std::string& source() const { return source_; }

private:
  std::map<std::string, double> values_;
  std::string source_;
};

}  // namespace whelk::sim
