// Simulated traces
#include "trace.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pll {

namespace {

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

double parse_number(const std::string& word, const std::string& path, int line_number) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a finite number: '" + word + "'");
    return value;
}

}  // namespace

std::vector<Trace> read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open the simulation table");

    // Read the header of vector names
    std::string line;
    if (!std::getline(file, line)) throw std::runtime_error(path + ": empty simulation table");
    const auto names = split_words(line);
    if (names.size() < 2) throw std::runtime_error(path + ": header names no signal");

    std::vector<Trace> traces(names.size() - 1);
    for (std::size_t i = 1; i < names.size(); ++i) traces[i - 1].name = names[i];

    // Read one row per time point
    int line_number = 1;
    double last_time = -1.0;
    while (std::getline(file, line)) {
        ++line_number;
        const auto words = split_words(line);
        if (words.empty()) continue;
        if (words.size() != names.size())
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": expected " +
                                     std::to_string(names.size()) + " columns, found " +
                                     std::to_string(words.size()));
        const double time = parse_number(words[0], path, line_number);
        if (time < last_time)
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": time runs backwards");
        last_time = time;
        for (std::size_t i = 1; i < words.size(); ++i) {
            traces[i - 1].time.push_back(time);
            traces[i - 1].value.push_back(parse_number(words[i], path, line_number));
        }
    }
    if (traces[0].time.size() < 2) throw std::runtime_error(path + ": fewer than two time points");
    return traces;
}

const Trace& find_trace(const std::vector<Trace>& traces, const std::string& name) {
    for (const auto& trace : traces)
        if (trace.name == name) return trace;
    throw std::runtime_error("no trace named '" + name + "' in the simulation table");
}

}  // namespace pll
