// Bound table include
#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "analysis.hpp"

namespace pll::model {

namespace {

const char* const table_names[4] = {"BOUND_ICP16_MIN", "BOUND_ICP16_MAX", "BOUND_GAIN_MIN", "BOUND_GAIN_MAX"};

int& entry(Bound& bound, int which) {
    switch (which) {
        case 0: return bound.icp16_min;
        case 1: return bound.icp16_max;
        case 2: return bound.gain_min;
        default: return bound.gain_max;
    }
}

}  // namespace

namespace {

// Every rectangle of allowed codes, as the maximal runs of icp16 codes that
// are allowed at every gain from gain_low to gain_high. The visit gets each
// run with the gains, and judges its sub-runs itself.
template <typename Visit>
void visit_runs(const CodeMap& map, const Visit& visit) {
    const int codes = static_cast<int>(map.allowed.size());
    std::vector<char> row(codes);
    for (int gain_low = 0; gain_low < codes; ++gain_low) {
        for (int icp16 = 0; icp16 < codes; ++icp16) row[icp16] = map.allowed[icp16][gain_low];
        for (int gain_high = gain_low; gain_high < codes; ++gain_high) {
            bool any = false;
            for (int icp16 = 0; icp16 < codes; ++icp16) {
                row[icp16] = row[icp16] && map.allowed[icp16][gain_high];
                any = any || row[icp16];
            }
            if (!any) break;
            for (int start = 0; start < codes;) {
                if (!row[start]) {
                    ++start;
                    continue;
                }
                int end = start;
                while (end + 1 < codes && row[end + 1]) ++end;
                visit(start, end, gain_low, gain_high);
                start = end + 1;
            }
        }
    }
}

double span(const CodeMap& map, int icp16_low, int icp16_high, int gain_low, int gain_high) {
    return map.log_strength[icp16_high][gain_high] - map.log_strength[icp16_low][gain_low];
}

void check_map(const CodeMap& map) {
    if (map.allowed.empty() || map.log_strength.size() != map.allowed.size())
        throw std::invalid_argument("bounds: the code map is empty or its tables differ in size");
    for (std::size_t icp16 = 0; icp16 < map.allowed.size(); ++icp16)
        if (map.allowed[icp16].size() != map.allowed.size() || map.log_strength[icp16].size() != map.allowed.size())
            throw std::invalid_argument("bounds: the code map is not square");
}

// Span a set must leave the search, in log strength
double needed_span(double widest, double move) { return widest - std::log(1 + move); }

// Widest span of any allowed rectangle in log strength, or -1 when no code is allowed
double widest_span(const CodeMap& map) {
    double widest = -1;
    visit_runs(map, [&](int start, int end, int gain_low, int gain_high) {
        widest = std::max(widest, span(map, start, end, gain_low, gain_high));
    });
    return widest;
}

// Prefix counts of allowed icp16 codes along each gain, so that a range of
// icp16 codes can be checked at one gain at once
std::vector<std::vector<int>> allowed_counts(const CodeMap& map) {
    const int codes = static_cast<int>(map.allowed.size());
    std::vector<std::vector<int>> counts(codes, std::vector<int>(codes + 1, 0));
    for (int gain = 0; gain < codes; ++gain)
        for (int icp16 = 0; icp16 < codes; ++icp16)
            counts[gain][icp16 + 1] = counts[gain][icp16] + (map.allowed[icp16][gain] ? 1 : 0);
    return counts;
}

// For the icp16 codes from low to high, the run of gains allowed at every one
// of them with the widest span, the lowest gains first among equals
Bound widest_run(const CodeMap& map, const std::vector<std::vector<int>>& counts, int low, int high) {
    const int codes = static_cast<int>(map.allowed.size());
    auto whole = [&](int gain) { return counts[gain][high + 1] - counts[gain][low] == high - low + 1; };
    Bound best;
    double best_span = -1;
    for (int start = 0; start < codes;) {
        if (!whole(start)) {
            ++start;
            continue;
        }
        int end = start;
        while (end + 1 < codes && whole(end + 1)) ++end;
        if (span(map, low, high, start, end) > best_span) {
            best_span = span(map, low, high, start, end);
            best = Bound{low, high, start, end};
        }
        start = end + 1;
    }
    return best;
}

}  // namespace

Bound chosen_bound(const CodeMap& map, double move) {
    check_map(map);
    if (!(move >= 0)) throw std::invalid_argument("chosen_bound: the search move must not be negative");
    const double widest = widest_span(map);
    if (widest < 0) return Bound{};
    const double needed = needed_span(widest, move);

    // Most pump current, then least gain, among the rectangles that leave that span
    Bound best;
    auto better = [](const Bound& a, const Bound& b) {
        if (a.icp16_min != b.icp16_min) return a.icp16_min > b.icp16_min;
        if (a.gain_max != b.gain_max) return a.gain_max < b.gain_max;
        if (a.icp16_max != b.icp16_max) return a.icp16_max > b.icp16_max;
        return a.gain_min < b.gain_min;
    };
    visit_runs(map, [&](int start, int end, int gain_low, int gain_high) {
        for (int low = end; low >= start; --low) {
            if (span(map, low, end, gain_low, gain_high) < needed) continue;
            const Bound candidate{low, end, gain_low, gain_high};
            if (best.empty() || better(candidate, best)) best = candidate;
            break;
        }
    });
    return best;
}

PumpRange shared_pump_range(const std::vector<CodeMap>& maps, double least_room) {
    if (!(least_room >= 1)) throw std::invalid_argument("shared_pump_range: the least room must be a ratio of 1 or more");
    const double needed = std::log(least_room);
    std::vector<std::vector<std::vector<int>>> counts;
    std::vector<char> taking;
    for (const CodeMap& map : maps) {
        check_map(map);
        if (map.allowed.size() != static_cast<std::size_t>(dac_codes))
            throw std::invalid_argument("shared_pump_range: a code map does not hold every code");
        taking.push_back(widest_span(map) >= needed);
        counts.push_back(taking.back() ? allowed_counts(map) : std::vector<std::vector<int>>{});
    }
    for (int low = dac_codes - 1; low >= 0; --low)
        for (int high = dac_codes - 1; high >= low; --high) {
            bool every = true;
            for (std::size_t index = 0; index < maps.size() && every; ++index) {
                if (!taking[index]) continue;
                const Bound run = widest_run(maps[index], counts[index], low, high);
                every = !run.empty() && span(maps[index], low, high, run.gain_min, run.gain_max) >= needed;
            }
            if (every) return PumpRange{low, high};
        }
    return PumpRange{};
}

BoundTable bound_table(const std::vector<Parameters>& corners, const Window& window, bool derive_crossings,
                       double move, double least_room) {
    if (!(least_room >= 1)) throw std::invalid_argument("bound_table: the least room must be a ratio of 1 or more");
    // Cross every corner with its passive spread and sort it into its class
    std::array<std::vector<Parameters>, 4> classes;
    for (const Parameters& corner : corners) {
        if (!derive_crossings) {
            classes[speed_class(corner)].push_back(corner);
            continue;
        }
        for (double r : {0.8, 1.0, 1.2})
            for (double c : {0.8, 1.0, 1.2}) {
                Parameters crossed = at_passives(corner, r, c);
                classes[speed_class(crossed)].push_back(crossed);
            }
    }

    // Map the codes of every set
    BoundTable table;
    table.pump_scale = kvco_pump_scale(corners);
    std::vector<CodeMap> maps;
    for (int speed = 0; speed < 4; ++speed) {
        std::vector<Parameters> members = classes[speed];
        if (members.empty()) {
            for (int below = speed - 1; below >= 0; --below)
                if (!classes[below].empty()) {
                    members.insert(members.end(), classes[below].begin(), classes[below].end());
                    break;
                }
            for (int above = speed + 1; above < 4; ++above)
                if (!classes[above].empty()) {
                    members.insert(members.end(), classes[above].begin(), classes[above].end());
                    break;
                }
        }
        for (int zeta = 0; zeta < damping_codes; ++zeta) maps.push_back(code_map(members, zeta, window, table.pump_scale));
    }

    // Leave a set empty when even its widest rectangle gives the search too little room
    for (CodeMap& map : maps)
        if (widest_span(map) < std::log(least_room))
            for (auto& row : map.allowed) std::fill(row.begin(), row.end(), 0);

    // One range of pump codes for every set where one serves, else each set its own
    const PumpRange shared = shared_pump_range(maps, least_room);
    for (int speed = 0; speed < 4; ++speed)
        for (int zeta = 0; zeta < damping_codes; ++zeta) {
            const CodeMap& map = maps[speed * damping_codes + zeta];
            if (widest_span(map) < 0) continue;
            table[zeta][speed] = shared.low >= 0 ? widest_run(map, allowed_counts(map), shared.low, shared.high)
                                                 : chosen_bound(map, move);
        }
    return table;
}

Window guarded(const Window& limits, const GuardBand& guard) {
    if (!(guard.margin_deg >= 0) || !(guard.bandwidth_fraction >= 0) || !(guard.bandwidth_fraction < 0.5))
        throw std::invalid_argument("guarded: the guard band must be at least 0 and under half the bandwidth");
    Window window = limits;
    window.phase_margin_min_deg += guard.margin_deg;
    window.bandwidth_min_hz *= 1 + guard.bandwidth_fraction;
    window.bandwidth_max_hz *= 1 - guard.bandwidth_fraction;
    return window;
}

GuardBand figure_spread(const Parameters& first, const Parameters& second, const BoundTable& table) {
    GuardBand spread{0, 0};
    bool any = false;
    const int speed = speed_class(first);
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        any = true;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                for (int ratio = 8; ratio <= 16; ratio += 2) {
                    const LoopCodes codes{ratio, 0, 0, gain, pump_code(icp16, ratio, table.pump_scale), zeta};
                    const LinearLoop one = linearise(first, codes, LoopShape{});
                    const LinearLoop other = linearise(second, codes, LoopShape{});
                    const double margin = std::abs(one.phase_margin_deg - other.phase_margin_deg);
                    const double bandwidth = std::abs(one.bandwidth_hz / other.bandwidth_hz - 1);
                    if (!std::isfinite(margin) || !std::isfinite(bandwidth))
                        throw std::runtime_error("figure_spread: a figure is not finite at zeta " +
                                                 std::to_string(zeta) + ", icp16 " + std::to_string(icp16) +
                                                 ", gain " + std::to_string(gain) + ", N " + std::to_string(ratio));
                    spread.margin_deg = std::max(spread.margin_deg, margin);
                    spread.bandwidth_fraction = std::max(spread.bandwidth_fraction, bandwidth);
                }
    }
    if (!any)
        throw std::runtime_error("figure_spread: class " + std::to_string(speed) + " of corner " + first.corner +
                                 " has no non-empty set to compare");
    return spread;
}

