#include "params.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::string trim(const std::string &text) {
    const char *space = " \t\r";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool valid_name(const std::string &name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

} // namespace

Params Params::load(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw ParamError("cannot read parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Params Params::parse(const std::string &text, const std::string &origin) {
    Params params;
    params.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;

        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw ParamError(where + "expected 'name = value'");
        std::string name = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (!valid_name(name))
            throw ParamError(where + "bad parameter name '" + name + "'");
        if (value.empty())
            throw ParamError(where + "no value for " + name);

        char *end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number_value))
            throw ParamError(where + "value of " + name + " is not a number: '" + value + "'");
        if (params.values_.count(name))
            throw ParamError(where + name + " is given twice");
        params.values_[name] = number_value;
    }
    return params;
}

double Params::real(const std::string &name) const {
    auto found = values_.find(name);
    if (found == values_.end())
        throw ParamError(origin_ + ": missing parameter " + name);
    read_.insert(name);
    return found->second;
}

int Params::integer(const std::string &name) const {
    double value = real(name);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw ParamError(origin_ + ": " + name + " must be an integer");
    return static_cast<int>(value);
}

std::set<std::string> Params::unused() const {
    std::set<std::string> names;
    for (const auto &entry : values_)
        if (!read_.count(entry.first))
            names.insert(entry.first);
    return names;
}

void Params::require_all_used() const {
    auto names = unused();
    if (names.empty())
        return;
    std::string list;
    for (const auto &name : names)
        list += (list.empty() ? "" : ", ") + name;
    throw ParamError(origin_ + ": unknown parameter(s) " + list);
}
