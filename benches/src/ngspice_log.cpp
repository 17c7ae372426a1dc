// ngspice log readings
#include "ngspice_log.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pll {

bool started_from_transient_operating_point(const std::string& log_path) {
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("cannot read the ngspice log " + log_path);

    // Look for the circuit's title and the fallback's note
    bool circuit = false, fallback = false;
    std::string line;
    while (std::getline(log, line)) {
        if (line.rfind("Circuit:", 0) == 0) circuit = true;
        if (line.find("Transient op started") != std::string::npos) fallback = true;
    }
    if (!circuit) throw std::runtime_error(log_path + " is no ngspice log (it names no circuit)");
    return fallback;
}

std::map<std::string, double> initial_transient_solution(const std::string& log_path) {
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("cannot read the ngspice log " + log_path);

    // Skip to the column heads under the table's title
    std::string line;
    bool found = false;
    while (std::getline(log, line))
        if (line.rfind("Initial Transient Solution", 0) == 0) {
            found = true;
            break;
        }
    if (!found) throw std::runtime_error("no initial transient solution in " + log_path);
    found = false;
    while (std::getline(log, line))
        if (line.rfind("Node", 0) == 0 && line.find("Voltage") != std::string::npos) {
            found = std::getline(log, line) && line.rfind("----", 0) == 0;
            break;
        }
    if (!found) throw std::runtime_error("no column heads under the initial transient solution in " + log_path);

    // Read names and values up to the blank line that ends the table
    std::map<std::string, double> voltages;
    while (std::getline(log, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) break;
        std::istringstream words(line);
        std::string name, value, extra;
        if (!(words >> name >> value) || (words >> extra))
            throw std::runtime_error("garbled line '" + line + "' in the initial transient solution of " + log_path);
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number))
            throw std::runtime_error("garbled value in '" + line + "' in the initial transient solution of " +
                                     log_path);
        if (name.find('#') == std::string::npos) voltages[name] = number;
    }
    if (voltages.empty()) throw std::runtime_error("empty initial transient solution in " + log_path);
    return voltages;
}

}  // namespace pll