GuardBand guard_from_spread(const std::vector<GuardBand>& spreads, const GuardBand& floor) {
    GuardBand guard = floor;
    for (const GuardBand& spread : spreads) {
        if (!(spread.margin_deg >= 0) || !(spread.bandwidth_fraction >= 0) || !std::isfinite(spread.margin_deg) ||
            !std::isfinite(spread.bandwidth_fraction))
            throw std::invalid_argument("guard_from_spread: a spread is negative or not finite");
        guard.margin_deg = std::max(guard.margin_deg, 2 * spread.margin_deg);
        guard.bandwidth_fraction = std::max(guard.bandwidth_fraction, 2 * spread.bandwidth_fraction);
    }
    return guard;
}

SearchSteps search_steps(const std::vector<Parameters>& corners, const BoundTable& table, double move) {
    // Slope of ln fc per code at the middle of every reachable set
    double icp16_slope = 0, gain_slope = 0;
    int sets = 0;
    for (const Parameters& corner : corners) {
        const int speed = speed_class(corner);
        for (int zeta = 0; zeta < damping_codes; ++zeta) {
            const Bound& bound = table[zeta][speed];
            if (bound.empty()) continue;
            const int icp16 = (bound.icp16_min + bound.icp16_max) / 2, gain = (bound.gain_min + bound.gain_max) / 2;
            auto fc = [&](int icp16_code, int gain_code) {
                return linearise(corner, LoopCodes{16, 0, 0, gain_code, pump_code(icp16_code, 16, table.pump_scale), zeta},
                                 LoopShape{})
                    .bandwidth_hz;
            };
            const double along_icp16 = std::abs(std::log(fc(icp16 + 1, gain) / fc(std::max(icp16 - 1, 0), gain))) /
                                       (icp16 + 1 - std::max(icp16 - 1, 0));
            const double along_gain = std::abs(std::log(fc(icp16, std::min(gain + 1, 255)) / fc(icp16, std::max(gain - 1, 0)))) /
                                      (std::min(gain + 1, 255) - std::max(gain - 1, 0));
            if (!std::isfinite(along_icp16) || !std::isfinite(along_gain))
                throw std::runtime_error("search steps: fc slope not finite at zeta " + std::to_string(zeta) + ", icp16 " +
                                         std::to_string(icp16) + ", gain " + std::to_string(gain));
            icp16_slope += along_icp16;
            gain_slope += along_gain;
            ++sets;
        }
    }
    if (sets == 0) throw std::runtime_error("search steps: no corner has a non-empty bound set");

    // Codes for the move, 1 to 64
    auto codes = [&](double slope) {
        if (slope <= 0) return 64;
        return static_cast<int>(std::clamp(std::lround(std::log(1 + move) / (slope / sets)), 1L, 64L));
    };
    return SearchSteps{codes(icp16_slope), codes(gain_slope)};
}

