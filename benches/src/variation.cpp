// Device mismatch draws
#include "variation.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>

namespace pll {

double Normal::draw() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }

    // Take two uniforms in (0, 1), never 0, so the logarithm stays finite
    const double first = (engine_() + 0.5) / 4294967296.0;
    const double second = (engine_() + 0.5) / 4294967296.0;
    const double radius = std::sqrt(-2.0 * std::log(first));
    const double angle = 2.0 * M_PI * second;
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

namespace {

std::string lower(std::string text) {
    for (auto& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

// Split a line into words, keeping a braced expression whole
std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::string word;
    int depth = 0;
    for (const char letter : line) {
        if (letter == '{') ++depth;
        if (letter == '}') --depth;
        if (depth == 0 && std::isspace(static_cast<unsigned char>(letter))) {
            if (!word.empty()) words.push_back(word);
            word.clear();
        } else {
            word += letter;
        }
    }
    if (!word.empty()) words.push_back(word);
    return words;
}

std::string join(const std::vector<std::string>& words) {
    std::string line;
    for (const auto& word : words) line += (line.empty() ? "" : " ") + word;
    return line;
}

struct Subcircuit {
    std::vector<std::string> header;  // .subckt NAME ports params
    std::vector<std::string> body;
};

class Mismatch {
public:
    Mismatch(const std::map<std::string, Subcircuit>& definitions, unsigned seed, double sigma)
        : definitions_(definitions), normal_(seed), sigma_(sigma) {}

    // Write one drawn copy of a subcircuit under a new name
    void emit(const Subcircuit& definition, const std::string& name, std::ostringstream& out) {
        std::ostringstream text;
        auto header = definition.header;
        header[1] = name;
        text << join(header) << "\n";
        for (const auto& line : definition.body) {
            auto words = words_of(line);
            if (words.empty()) continue;
            const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
            if (kind == 'n') {
                // Give the device its draw, replacing one it already had
                std::vector<std::string> kept;
                for (const auto& word : words)
                    if (lower(word).rfind("delvtrand=", 0) != 0) kept.push_back(word);
                std::ostringstream draw;
                draw.precision(8);
                draw << "delvtrand=" << sigma_ * normal_.draw();
                kept.push_back(draw.str());
                text << join(kept) << "\n";
            } else if (kind == 'x') {
                // Point the instance at a drawn copy of its subcircuit
                std::size_t last = words.size() - 1;
                while (last > 0 && words[last].find('=') != std::string::npos) --last;
                const auto child = definitions_.find(lower(words[last]));
                if (child != definitions_.end()) {
                    const std::string copy = words[last] + "__mismatch" + std::to_string(++copies_);
                    words[last] = copy;
                    emit(child->second, copy, out);
                }
                text << join(words) << "\n";
            } else {
                text << line << "\n";
            }
        }
        text << ".ends\n";
        out << text.str();
    }

private:
    const std::map<std::string, Subcircuit>& definitions_;
    Normal normal_;
    double sigma_;
    int copies_ = 0;
};

}  // namespace

std::string with_mismatch(const std::string& netlist, const std::vector<std::string>& blocks, unsigned seed,
                          double sigma) {
    if (!std::isfinite(sigma) || sigma < 0) throw std::runtime_error("mismatch sigma must be a finite positive number");

    // Join continuation lines
    std::vector<std::string> lines;
    {
        std::istringstream in(netlist);
        std::string line;
        while (std::getline(in, line)) {
            if (!line.empty() && line[0] == '+' && !lines.empty())
                lines.back() += " " + line.substr(1);
            else
                lines.push_back(line);
        }
    }

    // Collect the definitions
    std::map<std::string, Subcircuit> definitions;
    std::map<std::string, std::size_t> block_lines;
    std::vector<std::string> outside;
    Subcircuit* open = nullptr;
    std::string open_name;
    for (const auto& line : lines) {
        const auto words = words_of(line);
        const std::string first = words.empty() ? "" : lower(words[0]);
        if (first == ".subckt") {
            if (open) throw std::runtime_error("nested subcircuit definition in " + open_name);
            if (words.size() < 2) throw std::runtime_error("a .subckt line without a name");
            open_name = lower(words[1]);
            open = &definitions[open_name];
            open->header = words;
        } else if (first == ".ends") {
            if (!open) throw std::runtime_error(".ends without .subckt");
            open = nullptr;
        } else if (open) {
            open->body.push_back(line);
        } else {
            outside.push_back(line);
        }
    }
    if (open) throw std::runtime_error("subcircuit " + open_name + " has no .ends");

    // Write the untouched definitions, then the drawn blocks in place of theirs
    std::ostringstream out;
    for (const auto& line : outside) out << line << "\n";
    for (const auto& [name, definition] : definitions) {
        bool drawn = false;
        for (const auto& block : blocks) drawn = drawn || lower(block) == name;
        if (drawn) continue;
        out << join(definition.header) << "\n";
        for (const auto& line : definition.body) out << line << "\n";
        out << ".ends\n";
    }
    Mismatch mismatch(definitions, seed, sigma);
    for (const auto& block : blocks) {
        const auto found = definitions.find(lower(block));
        if (found == definitions.end()) throw std::runtime_error("block " + block + " is not in the netlist");
        mismatch.emit(found->second, found->second.header[1], out);
    }
    return out.str();
}

double corner_parameter(const std::string& name) {
    std::string variable = "SIGNOFF_";
    for (const char letter : name) variable += static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
    const char* text = std::getenv(variable.c_str());
    if (!text || !*text) throw std::runtime_error("environment variable " + variable + " is not set");
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("environment variable " + variable + " = '" + text + "' is not a number");
    return value;
}

}  // namespace pll
