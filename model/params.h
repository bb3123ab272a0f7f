#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>

class ParamError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// name = value lines with '#' comments, and every value a whole number literal
class Params {
  public:
    static Params load(const std::string &path);
    static Params parse(const std::string &text, const std::string &origin);

    double real(const std::string &name) const;
    int integer(const std::string &name) const;
    // keys added after the first parameter files; a file without one keeps the earlier behaviour
    double real_or(const std::string &name, double fallback) const { return has(name) ? real(name) : fallback; }
    int integer_or(const std::string &name, int fallback) const { return has(name) ? integer(name) : fallback; }
    bool has(const std::string &name) const { return values_.count(name) != 0; }
    void set(const std::string &name, double value) { values_[name] = value; }

    // names in the file that no reader asked for
    std::set<std::string> unused() const;
    void require_all_used() const;

  private:
    std::map<std::string, double> values_;
    mutable std::set<std::string> read_;
    std::string origin_;
};