std::string bounds_include(const BoundTable& table, const std::string& origin) {
    std::ostringstream text;
    text << "// Search bounds for each damping code and speed class\n";
    std::istringstream lines("Generated by " + origin);
    for (std::string line; std::getline(lines, line);) text << "// " << line << "\n";
    text << "// Regenerate it with make bounds rather than editing it.\n";
    text << "// Indexed [zeta][speed class]; a set with MIN > MAX is empty.\n";
    for (int which = 0; which < 4; ++which) {
        text << "localparam logic [7:0] " << table_names[which] << " [4][4] = '{";
        for (int zeta = 0; zeta < damping_codes; ++zeta) {
            text << (zeta ? ", " : "") << "'{";
            for (int speed = 0; speed < 4; ++speed) {
                Bound bound = table[zeta][speed];
                text << (speed ? ", " : "") << "8'd" << entry(bound, which);
            }
            text << "}";
        }
        text << "};\n";
    }
    text << "// Pump code at N = 8, 10, 12 and 14 is icp16 * PUMP_SCALE / 128 (128 at N = 16)\n";
    text << "localparam logic [7:0] PUMP_SCALE [4] = '{";
    for (int index = 0; index < 4; ++index) text << (index ? ", " : "") << "8'd" << table.pump_scale[index];
    text << "};\n";
    text << "// First background search step on each axis, in codes\n";
    text << "localparam logic [7:0] SEARCH_STEP_ICP16 = 8'd" << table.icp16_step << ";\n";
    text << "localparam logic [7:0] SEARCH_STEP_GAIN = 8'd" << table.gain_step << ";\n";
    return text.str();
}

BoundTable parse_bounds_include(const std::string& text) {
    BoundTable table;
    for (int which = 0; which < 4; ++which) {
        const std::regex line(std::string("localparam logic \\[7:0\\] ") + table_names[which] +
                              " \\[4\\]\\[4\\] = '\\{(.*)\\};");
        std::smatch match;
        if (!std::regex_search(text, match, line)) throw std::invalid_argument(std::string("bounds: no ") + table_names[which]);
        const std::string body = match[1];
        const std::regex value("8'd([0-9]+)");
        int index = 0;
        for (auto it = std::sregex_iterator(body.begin(), body.end(), value); it != std::sregex_iterator(); ++it) {
            if (index >= 16) throw std::invalid_argument(std::string("bounds: too many values in ") + table_names[which]);
            const int number = std::stoi((*it)[1]);
            if (number > 255) throw std::invalid_argument(std::string("bounds: value over 255 in ") + table_names[which]);
            entry(table[index / 4][index % 4], which) = number;
            ++index;
        }
        if (index != 16) throw std::invalid_argument(std::string("bounds: ") + table_names[which] + " holds " + std::to_string(index) + " values");
    }

    // Read the pump scale
    const std::regex scale_line("localparam logic \\[7:0\\] PUMP_SCALE \\[4\\] = '\\{(.*)\\};");
    std::smatch match;
    if (!std::regex_search(text, match, scale_line)) throw std::invalid_argument("bounds: no PUMP_SCALE");
    {
        const std::string body = match[1];
        const std::regex value("8'd([0-9]+)");
        int index = 0;
        for (auto it = std::sregex_iterator(body.begin(), body.end(), value); it != std::sregex_iterator(); ++it) {
            const int number = std::stoi((*it)[1]);
            if (index >= 4 || number < 1 || number > 255) throw std::invalid_argument("bounds: PUMP_SCALE holds a value out of 1 to 255 or more than four");
            table.pump_scale[index++] = number;
        }
        if (index != 4) throw std::invalid_argument("bounds: PUMP_SCALE holds " + std::to_string(index) + " values");
    }
    table.pump_scale[4] = 128;

    // Read the search steps
    for (const auto& [name, step] : {std::pair<const char*, int*>{"SEARCH_STEP_ICP16", &table.icp16_step},
                                     std::pair<const char*, int*>{"SEARCH_STEP_GAIN", &table.gain_step}}) {
        const std::regex step_line(std::string("localparam logic \\[7:0\\] ") + name + " = 8'd([0-9]+);");
        if (!std::regex_search(text, match, step_line)) throw std::invalid_argument(std::string("bounds: no ") + name);
        *step = std::stoi(match[1]);
        if (*step < 1 || *step > 64) throw std::invalid_argument(std::string("bounds: ") + name + " out of 1 to 64");
    }
    return table;
}

}  // namespace pll::model
