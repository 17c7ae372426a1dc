// Block characterisation for the loop model
#include "characterise.hpp"

#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <future>
#include <limits>
#include <mutex>
#include <numeric>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "analysis.hpp"
#include "bench.hpp"
#include "measure.hpp"
#include "ngspice_log.hpp"

namespace pll {

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("characterise: " + what); }

bool finite(double value) { return std::isfinite(value); }

// Least squares by Householder QR of the column-scaled design, one row a
// sample. The normal equations lost the filter's C3 to rounding.
std::vector<double> least_squares(const std::vector<std::vector<double>>& design, const std::vector<double>& target) {
    if (design.empty()) fail("least squares with no samples");
    const std::size_t rows = design.size(), columns = design.front().size();
    if (rows < columns) fail("least squares with fewer samples than unknowns");

    // Scale each unknown's column to a largest entry of 1
    std::vector<double> scale(columns, 0);
    for (const auto& row : design) {
        if (row.size() != columns) fail("least squares with rows of unequal length");
        for (std::size_t k = 0; k < columns; ++k) scale[k] = std::max(scale[k], std::fabs(row[k]));
    }
    for (double& value : scale)
        if (value == 0) value = 1;
    std::vector<std::vector<double>> a(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t k = 0; k < columns; ++k) a[i][k] = design[i][k] / scale[k];
    std::vector<double> b = target;

    // Reflect each column below its diagonal onto the diagonal
    for (std::size_t k = 0; k < columns; ++k) {
        double norm = 0;
        for (std::size_t i = k; i < rows; ++i) norm += a[i][k] * a[i][k];
        norm = std::sqrt(norm);
        if (!(norm > 0)) fail("singular least-squares system");
        const double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(rows, 0);
        v[k] = a[k][k] - alpha;
        for (std::size_t i = k + 1; i < rows; ++i) v[i] = a[i][k];
        double vv = 0;
        for (std::size_t i = k; i < rows; ++i) vv += v[i] * v[i];
        if (vv == 0) continue;
        for (std::size_t j = k; j < columns; ++j) {
            double dot = 0;
            for (std::size_t i = k; i < rows; ++i) dot += v[i] * a[i][j];
            for (std::size_t i = k; i < rows; ++i) a[i][j] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (std::size_t i = k; i < rows; ++i) dot += v[i] * b[i];
        for (std::size_t i = k; i < rows; ++i) b[i] -= 2 * dot / vv * v[i];
    }

    // Back-substitute through the triangle
    std::vector<double> result(columns);
    for (std::size_t k = columns; k-- > 0;) {
        double sum = b[k];
        for (std::size_t j = k + 1; j < columns; ++j) sum -= a[k][j] * result[j];
        if (!(std::fabs(a[k][k]) > 1e-300)) fail("singular least-squares system");
        result[k] = sum / a[k][k];
    }
    for (std::size_t k = 0; k < columns; ++k) {
        result[k] /= scale[k];
        if (!finite(result[k])) fail("least-squares solution is not finite");
    }
    return result;
}

}  // namespace

// Tables

const std::vector<double>& Columns::column(const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return values[k];
    fail("no column '" + name + "'");
}

Columns read_columns(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);
    std::string line;
    if (!std::getline(file, line)) fail(path + " is empty");
    Columns table;
    {
        std::istringstream words(line);
        std::string name;
        while (words >> name) table.names.push_back(name);
    }
    if (table.names.empty()) fail(path + " has no column names");
    table.values.assign(table.names.size(), {});

    // Read every row, whole and finite
    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::string word;
        std::size_t count = 0;
        while (words >> word) {
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !finite(value))
                fail(path + " line " + std::to_string(number) + " holds '" + word + "'");
            if (count >= table.names.size()) fail(path + " line " + std::to_string(number) + " is too long");
            table.values[count++].push_back(value);
        }
        if (count != table.names.size()) fail(path + " line " + std::to_string(number) + " is short");
    }
    if (table.rows() == 0) fail(path + " has no rows");
    return table;
}

std::map<std::string, double> read_printed(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(file, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::string name, equals, text, rest;
        if (!(words >> name >> equals >> text) || equals != "=" || (words >> rest))
            fail(path + " holds the line '" + line + "'");
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !finite(value)) fail(path + " gives " + name + " = " + text);
        values[name] = value;
    }
    if (values.empty()) fail(path + " holds no values");
    return values;
}

// Measurements

double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& magnitude) {
    if (frequency.size() != magnitude.size() || frequency.size() < 3) fail("corner frequency needs equal axes of 3 or more");
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (!(frequency[k] > 0) || !(magnitude[k] > 0) || !finite(frequency[k]) || !finite(magnitude[k]))
            fail("corner frequency needs positive finite values");
        if (k > 0 && !(frequency[k] > frequency[k - 1])) fail("corner frequency needs ascending frequencies");
    }
    const double level = magnitude.front() / std::sqrt(2.0);
    for (std::size_t k = 1; k < frequency.size(); ++k) {
        if (magnitude[k] <= level) {
            const double x0 = std::log(frequency[k - 1]), x1 = std::log(frequency[k]);
            const double y0 = std::log(magnitude[k - 1]), y1 = std::log(magnitude[k]);
            const double x = x0 + (std::log(level) - y0) * (x1 - x0) / (y1 - y0);
            return std::exp(x);
        }
    }
    fail("the response never falls 3 dB below its low-frequency value");
}

FilterValues fit_filter(const std::vector<double>& frequency, const std::vector<double>& real,
                        const std::vector<double>& imaginary) {
    if (frequency.size() != real.size() || frequency.size() != imaginary.size() || frequency.size() < 4)
        fail("filter fit needs equal axes of 4 or more");

    // Y + jw*a*Y = jw*b - w^2*c with a = RC, b = C + C3, c = RC*C3, each
    // complex equation split in two and divided by |Y|
    std::vector<std::vector<double>> design;
    std::vector<double> target;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        const double w = 2 * pi * frequency[k];
        const double zr = real[k], zi = imaginary[k];
        const double norm = zr * zr + zi * zi;
        if (!finite(w) || !finite(norm) || !(norm > 0)) fail("filter fit needs a finite, nonzero impedance");
        const double yr = zr / norm, yi = -zi / norm;
        const double weight = 1 / std::hypot(yr, yi);

        // jw*a*Y = a*(-w*yi + j*w*yr), so Y = -a*(-w*yi + j*w*yr) + j*w*b - w^2*c
        design.push_back({w * yi * weight, 0, -w * w * weight});
        target.push_back(yr * weight);
        design.push_back({-w * yr * weight, w * weight, 0});
        target.push_back(yi * weight);
    }
    const auto solution = least_squares(design, target);
    const double a = solution[0], b = solution[1], c = solution[2];
    if (!(a > 0) || !(b > 0) || !(c > 0)) fail("filter fit gives a non-positive time constant or capacitance");
    FilterValues values;
    values.capacitance3 = c / a;
    values.capacitance = b - values.capacitance3;
    if (!(values.capacitance > 0)) fail("filter fit gives C3 above the total capacitance");
    values.resistance = a / values.capacitance;
    return values;
}

FilterValues fit_filter_table(const Columns& table) {
    if (table.values.size() < 3) throw std::runtime_error("filter fit: the AC table needs three columns");
    std::vector<double> frequency, real, imaginary;
    for (std::size_t row = 0; row < table.rows() && table.values[0][row] <= filter_fit_top_hz; ++row) {
        frequency.push_back(table.values[0][row]);
        real.push_back(table.values[1][row]);
        imaginary.push_back(table.values[2][row]);
    }
    return fit_filter(frequency, real, imaginary);
}

SineFit fit_sine(const std::vector<double>& time, const std::vector<double>& value, double frequency, double start) {
    if (time.size() != value.size() || time.size() < 8) fail("sine fit needs equal axes of 8 or more");
    if (!(frequency > 0) || (time.back() - time.front()) * frequency < 1) fail("sine fit needs one whole period");
    std::vector<std::vector<double>> design;
    for (double t : time) {
        const double angle = 2 * pi * frequency * (t - start);
        design.push_back({1, (t - start) * 1e9, std::sin(angle), std::cos(angle)});
    }
    for (double v : value)
        if (!finite(v)) fail("sine fit on a non-finite value");
    const auto solution = least_squares(design, value);
    SineFit fit;
    fit.mean = solution[0];
    fit.slope = solution[1] * 1e9;
    fit.amplitude = std::hypot(solution[2], solution[3]);
    fit.phase = std::atan2(solution[3], solution[2]);
    return fit;
}

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density) {
    if (frequency.size() != density.size() || frequency.size() < 4) fail("noise fit needs equal axes of 4 or more");
    std::vector<std::vector<double>> design;
    std::vector<double> target;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (!(frequency[k] > 0) || !(density[k] > 0) || !finite(density[k]) || !finite(frequency[k]))
            fail("noise fit needs positive finite densities");
        design.push_back({1 / density[k], 1 / (frequency[k] * density[k])});
        target.push_back(1);
    }
    const auto solution = least_squares(design, target);
    NoiseFit fit;
    fit.white = solution[0];
    fit.flicker = solution[1];
    if (!(fit.white > 0)) fail("noise fit gives no white floor");
    if (fit.flicker < 0) fit.flicker = 0;
    return fit;
}

KickFit fit_kicks(const std::vector<double>& edges, const std::vector<double>& kick_times, double guard) {
    if (kick_times.empty()) fail("kick fit needs a kick");
    if (edges.size() < kick_times.size() + 4) fail("kick fit needs more edges than kicks");
    for (std::size_t k = 1; k < kick_times.size(); ++k)
        if (!(kick_times[k] > kick_times[k - 1])) fail("kick times are not ascending");
    if (!(kick_times.front() > edges[1]) || !(kick_times.back() < edges[edges.size() - 2]))
        fail("kicks must fall between the edges");

    // Estimate the period from the edges before the first kick
    std::size_t quiet = 0;
    while (quiet + 1 < edges.size() && edges[quiet + 1] < kick_times.front()) ++quiet;
    const double rough = quiet > 0 ? (edges[quiet] - edges[0]) / quiet : edges[1] - edges[0];

    // Fit start, period and one shift a kick over the edges clear of the kicks
    const std::size_t unknowns = 2 + kick_times.size();
    std::vector<std::vector<double>> design;
    std::vector<double> target;
    for (std::size_t n = 0; n < edges.size(); ++n) {
        std::vector<double> row(unknowns, 0);
        row[0] = 1;
        row[1] = static_cast<double>(n);
        bool clear = true;
        for (std::size_t k = 0; k < kick_times.size(); ++k) {
            if (kick_times[k] < edges[n]) row[2 + k] = 1;
            if (edges[n] > kick_times[k] && edges[n] < kick_times[k] + guard * rough) clear = false;
        }
        if (clear) {
            design.push_back(row);
            target.push_back(edges[n] - edges[0]);
        }
    }
    const auto solution = least_squares(design, target);
    KickFit fit;
    fit.period = solution[1];
    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        const auto after = std::lower_bound(edges.begin(), edges.end(), kick_times[k]);
        if (after == edges.begin()) fail("a kick comes before the first edge");
        KickShift shift;
        shift.phase = (kick_times[k] - *(after - 1)) / fit.period;
        shift.phase -= std::floor(shift.phase);
        shift.shift = solution[2 + k];
        fit.shifts.push_back(shift);
    }
    return fit;
}

RingNoise ring_noise(const KickFit& kicks, double charge, double charge_max, const std::vector<NoiseFit>& points,
                     const std::vector<int>& sides) {
    if (kicks.shifts.size() < 4 || points.size() < 2) fail("ring noise needs 4 kicks and 2 noise points or more");
    if (!(charge != 0) || !(charge_max > 0) || !(kicks.period > 0)) fail("ring noise needs a charge and a period");
    if (!sides.empty() && sides.size() != points.size()) fail("ring noise needs one side for each noise point");

    // ISF from each kick's shift
    std::vector<model::IsfSample> isf;
    for (const auto& kick : kicks.shifts)
        isf.push_back({kick.phase, -2 * pi / kicks.period * charge_max * kick.shift / charge});
    std::vector<model::NodeNoisePoint> node;
    for (std::size_t k = 0; k < points.size(); ++k)
        node.push_back({points[k].white, points[k].flicker, sides.empty() ? 0 : sides[k]});

    model::NodeNoise weighed;
    try {
        weighed = model::weigh_node_noise(isf, node);
    } catch (const std::invalid_argument& error) {
        fail(std::string("ring noise: ") + error.what());
    }
    RingNoise noise;
    noise.white = weighed.white;
    noise.flicker = weighed.flicker;
    noise.isf_rms = weighed.isf_rms;
    noise.isf_dc = weighed.isf_dc;
    return noise;
}

StepRange relative_steps(const std::vector<double>& values) {
    if (values.size() < 2) fail("steps need two values or more");
    StepRange range;
    range.largest = -std::numeric_limits<double>::infinity();
    range.smallest = std::numeric_limits<double>::infinity();
    for (std::size_t k = 1; k < values.size(); ++k) {
        if (!(values[k - 1] > 0) || !finite(values[k])) fail("steps need positive finite values");
        const double step = values[k] / values[k - 1] - 1;
        if (step > range.largest) range.largest = step, range.largest_at = k;
        if (step < range.smallest) range.smallest = step, range.smallest_at = k;
    }
    return range;
}

std::array<double, 256> superpose_bits(double zero, const std::array<double, 8>& bit_alone) {
    std::array<double, 256> values{};
    for (int code = 0; code < 256; ++code) {
        double value = zero;
        for (int bit = 0; bit < 8; ++bit)
            if ((code >> bit) & 1) value += bit_alone[bit] - zero;
        values[code] = value;
    }
    return values;
}

double step_mean_delay(const std::vector<double>& time, const std::vector<double>& value, double step_time,
                       double least_change) {
    if (time.size() != value.size() || time.size() < 20) fail("step needs equal axes of 20 or more");
    const auto first = std::lower_bound(time.begin(), time.end(), step_time);
    if (first == time.begin() || first == time.end()) fail("step time lies outside the record");
    const std::size_t start = first - time.begin();
    const double before = value[start - 1];

    // Means of the last three tenths, to show that it has settled and to
    // carry an exponential tail on past the end
    const double span = time.back() - step_time;
    auto mean_between = [&](double from, double to) {
        double sum = 0, width = 0;
        for (std::size_t k = start + 1; k < time.size(); ++k) {
            const double low = std::max(time[k - 1], from), high = std::min(time[k], to);
            if (high <= low) continue;
            sum += 0.5 * (value[k - 1] + value[k]) * (high - low);
            width += high - low;
        }
        if (!(width > 0)) fail("step record has no samples in its last tenths");
        return sum / width;
    };
    const double third = mean_between(time.back() - 0.3 * span, time.back() - 0.2 * span);
    const double second = mean_between(time.back() - 0.2 * span, time.back() - 0.1 * span);
    const double last = mean_between(time.back() - 0.1 * span, time.back());
    const double change_so_far = last - before;
    if (!finite(change_so_far) || std::fabs(change_so_far) < least_change) fail("step changes the output too little");
    if (std::fabs(last - second) > 0.01 * std::fabs(change_so_far))
        fail("step has not settled by the end of its record: the last two tenths differ by " +
             std::to_string(100 * std::fabs(last - second) / std::fabs(change_so_far)) + " % of the change");

    // Final value and tail time constant where the tenths fall geometrically
    const double ratio = (second - third) != 0 ? (last - second) / (second - third) : 0;
    double after = last, tail = 0;
    if (ratio > 0 && ratio < 0.95) {
        after = last + (last - second) * ratio / (1 - ratio);
        tail = -0.1 * span / std::log(ratio);
    }
    const double change = after - before;

    // Area above the normalised response, from the step to the end and on
    double area = 0;
    double previous_time = step_time, previous_rest = 1;
    for (std::size_t k = start; k < time.size(); ++k) {
        const double rest = 1 - (value[k] - before) / change;
        area += 0.5 * (previous_rest + rest) * (time[k] - previous_time);
        previous_time = time[k];
        previous_rest = rest;
    }
    return area + previous_rest * tail;
}

std::vector<Crossing> window_crossings(const Columns& table, const std::vector<std::string>& members, double level,
                                       double start, double stop) {
    if (table.names.empty() || table.rows() < 2) fail("crossings need a table of two rows or more");
    const auto& time = table.values.front();
    auto member = [&](const std::string& name) {
        if (name.find('#') != std::string::npos) return false;
        for (const auto& wanted : members) {
            if (name == wanted) return true;
            if (!wanted.empty() && wanted.back() == '.' && name.rfind(wanted, 0) == 0) return true;
        }
        return false;
    };
    std::vector<Crossing> found;
    for (std::size_t column = 1; column < table.names.size(); ++column) {
        if (!member(table.names[column])) continue;
        const auto& value = table.values[column];
        for (std::size_t k = 1; k < time.size(); ++k) {
            const double a = value[k - 1] - level, b = value[k] - level;
            if (!((a < 0 && b >= 0) || (a > 0 && b <= 0))) continue;
            const double when = time[k - 1] + a / (a - b) * (time[k] - time[k - 1]);
            if (when < start || when > stop) continue;
            found.push_back({table.names[column], when, (value[k] - value[k - 1]) / (time[k] - time[k - 1])});
        }
    }
    std::sort(found.begin(), found.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    return found;
}

EdgeNoise edge_noise(double current, const NoiseFit& noise, double slope, double half_swing, double reference_hz) {
    if (!(std::fabs(current) > 0) || !finite(current) || !(std::fabs(slope) > 0) || !finite(slope) || !(half_swing > 0) ||
        !(reference_hz > 0))
        fail("edge noise needs a current, a slope, a swing and a reference frequency");
    if (!(noise.white > 0) || noise.flicker < 0) fail("edge noise needs a white floor and a flicker of 0 or more");
    const double rise = half_swing / std::fabs(slope);
    const double per_current = rise / (current * current);
    EdgeNoise result;
    const double variance = noise.white / 2 * per_current;
    result.sigma_s = std::sqrt(variance);
    result.white_s2_per_hz = 2 * variance / reference_hz;
    result.flicker_s2 = noise.flicker * rise * per_current;
    return result;
}

double children_seconds(const std::string& path) {
    std::ifstream file(path);
    std::string line;
    if (!std::getline(file, line) || !std::getline(file, line)) fail("no CPU times in " + path);
    double total = 0;
    std::istringstream words(line);
    std::string word;
    int count = 0;
    while (words >> word) {
        int minutes = 0;
        double seconds = 0;
        char m = 0, s = 0;
        std::istringstream field(word);
        if (!(field >> minutes >> m >> seconds >> s) || m != 'm' || s != 's') fail("garbled CPU time '" + word + "' in " + path);
        total += 60 * minutes + seconds;
        ++count;
    }
    if (count != 2) fail("CPU times in " + path + " are not user and system");
    return total;
}

std::vector<std::vector<double>> read_echoed(const std::string& path, const std::string& tag, std::size_t count) {
    std::ifstream log(path);
    if (!log) fail("cannot read " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(log, line)) {
        if (line.rfind(tag + " ", 0) != 0) continue;
        std::istringstream words(line.substr(tag.size()));
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !finite(value)) fail("garbled row '" + line + "' in " + path);
            row.push_back(value);
        }
        if (row.size() != count) fail("row '" + line + "' in " + path + " does not hold " + std::to_string(count) + " numbers");
        rows.push_back(row);
    }
    if (rows.empty()) fail("no " + tag + " rows in " + path);
    return rows;
}

// Runs

namespace {

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) fail(std::string("environment variable ") + name + " is not set");
    return value;
}

double environment_number(const char* name) {
    const std::string text = environment(name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !finite(value)) fail(std::string(name) + " is not a number");
    return value;
}

void make_folder(const std::string& path) {
    if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST) fail("cannot make folder " + path);
}

std::string number(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// The corner and the run folders
struct Context {
    Setting setting;
    std::string root;
    std::string folder;
    double temperature = 0;
    double res_scale = 1;
    double cap_scale = 1;
    std::atomic<int> runs{0};

    // CPU seconds of the ngspice runs of each group
    std::mutex guard;
    std::map<std::string, double> cpu;
};

// Group of runs that the calling thread works on, for the CPU account
thread_local std::string run_group = "main";

// Runs one deck of benches/characterise in a folder of its own, after
// writing its settings.inc, and returns the folder
std::string run_deck_once(Context& context, const std::string& path, const std::string& name,
                          const std::string& settings) {
    const std::string folder = context.folder + "/" + name;
    make_folder(folder);
    write_spiceinit(folder, context.setting.osdi);
    {
        std::ofstream include(folder + "/settings.inc");
        include << "* " << name << "\n.include " << context.setting.header << "\n.include " << context.setting.netlist
                << "\n" << settings;
        if (!include) fail("cannot write the settings in " + folder);
    }

    // Run ngspice on one thread, keep its CPU time, and check its log
    progress("characterise: " + name);
    const std::string command = "cd '" + folder + "' && { ngspice -b '" + path +
                                "' > run.log 2>&1; status=$?; times > cpu.txt; exit $status; }";
    const int status = run_ngspice(command);
    {
        const double seconds = children_seconds(folder + "/cpu.txt");
        std::lock_guard<std::mutex> lock(context.guard);
        context.cpu[run_group] += seconds;
    }
    if (status != 0) fail("ngspice failed in " + folder + " (see run.log)");
    ++context.runs;
    std::ifstream log(folder + "/run.log");
    std::string line;
    while (std::getline(log, line)) {
        if (line.find("Error") != std::string::npos || line.find("aborted") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos || line.find("no such vector") != std::string::npos)
            fail("ngspice reported '" + line + "' in " + folder);
    }
    return folder;
}

std::string run_deck(Context& context, const std::string& deck, const std::string& name,
                     const std::string& settings, bool shunt_retries = true) {
    const std::string path = context.root + "/benches/characterise/" + deck + ".sp";
    if (access(path.c_str(), R_OK) != 0) fail("no deck " + path);

    // Retry a deck from a copy in the run folder, first with the operating
    // point started by gmin stepping (noopiter), then also at another node
    // shunt. At ss with R and C at 0.8 one held ring point converged only
    // with noopiter; 30 GOhm adds under 0.03 nA to any node. At ff one held
    // ring point's noise analysis found no operating point at 10 and 30 GOhm
    // and did at 3 GOhm, which adds under 0.3 nA. Transients retry with a
    // shorter step instead (run_transient_deck).
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    const std::regex shunt(R"(\.option rshunt=[0-9.eE+-]+)");
    const bool has_shunt = shunt_retries && std::regex_search(text.str(), shunt);
    const char* retries[] = {"$& noopiter", ".option rshunt=3e10 noopiter", ".option rshunt=3e9 noopiter"};
    for (int attempt = 0;; ++attempt) {
        if (attempt == 0) {
            try {
                return run_deck_once(context, path, name, settings);
            } catch (const std::runtime_error& error) {
                if (!has_shunt) throw;
                progress(std::string(error.what()) + "; running it again at another node shunt");
            }
            continue;
        }
        const std::string folder_name = name + "_shunt" + std::to_string(attempt);
        make_folder(context.folder + "/" + folder_name);
        const std::string copy = context.folder + "/" + folder_name + "/deck.sp";
        {
            std::ofstream out(copy);
            out << std::regex_replace(text.str(), shunt, retries[attempt - 1]);
            if (!out) fail("cannot write " + copy);
        }
        try {
            return run_deck_once(context, copy, folder_name, settings);
        } catch (const std::runtime_error& error) {
            if (attempt == 3) throw;
            progress(std::string(error.what()) + "; running it again at another node shunt");
        }
    }
}

// Runs a transient deck whose settings depend on the largest step. These
// models sometimes stall a transient at a step of 1e-23 s (at the bias
// block's vbp, among others), so a run that stalls is run again with half
// the largest step, up to twice, each in a folder of its own.
template <typename Settings>
std::string run_transient_deck(Context& context, const std::string& deck, const std::string& name, double max_step,
                               Settings settings) {
    for (int attempt = 0;; ++attempt) {
        const std::string folder = attempt == 0 ? name : name + "_retry" + std::to_string(attempt);
        try {
            return run_deck(context, deck, folder, settings(max_step), false);
        } catch (const std::runtime_error& error) {
            if (attempt == 2) throw;
            max_step /= 2;
            progress(std::string(error.what()) + "; running it again with a largest step of " + number(max_step) + " s");
        }
    }
}

std::string code_settings(const Codes& codes) {
    return ".param band=" + std::to_string(codes.band) + " offset=" + std::to_string(codes.offset) +
           " gain=" + std::to_string(codes.gain) + "\n";
}

// Bias block at the corner, loaded by the V-to-I and the pump input
struct Bias {
    double vi = 0;
    double pump = 0;
    double vref = 0;
};

Bias measure_bias(Context& context) {
    const auto folder = run_deck(context, "bias_op", "bias", "");
    const auto values = read_printed(folder + "/bias.txt");
    auto get = [&](const char* name) {
        const auto found = values.find(name);
        if (found == values.end()) fail(std::string("bias run gives no ") + name);
        return found->second;
    };
    Bias bias{get("i(vsense_vi)"), get("i(vsense_cp)"), get("v(vref)")};
    if (!(bias.vi > 0) || !(bias.pump > 0)) fail("bias currents are not positive");
    return bias;
}

// Oscillator transient: frequency after the start, and the ring current of
// the balanced operating point it starts from
struct Oscillation {
    double frequency = 0;
    double balanced_current = 0;
    double mean_current = 0;
    std::vector<double> edges;
    std::vector<double> time;
    std::vector<double> supply;
};

struct OscillatorRun {
    Codes codes;
    double control = 0;
    double supply_offset = 0;
    double ripple_amplitude = 0;
    double ripple_frequency = 10e6;
    double ripple_start = 0;
    double stop = 7e-9;
    double max_step = 2e-12;
    bool fast_settle = false;
    double bias_vi = 0;
};

Oscillation oscillate(Context& context, const std::string& name, const OscillatorRun& run, double settle) {
    if (!(run.bias_vi > 0)) fail("oscillator run " + name + " has no bias current");
    const auto folder = run_transient_deck(context, "oscillator", name, run.max_step, [&](double max_step) {
        std::ostringstream settings;
        settings << code_settings(run.codes) << ".param fast_settle_code=" << (run.fast_settle ? 1 : 0)
                 << " control=" << number(run.control) << " bias_vi=" << number(run.bias_vi)
                 << "\n.param supply_offset=" << number(run.supply_offset)
                 << " ripple_amplitude=" << number(run.ripple_amplitude)
                 << " ripple_frequency=" << number(run.ripple_frequency) << " ripple_start=" << number(run.ripple_start)
                 << "\n.csparam stop=" << number(run.stop) << "\n.csparam max_step=" << number(max_step) << "\n";
        return settings.str();
    });

    // Refuse a start from the transient operating point, whose balanced current and frequency need not hold
    if (started_from_transient_operating_point(folder + "/run.log"))
        fail("the oscillator run in " + folder +
             " found no DC operating point and started from ngspice's transient operating point");
    const auto table = read_columns(folder + "/oscillator.txt");
    const auto& time = table.values.front();
    // Allow for a stop time that ngspice keeps to six digits
    if (time.back() < run.stop * (1 - 1e-5)) fail("the run in " + folder + " stopped early");
    Trace phase{"v(p0)", time, table.column("v(p0)")};
    const double vdd = context.setting.vdd;
    auto edges = crossings(phase, vdd / 2, 0.1 * vdd, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), settle));
    if (edges.size() < 5) fail("no steady oscillation in " + folder);
    Oscillation result;
    result.frequency = mean_frequency(edges);
    result.balanced_current = table.column("i(vring)").front();
    result.mean_current = mean_over(Trace{"i(vring)", time, table.column("i(vring)")}, edges.front(), edges.back());
    result.edges = edges;
    result.time = time;
    result.supply = table.column("v(vdd)");
    return result;
}

// V-to-I tables

struct ViTables {
    std::array<double, 16> band_current{};
    std::array<double, 256> offset_factor{};
    std::array<double, 256> transconductance{};
    std::vector<model::ControlPoint> shape;
    std::vector<model::CopyPoint> copy;   // control slope at each band over the middle band's
    double superposition_error = 0;  // middle band at offset 0, measured twice
    double span_spread = 0;          // relative departure of band 0's and 15's offset span from the middle band's
    double largest_offset_step = 0;  // largest relative step between adjacent offsets, middle band
    double smallest_offset_step = 0;
};

ViTables measure_vi(Context& context, const Bias& bias, const Codes& middle, double vdd) {
    std::ostringstream settings;
    settings << ".param bias_vi=" << number(bias.vi) << "\n.csparam band_middle=" << middle.band
             << "\n.csparam offset_middle=" << middle.offset << "\n.csparam gain_middle=" << middle.gain
             << "\n.csparam slope_step=0.01\n.csparam window_low=" << number(0.15 - bias.vref)
             << "\n.csparam window_high=" << number(vdd - 0.15 - bias.vref) << "\n";
    const auto folder = run_deck(context, "vi_dc", "vi_dc", settings.str());

    // Rows of row number, band, offset, gain, vctrl - vref, ring current and vref
    const auto rows = read_echoed(folder + "/rows.txt", "code", 7);
    if (rows.size() != 116) fail("vi_dc gives " + std::to_string(rows.size()) + " rows, not 116, in " + folder);
    std::vector<double> current(116);
    for (std::size_t k = 0; k < rows.size(); ++k) {
        if (static_cast<std::size_t>(std::lround(rows[k][0])) != k) fail("vi_dc rows out of order in " + folder);
        current[k] = rows[k][5];
        if (!(current[k] > 0)) fail("vi_dc row " + std::to_string(k) + " has no ring current");
    }

    ViTables tables;
    for (int band = 0; band < 16; ++band) tables.band_current[band] = current[band];

    // Every 16th offset measured, the low nibble added from its bits scaled
    // to the slope of its own sixteen codes, which keeps the step from code
    // 15 to 16 as built while following the curve of the mirrors
    std::array<double, 17> coarse{};
    for (int block = 0; block < 17; ++block) coarse[block] = current[32 + block];
    std::array<double, 4> low_bit{};
    for (int bit = 0; bit < 4; ++bit) low_bit[bit] = current[49 + bit] - coarse[0];
    auto segment = [&](int block) { return block < 15 ? coarse[block + 1] - coarse[block] : (coarse[16] - coarse[15]) * 16 / 15; };
    for (int code = 0; code < 256; ++code) {
        double low = 0;
        for (int bit = 0; bit < 4; ++bit)
            if ((code >> bit) & 1) low += low_bit[bit];
        tables.offset_factor[code] = (coarse[code / 16] + low * segment(code / 16) / segment(0)) / coarse[0];
    }

    // The middle band measured twice must agree, and the other bands' spans
    // against the middle band's show how far the proportional offset holds
    tables.superposition_error = std::fabs(current[middle.band] / coarse[0] - 1);
    const double middle_span = coarse[16] / coarse[0] - 1;
    for (int band = 0; band < 16; ++band)
        tables.span_spread =
            std::max(tables.span_spread, std::fabs((current[16 + band] / current[band] - 1) / middle_span - 1));
    const auto steps = relative_steps(std::vector<double>(tables.offset_factor.begin(), tables.offset_factor.end()));
    tables.largest_offset_step = steps.largest;
    tables.smallest_offset_step = steps.smallest;

    // Slope at vref for every 32nd gain code, linear between them
    std::vector<std::pair<int, double>> measured;
    for (int point = 0; point < 9; ++point) {
        const double below = current[53 + 2 * point], above = current[54 + 2 * point];
        const double span = rows[54 + 2 * point][4] - rows[53 + 2 * point][4];
        measured.emplace_back(std::min(255, 32 * point), (above - below) / span);
    }
    for (int gain = 0; gain < 256; ++gain) {
        auto above = std::lower_bound(measured.begin(), measured.end(), gain,
                                      [](const std::pair<int, double>& point, int code) { return point.first < code; });
        if (above->first == gain) {
            tables.transconductance[gain] = above->second;
        } else {
            const auto below = above - 1;
            const double fraction = double(gain - below->first) / (above->first - below->first);
            tables.transconductance[gain] = below->second + fraction * (above->second - below->second);
        }
    }

    // Control slope at every band and the middle codes, over the middle
    // band's, against the static ring current between the two points
    std::array<double, 16> band_slope{}, band_static{};
    for (int band = 0; band < 16; ++band) {
        const int below = 84 + 2 * band, above = below + 1;
        band_slope[band] = (current[above] - current[below]) / (rows[above][4] - rows[below][4]);
        band_static[band] = 0.5 * (current[above] + current[below]);
        if (!(band_slope[band] > 0)) fail("vi_dc gives no control slope at band " + std::to_string(band) + " in " + folder);
    }
    for (int band = 0; band < 16; ++band) {
        if (band > 0 && !(band_static[band] > band_static[band - 1]))
            fail("vi_dc ring current does not rise from band " + std::to_string(band - 1) + " in " + folder);
        tables.copy.push_back({band_static[band], band_slope[band] / band_slope[middle.band]});
    }

    // Large-signal shape across the window at the middle gain, about the
    // middle codes' current at vref
    const double conductance = tables.transconductance[middle.gain];
    const double base = coarse[0] * tables.offset_factor[middle.offset];
    for (int point = 0; point <= 12; ++point) {
        const double offset = rows[71 + point][4];
        if (std::fabs(offset) < 1e-6) continue;
        tables.shape.push_back({offset, (current[71 + point] - base) / (conductance * offset)});
    }
    return tables;
}

// Ring tuning from about ten transients at codes spread over the current range

std::vector<model::TuningPoint> measure_tuning(Context& context, const Bias& bias, const std::vector<Codes>& codes,
                                               double settle) {
    std::vector<model::TuningPoint> points;
    for (const auto& code : codes) {
        OscillatorRun run;
        run.codes = code;
        run.control = bias.vref;
        run.bias_vi = bias.vi;
        const auto result = oscillate(context, "tuning_b" + std::to_string(code.band) + "_o" +
                                                   std::to_string(code.offset) + "_g" + std::to_string(code.gain),
                                      run, settle);
        points.push_back({result.balanced_current, result.frequency});
        progress("characterise: " + std::to_string(result.balanced_current * 1e3) + " mA, " +
                 std::to_string(result.frequency * 1e-9) + " GHz");
    }
    std::sort(points.begin(), points.end(),
              [](const model::TuningPoint& a, const model::TuningPoint& b) { return a.current_a < b.current_a; });

    // Drop points that repeat a current, keep the rest strictly ascending
    std::vector<model::TuningPoint> kept;
    for (const auto& point : points) {
        if (!kept.empty() && point.current_a < kept.back().current_a * (1 + 1e-4)) continue;
        if (!kept.empty() && !(point.frequency_hz > kept.back().frequency_hz))
            fail("ring frequency falls as the current rises near " + number(point.current_a) + " A");
        kept.push_back(point);
    }
    if (kept.size() < 2) fail("fewer than two distinct tuning points");
    return kept;
}

// Poles of the vctrl and offset paths

double measure_vi_pole(Context& context, const Codes& codes, double bias_vi) {
    const auto folder = run_deck(context, "vi_pole", "vi_pole", code_settings(codes) + ".param bias_vi=" + number(bias_vi) + "\n");
    const auto table = read_columns(folder + "/pole.txt");
    const auto& frequency = table.values.front();
    std::vector<double> magnitude;
    for (std::size_t row = 0; row < table.rows(); ++row)
        magnitude.push_back(std::hypot(table.values[1][row], table.values[2][row]));
    return corner_frequency(frequency, magnitude);
}

// Mean delay of the ring current after a step of the band (at offset 0,
// through the DC path alone) or of the offset (through its own pole and
// then the DC path)
double vi_step_delay(Context& context, const Codes& codes, bool fast_settle, bool band_step, double bias_vi,
                     double stop) {
    Codes before = codes;
    Codes after = codes;
    if (band_step) {
        before.offset = after.offset = 0;
        after.band = std::min(codes.band + 1, 15);
        if (after.band == before.band) before.band = after.band - 1;
    } else {
        // Half the offset's range, where one LSB would sit below the solver's tolerance
        before.offset = 64;
        after.offset = 192;
    }
    const double step_time = 20e-9;
    const std::string name = std::string(band_step ? "band_step" : "offset_step") + (fast_settle ? "_fast" : "");
    const auto folder = run_transient_deck(context, "vi_step", name, stop / 2000, [&](double max_step) {
        std::ostringstream settings;
        settings << code_settings(before) << ".param bias_vi=" << number(bias_vi)
                 << " fast_settle_code=" << (fast_settle ? 1 : 0) << " step_time=" << number(step_time)
                 << " offset_after=" << after.offset << " band_after=" << after.band << "\n.csparam stop=" << number(stop)
                 << "\n.csparam max_step=" << number(max_step) << "\n";
        return settings.str();
    });
    const auto table = read_columns(folder + "/step.txt");
    const auto& time = table.values.front();
    // Allow for a stop time that ngspice keeps to six digits
    if (time.back() < stop * (1 - 1e-5)) fail("the run in " + folder + " stopped early");
    const auto& current = table.column("i(vring)");
    return step_mean_delay(time, current, step_time, 1e-3 * std::fabs(current.front()));
}

// Poles of the offset path and of the DC path, each from the difference of
// the mean delays (their time constants add in series). A pole faster than
// the run resolves is held at that resolution.
struct ViPoles {
    double offset = 0, offset_fast = 0, dc = 0, dc_fast = 0;
};

ViPoles measure_vi_steps(Context& context, const Codes& codes, double bias_vi) {
    ViPoles poles;
    for (const bool fast : {false, true}) {
        // 30 us covers seven time constants of a 40 kHz filter
        const double stop = fast ? 1.5e-6 : 30e-6, resolution = stop / 1000;
        const double band_delay = vi_step_delay(context, codes, fast, true, bias_vi, stop);
        const double offset_delay = vi_step_delay(context, codes, fast, false, bias_vi, stop);
        const double dc = std::max(band_delay, resolution), offset = std::max(offset_delay - band_delay, resolution);
        (fast ? poles.dc_fast : poles.dc) = 1 / (2 * pi * dc);
        (fast ? poles.offset_fast : poles.offset) = 1 / (2 * pi * offset);
    }
    return poles;
}

// Pump currents from DC sweeps of vctrl, at vref and the window ends

struct PumpTables {
    std::array<double, 256> up{}, down{};
    double leakage = 0;
    double largest_mismatch = 0;       // relative, over the measured codes and window
    double superposition_error = 0;
    double up_low = 0, up_high = 0;    // full code at the window ends
    double down_low = 0, down_high = 0;
};

PumpTables measure_pump(Context& context, const Bias& bias, double vdd) {
    std::ostringstream settings;
    settings << ".param bias_cp=" << number(bias.pump) << " icp=0\n.csparam window_low=0.15\n.csparam window_step="
             << number((vdd - 0.3) / 2) << "\n";
    const auto folder = run_deck(context, "pump_dc", "pump_dc", settings.str());

    // Rows of code, vctrl, up, down and the held amplifier output; three vctrl points a code
    std::map<int, std::array<double, 3>> up, down;
    std::map<int, int> points;
    for (const auto& row : read_echoed(folder + "/rows.txt", "pump", 5)) {
        const int code = static_cast<int>(std::lround(row[0]));
        const int step = static_cast<int>(std::lround((row[1] - 0.15) / ((vdd - 0.3) / 2)));
        if (step < 0 || step > 2) fail("pump row at vctrl " + number(row[1]) + " in " + folder);
        up[code][step] = row[2];
        down[code][step] = row[3];
        ++points[code];
    }
    for (int code : {0, 1, 2, 4, 8, 16, 32, 64, 128, 192, 255})
        if (points[code] != 3) fail("pump table misses code " + std::to_string(code) + " in " + folder);

    // Every code from the bits at vref, checked against the full codes measured
    PumpTables tables;
    for (int direction = 0; direction < 2; ++direction) {
        const auto& measured = direction == 0 ? up : down;
        std::array<double, 8> bit_alone{};
        for (int bit = 0; bit < 8; ++bit) bit_alone[bit] = measured.at(1 << bit)[1];
        auto& table = direction == 0 ? tables.up : tables.down;
        table = superpose_bits(measured.at(0)[1], bit_alone);
        for (auto& value : table) value = std::max(value, 0.0);
        for (int code : {192, 255})
            tables.superposition_error =
                std::max(tables.superposition_error, std::fabs(table[code] / measured.at(code)[1] - 1));
    }
    tables.up_low = up.at(255)[0];
    tables.up_high = up.at(255)[2];
    tables.down_low = down.at(255)[0];
    tables.down_high = down.at(255)[2];
    for (const auto& [code, values] : up) {
        if (code == 0) continue;
        for (int step = 0; step < 3; ++step) {
            const double source = values[step], sink = down.at(code)[step];
            tables.largest_mismatch = std::max(tables.largest_mismatch, std::fabs(source - sink) / (0.5 * (source + sink)));
        }
    }
    const auto leak = read_echoed(folder + "/rows.txt", "leak", 2);
    if (leak.size() != 3) fail("leakage rows are not three in " + folder);
    tables.leakage = leak[1][1];
    return tables;
}

// Filter values from AC runs of its impedance at vctrl

struct FilterTables {
    std::array<double, 4> resistance{};
    double capacitance = 0, capacitance3 = 0;
};

FilterTables measure_filter(Context& context) {
    const auto folder = run_deck(context, "filter_ac", "filter_ac", "");
    FilterTables tables;
    for (int zeta = 0; zeta < 4; ++zeta) {
        const auto values = fit_filter_table(read_columns(folder + "/zeta" + std::to_string(zeta) + ".txt"));
        tables.resistance[zeta] = values.resistance;
        tables.capacitance += values.capacitance / 4;
        tables.capacitance3 += values.capacitance3 / 4;
    }
    return tables;
}

// Ripple response: frequency of each cycle against the supply sine

struct Ripple {
    double relative = 0;  // frequency deviation amplitude over the mean frequency
    double lag = 0;       // rad, of the frequency deviation behind the supply sine
};

Ripple measure_ripple(Context& context, const Bias& bias, const Codes& codes, double frequency, double ring_frequency) {
    OscillatorRun run;
    run.codes = codes;
    run.control = bias.vref;
    run.bias_vi = bias.vi;
    run.ripple_amplitude = 0.01;
    run.ripple_frequency = frequency;
    run.ripple_start = 3e-9;
    run.stop = run.ripple_start + 1 / frequency + 2e-9;
    run.max_step = std::min(1 / ring_frequency / 50, 2e-12);
    const auto result = oscillate(context, "ripple_" + std::to_string(static_cast<int>(frequency / 1e6)) + "mhz", run,
                                  run.ripple_start);
    std::vector<double> time, cycle;
    for (std::size_t k = 1; k < result.edges.size(); ++k) {
        time.push_back(0.5 * (result.edges[k] + result.edges[k - 1]));
        cycle.push_back(1 / (result.edges[k] - result.edges[k - 1]));
    }
    const auto fit = fit_sine(time, cycle, frequency, run.ripple_start);
    Ripple ripple;
    ripple.relative = fit.amplitude / fit.mean;
    ripple.lag = -fit.phase;
    return ripple;
}

// Ring noise: ISF from kicks in one transient, the ring's frequency against
// vbn and vbp from current steps in another, .noise at eight points of the cycle

struct RingNoiseResult {
    RingNoise noise;
    double charge_max = 0;
    double frequency = 0;
    model::BiasSensitivity sensitivity;
    NoiseFit bias;  // frequency noise from vbn and vbp, Hz^2/Hz and Hz^2
    double fold = 0;  // largest fold-down added to the bias white floor, as a share of it
    double node_cover = 1, bias_cover = 1;  // largest factors that raised the fits to cover the densities
};

// Frequency by a straight-line fit of the rising p0 edges, and the mean bias
// voltages over the same whole cycles
model::BiasPlateau bias_plateau(const std::vector<double>& edges, const Trace& vbn, const Trace& vbp, double start,
                                double stop) {
    std::vector<double> inside;
    for (double edge : edges)
        if (edge >= start && edge <= stop) inside.push_back(edge);
    if (inside.size() < 8) fail("a bias plateau holds fewer than 8 edges");
    std::vector<std::vector<double>> design;
    for (std::size_t n = 0; n < inside.size(); ++n) design.push_back({1, static_cast<double>(n)});
    const double period = least_squares(design, inside)[1];
    model::BiasPlateau plateau;
    plateau.frequency_hz = 1 / period;
    plateau.vbn_v = mean_over(vbn, inside.front(), inside.back());
    plateau.vbp_v = mean_over(vbp, inside.front(), inside.back());
    return plateau;
}

model::BiasSensitivity measure_bias_sensitivity(Context& context, const Bias& bias, const Codes& codes, double period) {
    // Three plateaus of 24 cycles: none, 1 uA into vbn, and 1 uA more out of vbp
    const double step = 1e-6, settle = 2e-9, length = 24 * period, quiet = 3e-9, ramp = 0.2e-9;
    // The run goes on a little past the last plateau, because ngspice takes the stop time at six digits
    const double step_n = quiet + length, step_p = step_n + settle + length, end = step_p + settle + length;
    const double stop = end + 0.1e-9;
    const auto folder = run_transient_deck(context, "isf", "bias_sensitivity", period / 200, [&](double max_step) {
        std::ostringstream settings;
        settings.precision(12);
        settings << code_settings(codes) << ".param fast_settle_code=0 control=" << number(bias.vref)
                 << " bias_vi=" << number(bias.vi)
                 << "\n.param supply_offset=0 ripple_amplitude=0 ripple_frequency=10meg ripple_start=0\n.csparam stop="
                 << number(stop) << "\n.csparam max_step=" << number(max_step) << "\nIkicks 0 p0 0\n"
                 << "Istep_n 0 vbn PWL(0 0 " << step_n << " 0 " << step_n + ramp << " " << step << ")\n"
                 << "Istep_p vbp 0 PWL(0 0 " << step_p << " 0 " << step_p + ramp << " " << step << ")\n";
        return settings.str();
    });
    const auto table = read_columns(folder + "/isf.txt");
    const auto& time = table.values.front();
    if (time.back() < end) fail("the run in " + folder + " stopped early");
    const double vdd = context.setting.vdd;
    const auto edges = crossings(Trace{"v(p0)", time, table.column("v(p0)")}, vdd / 2, 0.1 * vdd, Edge::rising);
    const Trace vbn{"v(vbn)", time, table.column("v(vbn)")}, vbp{"v(vbp)", time, table.column("v(vbp)")};

    // Each plateau, and its two halves to show that it has settled
    std::array<model::BiasPlateau, 3> plateaus;
    const std::array<double, 3> starts = {quiet, step_n + settle, step_p + settle};
    for (int k = 0; k < 3; ++k) {
        plateaus[k] = bias_plateau(edges, vbn, vbp, starts[k], starts[k] + length);
        const double first = bias_plateau(edges, vbn, vbp, starts[k], starts[k] + length / 2).frequency_hz;
        const double second = bias_plateau(edges, vbn, vbp, starts[k] + length / 2, starts[k] + length).frequency_hz;
        if (k > 0) {
            const double change = std::fabs(plateaus[k].frequency_hz - plateaus[k - 1].frequency_hz);
            if (std::fabs(second - first) > 0.1 * change)
                fail("bias step " + std::to_string(k) + " in " + folder + " has not settled: halves " + number(first) +
                     " and " + number(second) + " Hz against a change of " + number(change) + " Hz");
        }
    }

    // Steps of 0.05 to 10 % in frequency keep the slopes resolved and linear
    for (int k = 1; k < 3; ++k) {
        const double relative = plateaus[k].frequency_hz / plateaus[k - 1].frequency_hz - 1;
        if (!(relative > 5e-4 && relative < 0.1))
            fail("bias step " + std::to_string(k) + " in " + folder + " moves the ring by " + number(relative * 100) +
                 " %, outside 0.05 to 10 %");
    }
    try {
        return model::bias_sensitivity(plateaus[0], plateaus[1], plateaus[2]);
    } catch (const std::invalid_argument& error) {
        fail(std::string(error.what()) + " in " + folder);
    }
}

// Density fit of a .noise output up to 100 MHz, squared from V/sqrt(Hz), then
// raised where needed to cover the density over the jitter band (100 kHz to
// 125 MHz). A bias spectrum with a filter's pole in it is not white plus
// flicker, and the plain fit fell below it by up to 8 % near 1 MHz.
NoiseFit fit_spectrum(const std::string& path, double& factor) {
    const auto spectrum = read_columns(path);
    std::vector<double> frequency, density, all_frequency, all_density;
    for (std::size_t row = 0; row < spectrum.rows(); ++row) {
        const double value = spectrum.values[1][row] * spectrum.values[1][row];
        all_frequency.push_back(spectrum.values[0][row]);
        all_density.push_back(value);
        if (spectrum.values[0][row] > 100e6) continue;
        frequency.push_back(spectrum.values[0][row]);
        density.push_back(value);
    }
    NoiseFit fit = fit_noise(frequency, density);
    try {
        factor = model::covering_factor({fit.white, fit.flicker}, all_frequency, all_density, 100e3, 126e6);
    } catch (const std::invalid_argument& error) {
        fail(std::string(error.what()) + " in " + path);
    }
    fit.white *= factor;
    fit.flicker *= factor;
    return fit;
}

RingNoiseResult measure_ring_noise(Context& context, const Bias& bias, const Codes& codes, double ring_frequency) {
    const double period = 1 / ring_frequency;
    const int kicks = 32, spacing = 5;
    const double charge = 1e-15, width = 10e-12, start = 3e-9;

    // Triangular kicks, each one cycle and a 32nd apart in phase
    std::vector<double> kick_times;
    std::ostringstream source;
    source.precision(12);
    source << "Ikicks 0 p0 PWL(0 0";
    for (int k = 0; k < kicks; ++k) {
        const double centre = start + k * (spacing * period + period / kicks);
        kick_times.push_back(centre);
        source << " " << centre - width / 2 << " 0 " << centre << " " << 2 * charge / width << " "
               << centre + width / 2 << " 0";
    }
    source << ")\n";
    const double stop = kick_times.back() + (spacing + 1) * period;
    const auto folder = run_transient_deck(context, "isf", "isf", period / 200, [&](double max_step) {
        std::ostringstream settings;
        settings << code_settings(codes) << ".param fast_settle_code=0 control=" << number(bias.vref)
                 << " bias_vi=" << number(bias.vi) << "\n.param supply_offset=0 ripple_amplitude=0 ripple_frequency=10meg ripple_start=0\n.csparam stop="
                 << number(stop) << "\n.csparam max_step=" << number(max_step) << "\n" << source.str();
        return settings.str();
    });
    // ngspice takes the stop time at six digits, so half a period short of it is a whole run
    const auto table = read_columns(folder + "/isf.txt");
    const auto& time = table.values.front();
    if (time.back() < stop - period / 2) fail("the run in " + folder + " stopped early");
    const double vdd = context.setting.vdd;
    Trace phase{"v(p0)", time, table.column("v(p0)")};
    auto edges = crossings(phase, vdd / 2, 0.1 * vdd, Edge::rising);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), 1.5e-9));
    const auto fit = fit_kicks(edges, kick_times, 1.5);

    // Charge a stage draws from the supply each cycle stands for q_max
    RingNoiseResult result;
    result.frequency = 1 / fit.period;
    const auto last_quiet = std::lower_bound(edges.begin(), edges.end(), kick_times.front()) - 1;
    if (last_quiet - edges.begin() < 1) fail("no whole cycle before the first kick");
    const double cycle_start = *(last_quiet - 1);

    // Frequency against the shared bias
    result.sensitivity = measure_bias_sensitivity(context, bias, codes, fit.period);

    // Gate voltages over the last quiet cycle, which the frozen points must match
    const Trace vbn{"v(vbn)", time, table.column("v(vbn)")}, vbp{"v(vbp)", time, table.column("v(vbp)")};
    const std::pair<double, double> gate_mean{mean_over(vbn, cycle_start, cycle_start + fit.period),
                                              mean_over(vbp, cycle_start, cycle_start + fit.period)};

    // Freeze the ring at eight points of the last quiet cycle. Each run gives
    // the bias's frequency noise, then the node noise with the gates held.
    std::vector<NoiseFit> points;
    std::vector<int> sides;
    for (int point = 0; point < 8; ++point) {
        const double at = cycle_start + point * fit.period / 8;
        std::ostringstream hold;
        hold << code_settings(codes) << ".param fast_settle_code=0 control=" << number(bias.vref)
             << " bias_vi=" << number(bias.vi) << "\n.param fm_vbn=" << number(result.sensitivity.per_vbn_hz_per_v)
             << " fm_vbp=" << number(result.sensitivity.per_vbp_hz_per_v) << "\n.param";
        for (int node = 0; node < 3; ++node) {
            const auto& values = table.values[node + 1];
            const auto above = std::lower_bound(time.begin(), time.end(), at) - time.begin();
            const double fraction = (at - time[above - 1]) / (time[above] - time[above - 1]);
            hold << " hold" << node << "=" << number(values[above - 1] + fraction * (values[above] - values[above - 1]));
        }
        hold << "\n";
        const auto noise_folder = run_deck(context, "ring_noise", "ring_noise_" + std::to_string(point), hold.str());

        // The bias block must give the current that the transients used, the gates must sit
        // within 5 mV of their mean over the cycle, and the held gates must leave the point where it was
        const auto printed = read_printed(noise_folder + "/point.txt");
        if (std::fabs(std::fabs(printed.at("i(vsense_bias)")) / bias.vi - 1) > 0.01)
            fail("the bias block gives " + number(printed.at("i(vsense_bias)")) + " A against " + number(bias.vi) +
                 " A in the transients, in " + noise_folder);
        for (const auto& [name, mean] : {std::make_pair(std::string("v(vbn)"), gate_mean.first),
                                         std::make_pair(std::string("v(vbp)"), gate_mean.second)})
            if (std::fabs(printed.at(name) - mean) > 5e-3)
                fail(name + " is " + number(printed.at(name)) + " V against a mean of " + number(mean) +
                     " V over the transient's cycle, in " + noise_folder);
        const double current = printed.at("i(vhold0)");
        const double held = read_printed(noise_folder + "/point_held.txt").at("i(vhold0)");
        if (std::fabs(held - current) > 1e-3 * std::fabs(current) + 1e-9)
            fail("holding the gates moved the current into p0 from " + number(current) + " to " + number(held) + " A in " +
                 noise_folder);
        sides.push_back(current > 0 ? 1 : -1);
        double factor = 1;
        points.push_back(fit_spectrum(noise_folder + "/noise.txt", factor));
        result.node_cover = std::max(result.node_cover, factor);

        // Frequency noise of the bias, averaged over the points
        const NoiseFit frequency_noise = fit_spectrum(noise_folder + "/fm_noise.txt", factor);
        result.bias_cover = std::max(result.bias_cover, factor);
        result.bias.white += frequency_noise.white / 8;
        result.bias.flicker += frequency_noise.flicker / 8;

        // Bias noise near the ring's harmonics folds down to the offset. Three stages put the
        // bias's effective ISF at 3 or 6 times the ring frequency, with harmonics no larger than its
        // mean, and both sidebands fold, so twice the density at 3 f0 is added to the white floor.
        // That bounds the sum over the harmonics while the density falls at least as 1/f^2 above 3 f0.
        const auto spectrum = read_columns(noise_folder + "/fm_noise.txt");
        double harmonic = -1;
        for (std::size_t row = 0; row < spectrum.rows() && harmonic < 0; ++row)
            if (spectrum.values[0][row] >= 3 / fit.period) harmonic = spectrum.values[1][row] * spectrum.values[1][row];
        if (harmonic < 0) fail("the bias noise in " + noise_folder + " stops below three times the ring frequency");
        result.bias.white += 2 * harmonic / 8;
        result.fold = std::max(result.fold, 2 * harmonic / frequency_noise.white);
    }

    // Supply charge a stage takes each cycle, from the ring's own operating current
    OscillatorRun run;
    run.codes = codes;
    run.control = bias.vref;
    run.bias_vi = bias.vi;
    const auto quiet = oscillate(context, "noise_current", run, 1.5e-9);
    result.charge_max = quiet.mean_current / quiet.frequency / 3;
    result.noise = ring_noise(fit, charge, result.charge_max, points, sides);
    return result;
}

// Codes at which the pump's noise is characterised, from below the least
// bound code at N = 8 to the full code
const std::vector<int> pump_noise_codes = {8, 12, 16, 24, 32, 48, 64, 96, 128, 192, 255};

std::vector<model::PumpNoisePoint> measure_pump_noise(Context& context, const Bias& bias) {
    std::ostringstream settings;
    settings << ".param bias_cp=" << number(bias.pump) << " control=" << number(bias.vref) << "\n.control\nset pump_codes = (";
    for (const int code : pump_noise_codes) settings << " " << code;
    settings << " )\n.endc\n";
    const auto folder = run_deck(context, "pump_noise", "pump_noise", settings.str());

    std::vector<model::PumpNoisePoint> points;
    for (const int code : pump_noise_codes) {
        // The bias block in the deck must give the current that the pump runs were made with
        const std::string name = std::to_string(code);
        const double current = read_printed(folder + "/current_" + name + ".txt").at("i(vsense_bias)");
        if (std::fabs(std::fabs(current) / bias.pump - 1) > 0.01)
            fail("the bias block gives " + number(current) + " A against " + number(bias.pump) + " A at code " + name +
                 ", in " + folder);
        double factor = 1;
        const NoiseFit fit = fit_spectrum(folder + "/noise_" + name + ".txt", factor);
        points.push_back({code, fit.white, fit.flicker});
    }
    return points;
}

// Sample delay for every code, eight lines a run

std::array<double, 32> measure_sample_delay(Context& context, double& buffer_delay) {
    std::array<double, 32> delays{};
    const double vdd = context.setting.vdd;
    for (int group = 0; group < 4; ++group) {
        std::ostringstream settings;
        settings << ".param";
        for (int line = 0; line < 8; ++line) settings << " code" << line << "=" << group * 8 + line;
        settings << "\n";
        const auto folder = run_deck(context, "delay", "delay_" + std::to_string(group), settings.str());
        const auto table = read_columns(folder + "/delay.txt");
        const auto& time = table.values.front();
        for (int line = 0; line < 8; ++line) {
            const auto ref = crossings(Trace{"ref", time, table.column("v(ref" + std::to_string(line) + ")")}, vdd / 2,
                                       0.1 * vdd, Edge::rising);
            const auto out = crossings(Trace{"out", time, table.column("v(sample_clock" + std::to_string(line) + ")")},
                                       vdd / 2, 0.1 * vdd, Edge::rising);
            if (ref.empty()) fail("no reference edge in " + folder);
            const auto after = std::lower_bound(out.begin(), out.end(), ref.front());
            if (after == out.end()) fail("no sampler clock edge after the reference in " + folder);
            delays[group * 8 + line] = *after - ref.front();
            if (group == 0 && line == 0) {
                const auto source = crossings(Trace{"in", time, table.column("v(reference_in)")}, vdd / 2, 0.1 * vdd,
                                              Edge::falling);
                if (source.empty()) fail("no reference source edge in " + folder);
                buffer_delay = ref.front() - source.front();
            }
        }
    }
    return delays;
}

// A transient whose every node was written, for holding its edges
struct EdgeRun {
    std::string deck;
    std::string settings;
    std::string folder;
    Columns table;
};

// The first crossing of mid-supply by one node after `after`
double first_crossing(const EdgeRun& run, const std::string& node, double level, double after, double before) {
    const auto found = window_crossings(run.table, {node}, level, after, before);
    if (found.empty()) fail("no edge of " + node + " after " + number(after) + " s in " + run.folder);
    return found.front().time;
}

// PFD reset pulse: width of up and dn with ref and fb together, in the second
// cycle; the transient also gives each input's edges alone in the third

double measure_pfd_edges(Context& context, const Bias& bias, EdgeRun& run) {
    std::ostringstream settings;
    settings << ".param bias_cp=" << number(bias.pump) << " control=" << number(bias.vref) << "\n";
    run.deck = "pfd_edges";
    run.settings = settings.str();
    run.folder = run_deck(context, run.deck, "pfd_edges", run.settings);
    run.table = read_columns(run.folder + "/edges.txt");
    const auto& time = run.table.values.front();
    const double vdd = context.setting.vdd;
    double width = 0;
    for (const char* output : {"up", "dn"}) {
        const Trace trace{output, time, run.table.column(output)};
        auto rising = crossings(trace, vdd / 2, 0.1 * vdd, Edge::rising);
        auto falling = crossings(trace, vdd / 2, 0.1 * vdd, Edge::falling);
        rising.erase(rising.begin(), std::lower_bound(rising.begin(), rising.end(), 2.5e-9));
        if (rising.empty() || rising.front() > 4e-9)
            fail(std::string("no ") + output + " pulse in the second cycle in " + run.folder);
        const auto end = std::lower_bound(falling.begin(), falling.end(), rising.front());
        if (end == falling.end()) fail(std::string(output) + " never resets in " + run.folder);
        width += (*end - rising.front()) / 2;
    }
    return width;
}

// Feedback delay: ring edge at p0 to the fb edge, within one ring period. The
// run writes its last 20 ring periods, which hold a whole fb edge's path.

double measure_feedback_delay(Context& context, double ring_frequency, EdgeRun& run) {
    const double period = 1 / ring_frequency, stop = 2e-9 + 3 * 16 * period;
    // The counter starts from 0 V everywhere, and steps above 1 ps stalled it
    run.deck = "feedback";
    run.folder = run_transient_deck(context, "feedback", "feedback", 1e-12, [&](double max_step) {
        std::ostringstream settings;
        settings << ".param ring_frequency=" << number(ring_frequency) << "\n.csparam stop=" << number(stop)
                 << "\n.csparam start=" << number(stop - 20 * period) << "\n.csparam max_step=" << number(max_step)
                 << "\n";
        run.settings = settings.str();
        return run.settings;
    });
    run.table = read_columns(run.folder + "/feedback.txt");
    const auto& time = run.table.values.front();
    // Allow for a stop time that ngspice keeps to six digits
    if (time.back() < stop * (1 - 1e-5)) fail("the run in " + run.folder + " stopped early");
    const double vdd = context.setting.vdd;
    const auto ring = crossings(Trace{"p0", time, run.table.column("p0")}, vdd / 2, 0.1 * vdd, Edge::rising);
    const auto feedback = crossings(Trace{"fb", time, run.table.column("fb")}, vdd / 2, 0.1 * vdd, Edge::rising);
    if (feedback.empty()) fail("no feedback edge in " + run.folder);
    const auto before = std::lower_bound(ring.begin(), ring.end(), feedback.back());
    if (before == ring.begin()) fail("no ring edge before the feedback edge in " + run.folder);
    return feedback.back() - *(before - 1);
}

// One edge node held at its crossing: the current it takes and its noise
struct HeldEdge {
    Crossing crossing;
    double current = 0;
    NoiseFit noise;
};

// Holds every node of a transient's circuit at its value at each crossing,
// each node through 1 mOhm from a source and every top-level voltage source
// altered to the voltage across it then, and takes the current and its noise
// into the crossing node (edge_noise.sp)
std::vector<HeldEdge> hold_edges(Context& context, const EdgeRun& run, const std::vector<Crossing>& edges,
                                 const std::string& name) {
    if (edges.empty()) fail("no edge to hold for " + name);
    const std::string path = context.root + "/benches/characterise/" + run.deck + ".sp";

    // The transient's circuit, without its own settings include
    std::string circuit;
    std::vector<std::pair<std::string, std::pair<std::string, std::string>>> sources;
    {
        std::istringstream lines(deck_circuit(path));
        std::string line;
        int depth = 0;
        while (std::getline(lines, line)) {
            std::string lower = line;
            for (auto& letter : lower) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
            std::istringstream words(lower);
            std::string first, second, third;
            words >> first >> second >> third;
            if (first == ".include" && second.find("settings.inc") != std::string::npos) continue;
            if (first == ".subckt") ++depth;
            if (first == ".ends") --depth;
            if (depth == 0 && !first.empty() && first[0] == 'v') sources.push_back({first, {second, third}});
            if (depth == 0 && !first.empty() && first[0] == 'b' && lower.find("time") != std::string::npos)
                fail("a behavioural source on time in " + path + " cannot be held");
            circuit += line + "\n";
        }
    }

    // Every node the transient wrote, device-internal nodes left out
    std::vector<std::string> nodes;
    std::map<std::string, std::size_t> column_of;
    for (std::size_t column = 1; column < run.table.names.size(); ++column) {
        const std::string& node = run.table.names[column];
        if (node.find('#') != std::string::npos || node == "time") continue;
        column_of[node] = column;
        nodes.push_back(node);
    }
    const auto& time = run.table.values.front();
    auto value_at = [&](const std::string& node, double when) {
        if (node == "0" || node == "gnd") return 0.0;
        const auto found = column_of.find(node);
        if (found == column_of.end()) fail("node " + node + " is not in the table of " + run.folder);
        const auto& value = run.table.values[found->second];
        const auto above = std::lower_bound(time.begin(), time.end(), when) - time.begin();
        if (above == 0 || above >= static_cast<long>(time.size())) fail("a held time lies outside " + run.folder);
        const double fraction = (when - time[above - 1]) / (time[above] - time[above - 1]);
        return value[above - 1] + fraction * (value[above] - value[above - 1]);
    };
    std::map<std::string, std::size_t> index_of;
    for (std::size_t j = 0; j < nodes.size(); ++j) index_of[nodes[j]] = j;

    std::ostringstream settings;
    settings.precision(12);
    settings << run.settings << circuit << "\n* Holds\n";
    for (std::size_t j = 0; j < nodes.size(); ++j)
        settings << "Vhold" << j << " hold" << j << " 0 DC 0\nRhold" << j << " hold" << j << " " << nodes[j]
                 << " 1m noisy=0\n";
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!index_of.count(edges[k].node)) fail("edge node " + edges[k].node + " is not held");
        settings << "Hsense" << k << " sense" << k << " 0 Vhold" << index_of[edges[k].node] << " 1\n";
    }
    settings << ".control\noption numdgt=12\nset wr_singlescale\nset wr_vecnames\n";
    for (std::size_t k = 0; k < edges.size(); ++k) {
        settings << "* " << edges[k].node << " at " << edges[k].time << " s\n";
        for (std::size_t j = 0; j < nodes.size(); ++j)
            settings << "alter vhold" << j << " dc = " << value_at(nodes[j], edges[k].time) << "\n";
        for (const auto& [source, terminals] : sources)
            settings << "alter " << source << " dc = "
                     << value_at(terminals.first, edges[k].time) - value_at(terminals.second, edges[k].time) << "\n";
        settings << "op\nprint i(vhold" << index_of[edges[k].node] << ") > held" << k << ".txt\nnoise v(sense" << k
                 << ") vnoise_in dec 10 1k 10g\nsetplot previous\nwrdata noise" << k << ".txt onoise_spectrum\n";
    }
    settings << ".endc\n";
    const auto folder = run_deck(context, "edge_noise", name, settings.str(), false);

    std::vector<HeldEdge> held;
    std::ofstream summary(folder + "/edges.txt");
    summary << "node time_s slope_v_per_s current_a white_a2_per_hz flicker_a2\n";
    for (std::size_t k = 0; k < edges.size(); ++k) {
        HeldEdge edge;
        edge.crossing = edges[k];
        const std::string key = "i(vhold" + std::to_string(index_of[edges[k].node]) + ")";
        const auto printed = read_printed(folder + "/held" + std::to_string(k) + ".txt");
        if (!printed.count(key)) fail("no " + key + " in " + folder);
        edge.current = printed.at(key);
        double factor = 1;
        edge.noise = fit_spectrum(folder + "/noise" + std::to_string(k) + ".txt", factor);
        summary << edge.crossing.node << " " << edge.crossing.time << " " << edge.crossing.slope << " " << edge.current << " "
                << edge.noise.white << " " << edge.noise.flicker << "\n";
        held.push_back(edge);
    }
    return held;
}

// Timing noise at the PFD of each part of the reference path
struct ReferencePath {
    EdgeNoise buffer, pfd, feedback;
    int buffer_edges = 0, pfd_edges = 0, feedback_edges = 0;
};

EdgeNoise sum_edges(const std::vector<HeldEdge>& edges, double half_swing, double reference_hz) {
    EdgeNoise sum;
    double variance = 0;
    for (const HeldEdge& edge : edges) {
        const EdgeNoise one = edge_noise(edge.current, edge.noise, edge.crossing.slope, half_swing, reference_hz);
        sum.white_s2_per_hz += one.white_s2_per_hz;
        sum.flicker_s2 += one.flicker_s2;
        variance += one.sigma_s * one.sigma_s;
    }
    sum.sigma_s = std::sqrt(variance);
    return sum;
}

// The reference buffer from its source's edge to ref, the PFD from each
// input's edge to its output's, and the fb path from the p0 edge to fb. A
// node that switches inside a window but lies off the path (the PFD's keeper
// inverters and the first stages of its reset path) is counted too, which can
// only raise the figure.
ReferencePath measure_reference_path(Context& context, const EdgeRun& pfd, const EdgeRun& feedback, double reference_hz) {
    const double level = context.setting.vdd / 2;
    const double source = first_crossing(pfd, "reference_in", level, 4.5e-9, 6.3e-9);
    const double ref = first_crossing(pfd, "ref", level, source, 6.3e-9);
    const double up = first_crossing(pfd, "up", level, ref, 6.3e-9);
    const double feedback_source = first_crossing(pfd, "feedback_in", level, 5.5e-9, 6.3e-9);
    const double fb = first_crossing(pfd, "fb", level, feedback_source, 6.3e-9);
    const double dn = first_crossing(pfd, "dn", level, fb, 6.3e-9);
    const auto buffer_edges = window_crossings(pfd.table, {"reference_a", "reference_b", "ref"}, level, source, ref);
    const std::vector<std::string> detector = {"xpfd.", "up", "upb", "dn", "dnb"};
    auto detector_edges = window_crossings(pfd.table, detector, level, ref, up);
    const auto dn_edges = window_crossings(pfd.table, detector, level, fb, dn);
    detector_edges.insert(detector_edges.end(), dn_edges.begin(), dn_edges.end());

    // fb path: the last fb edge and the p0 edge before it
    const auto& time = feedback.table.values.front();
    const auto fb_edges = crossings(Trace{"fb", time, feedback.table.column("fb")}, level, 0.2 * level, Edge::rising);
    if (fb_edges.empty()) fail("no feedback edge in " + feedback.folder);
    const auto ring = crossings(Trace{"p0", time, feedback.table.column("p0")}, level, 0.2 * level, Edge::rising);
    const auto before = std::lower_bound(ring.begin(), ring.end(), fb_edges.back());
    if (before == ring.begin()) fail("no ring edge before the feedback edge in " + feedback.folder);
    const auto path_edges = window_crossings(
        feedback.table, {"xrestore.", "div_clock", "xdiv2.", "div2_out", "xcounter.", "fb"}, level, *(before - 1),
        fb_edges.back());

    // Hold them
    const auto buffer_held = hold_edges(context, pfd, buffer_edges, "reference_buffer_held");
    const auto detector_held = hold_edges(context, pfd, detector_edges, "pfd_held");
    const auto path_held = hold_edges(context, feedback, path_edges, "feedback_held");
    ReferencePath result;
    result.buffer = sum_edges(buffer_held, level, reference_hz);
    result.pfd = sum_edges(detector_held, level, reference_hz);
    result.feedback = sum_edges(path_held, level, reference_hz);
    result.buffer_edges = static_cast<int>(buffer_held.size());
    result.pfd_edges = static_cast<int>(detector_held.size());
    result.feedback_edges = static_cast<int>(path_held.size());
    return result;
}

// Prints a figure of the characterisation, as a figure for its own bench and
// as a progress line otherwise, so that the benches that call it print only
// their own rows; every figure also goes to figures.txt in its folder
void report(Context& context, const CharacteriseOptions& options, const std::string& name, double value) {
    if (!finite(value)) fail(name + " is not finite");
    if (options.print_figures)
        figure(("char_" + name).c_str(), value);
    else
        progress("characterise: " + name + " = " + number(value));
    std::ofstream file(context.folder + "/figures.txt", std::ios::app);
    file << name << " = " << number(value) << "\n";
}

void open_context(Context& context, const Setting& setting, double temperature) {
    context.setting = setting;
    char path[4096];
    if (!getcwd(path, sizeof path)) fail("cannot read the working folder");
    context.root = path;
    context.folder = setting.dir + "/characterise";
    make_folder(context.folder);
    context.temperature = std::isnan(temperature) ? environment_number("SIGNOFF_TEMP") : temperature;
    context.res_scale = environment_number("SIGNOFF_RES_SCALE");
    context.cap_scale = environment_number("SIGNOFF_CAP_SCALE");
}

// Codes for the tuning transients: every other band at the middle offset,
// and both ends of the range
std::vector<Codes> tuning_codes(const Codes& middle) {
    std::vector<Codes> codes;
    Codes code = middle;
    code.band = 0;
    code.offset = 0;
    codes.push_back(code);
    for (int band = 1; band < 16; band += 2) {
        code.band = band;
        code.offset = 128;
        codes.push_back(code);
    }
    code.band = 15;
    code.offset = 255;
    codes.push_back(code);
    return codes;
}

}  // namespace

model::Parameters characterise(const Setting& setting, const CharacteriseOptions& options) {
    Context context;
    open_context(context, setting, options.temperature_c);
    model::Parameters parameters;
    parameters.corner = setting.corner;
    parameters.vdd_v = setting.vdd;
    parameters.temperature_c = context.temperature;
    parameters.res_scale = context.res_scale;
    parameters.cap_scale = context.cap_scale;
    parameters.run = "characterise at " + setting.corner + " (schematic), folder " + context.folder;
    const Codes& middle = options.codes;
    const double settle = 2e-9;

    // Bias and window
    run_group = "bias_middle";
    const Bias bias = measure_bias(context);
    parameters.vref_v = bias.vref;
    parameters.control_low_v = 0.15;
    parameters.control_high_v = setting.vdd - 0.15;
    report(context, options, "vref_v", bias.vref);
    report(context, options, "bias_vi_ua", bias.vi * 1e6);
    report(context, options, "bias_cp_ua", bias.pump * 1e6);

    // The middle codes' own frequency, for the runs that time themselves by it
    double middle_frequency = 0;
    if (options.supply || options.noise || options.delays) {
        OscillatorRun run;
        run.codes = middle;
        run.control = bias.vref;
        run.bias_vi = bias.vi;
        const auto centre = oscillate(context, "middle", run, settle);
        middle_frequency = centre.frequency;
        report(context, options, "middle_ghz", middle_frequency * 1e-9);
    }

    // Run the groups that need neither the tables nor the tuning beside them,
    // each ngspice run on one thread
    auto poles_and_filter = std::async(std::launch::async, [&] {
        run_group = "poles_filter";
        // Poles
        if (options.poles) {
            parameters.vi_pole_hz = measure_vi_pole(context, middle, bias.vi);
            report(context, options, "vi_pole_mhz", parameters.vi_pole_hz * 1e-6);
            if (!options.one_code) {
                const ViPoles poles = measure_vi_steps(context, middle, bias.vi);
                parameters.offset_pole_hz = poles.offset;
                parameters.fast_settle_pole_hz = poles.offset_fast;
                parameters.dc_path_pole_hz = poles.dc;
                parameters.dc_path_fast_pole_hz = poles.dc_fast;
                report(context, options, "offset_pole_mhz", parameters.offset_pole_hz * 1e-6);
                report(context, options, "fast_settle_pole_mhz", parameters.fast_settle_pole_hz * 1e-6);
                report(context, options, "dc_path_pole_khz", parameters.dc_path_pole_hz * 1e-3);
                report(context, options, "dc_path_fast_pole_mhz", parameters.dc_path_fast_pole_hz * 1e-6);
            }
        }

        // Filter
        if (options.filter) {
            const auto filter = measure_filter(context);
            parameters.resistance_ohm = filter.resistance;
            parameters.capacitance_f = filter.capacitance;
            parameters.capacitance3_f = filter.capacitance3;
            for (int zeta = 0; zeta < 4; ++zeta) {
                report(context, options, "r_zeta" + std::to_string(zeta) + "_kohm", filter.resistance[zeta] * 1e-3);
            }
            report(context, options, "c_pf", filter.capacitance * 1e12);
            report(context, options, "c3_pf", filter.capacitance3 * 1e12);
        }
    });
    auto supply_runs = std::async(std::launch::async, [&] {
        run_group = "supply";
        // Supply: DC sensitivity at the middle codes, then the two ripple runs
        if (options.supply) {
            double frequency[2];
            for (int side = 0; side < 2; ++side) {
                OscillatorRun run;
                run.codes = middle;
                run.control = bias.vref;
                run.bias_vi = bias.vi;
                run.supply_offset = side == 0 ? -0.01 : 0.01;
                frequency[side] = oscillate(context, side == 0 ? "supply_low" : "supply_high", run, settle).frequency;
            }
            report(context, options, "supply_dc_pct_per_10mv", (frequency[1] - frequency[0]) / 2 / middle_frequency * 100);
            const auto ten = measure_ripple(context, bias, middle, 10e6, middle_frequency);
            const auto twenty = measure_ripple(context, bias, middle, 20e6, middle_frequency);
            parameters.supply_10mhz_per_10mv = ten.relative;
            parameters.supply_10mhz_phase_rad = ten.lag;
            parameters.supply_20mhz_per_10mv = twenty.relative;
            parameters.supply_20mhz_phase_rad = twenty.lag;
            report(context, options, "supply_10mhz_pct", ten.relative * 100);
            report(context, options, "supply_20mhz_pct", twenty.relative * 100);
        }
    });
    auto pump_runs = std::async(std::launch::async, [&] {
        run_group = "pump";
        // Pump
        if (options.pump) {
            const auto pump = measure_pump(context, bias, setting.vdd);
            parameters.icp_up_a = pump.up;
            parameters.icp_down_a = pump.down;
            parameters.vctrl_leakage_a = pump.leakage;
            report(context, options, "icp_up255_ua", pump.up[255] * 1e6);
            report(context, options, "icp_down255_ua", pump.down[255] * 1e6);
            report(context, options, "icp_up1_ua", pump.up[1] * 1e6);
            report(context, options, "icp_mismatch_max_pct", pump.largest_mismatch * 100);
            report(context, options, "icp_superposition_pct", pump.superposition_error * 100);
            report(context, options, "icp_up255_low_ua", pump.up_low * 1e6);
            report(context, options, "icp_up255_high_ua", pump.up_high * 1e6);
            report(context, options, "icp_down255_low_ua", pump.down_low * 1e6);
            report(context, options, "icp_down255_high_ua", pump.down_high * 1e6);
            report(context, options, "leakage_na", pump.leakage * 1e9);
        }
    });
    auto tuning_runs = std::async(std::launch::async, [&] {
        run_group = "tuning";
        // Ring tuning
        if (options.tuning) {
            std::vector<Codes> codes;
            if (options.one_code) {
                for (int offset : {-16, 0, 16}) {
                    Codes code = middle;
                    code.offset = std::clamp(middle.offset + offset, 0, 255);
                    codes.push_back(code);
                }
            } else {
                codes = tuning_codes(middle);
            }
            parameters.ring_tuning = measure_tuning(context, bias, codes, settle);
            report(context, options, "tuning_low_ghz", parameters.ring_tuning.front().frequency_hz * 1e-9);
            report(context, options, "tuning_high_ghz", parameters.ring_tuning.back().frequency_hz * 1e-9);
        }
    });
    auto delay_runs = std::async(std::launch::async, [&] {
        run_group = "delays_reference";
        // Detector timing
        if (options.delays) {
            double buffer_delay = 0;
            parameters.sample_delay_s = measure_sample_delay(context, buffer_delay);
            parameters.reference_delay_s = 0;
            report(context, options, "sample_delay0_ps", parameters.sample_delay_s[0] * 1e12);
            report(context, options, "sample_delay31_ps", parameters.sample_delay_s[31] * 1e12);
            report(context, options, "reference_buffer_ps", buffer_delay * 1e12);
            EdgeRun pfd, feedback;
            parameters.pfd_reset_s = measure_pfd_edges(context, bias, pfd);
            report(context, options, "pfd_reset_ps", parameters.pfd_reset_s * 1e12);
            if (middle_frequency > 0) {
                parameters.feedback_delay_s = measure_feedback_delay(context, middle_frequency, feedback);
                report(context, options, "feedback_delay_ps", parameters.feedback_delay_s * 1e12);

                // Reference path as timing noise at the PFD, from .noise at its edges
                const ReferencePath path = measure_reference_path(context, pfd, feedback, parameters.reference_hz);
                parameters.reference_path_s2_per_hz =
                    path.buffer.white_s2_per_hz + path.pfd.white_s2_per_hz + path.feedback.white_s2_per_hz;
                parameters.reference_path_flicker_s2 = path.buffer.flicker_s2 + path.pfd.flicker_s2 + path.feedback.flicker_s2;
                report(context, options, "reference_buffer_edges", path.buffer_edges);
                report(context, options, "pfd_edges", path.pfd_edges);
                report(context, options, "feedback_path_edges", path.feedback_edges);
                report(context, options, "reference_buffer_jitter_fs", path.buffer.sigma_s * 1e15);
                report(context, options, "pfd_jitter_fs", path.pfd.sigma_s * 1e15);
                report(context, options, "feedback_path_jitter_fs", path.feedback.sigma_s * 1e15);
                report(context, options, "reference_path_flicker_corner_mhz",
                       parameters.reference_path_flicker_s2 / parameters.reference_path_s2_per_hz * 1e-6);
            }
        }
    });

    // V-to-I tables
    run_group = "vi_tables";
    if (options.vi_tables) {
        const auto tables = measure_vi(context, bias, middle, setting.vdd);
        parameters.band_current_a = tables.band_current;
        parameters.offset_factor = tables.offset_factor;
        parameters.gain_transconductance_a_per_v = tables.transconductance;
        parameters.control_shape = tables.shape;
        parameters.control_copy = tables.copy;
        report(context, options, "band0_ma", tables.band_current[0] * 1e3);
        report(context, options, "band15_ma", tables.band_current[15] * 1e3);
        report(context, options, "offset_span_pct", (tables.offset_factor[255] - 1) * 100);
        report(context, options, "offset_step_max_pct", tables.largest_offset_step * 100);
        report(context, options, "offset_step_min_pct", tables.smallest_offset_step * 100);
        report(context, options, "offset_repeat_pct", tables.superposition_error * 100);
        report(context, options, "offset_span_spread_pct", tables.span_spread * 100);
        report(context, options, "gm_gain0_ua_per_v", tables.transconductance[0] * 1e6);
        report(context, options, "gm_gain128_ua_per_v", tables.transconductance[128] * 1e6);
        report(context, options, "gm_gain255_ua_per_v", tables.transconductance[255] * 1e6);
        report(context, options, "copy_band0", tables.copy.front().factor);
        report(context, options, "copy_band15", tables.copy.back().factor);
    }


    // One code only: its band current, offset factor and transconductance
    if (options.one_code) {
        const auto tables = measure_vi(context, bias, middle, setting.vdd);
        parameters.band_current_a[middle.band] = tables.band_current[middle.band];
        parameters.offset_factor[middle.offset] = tables.offset_factor[middle.offset];
        parameters.gain_transconductance_a_per_v[middle.gain] = tables.transconductance[middle.gain];
        parameters.control_shape = tables.shape;
        parameters.control_copy = tables.copy;
    }

    // Wait for the tuning, which the noise runs read
    tuning_runs.get();

    // Noise, as an estimate from .noise and the ISF
    run_group = "noise";
    if (options.noise) {
        // Ring noise at the band that makes 4 GHz at N = 16, where the jitter row is taken, when
        // the tables can tell which band that is
        Codes noise_codes = middle;
        double noise_frequency = middle_frequency;
        if (options.vi_tables && options.tuning) {
            noise_codes.band = model::band_at_16(parameters);
            if (noise_codes.band != middle.band) {
                OscillatorRun run;
                run.codes = noise_codes;
                run.control = bias.vref;
                run.bias_vi = bias.vi;
                noise_frequency = oscillate(context, "noise_band", run, settle).frequency;
            }
        }
        report(context, options, "ring_noise_band", noise_codes.band);
        report(context, options, "ring_noise_ghz", noise_frequency * 1e-9);
        const auto ring = measure_ring_noise(context, bias, noise_codes, noise_frequency);
        parameters.ring_white_a2_per_hz = ring.noise.white;
        parameters.ring_flicker_a2 = ring.noise.flicker;
        parameters.ring_isf_rms = ring.noise.isf_rms;
        parameters.ring_isf_dc = ring.noise.isf_dc;
        parameters.ring_charge_max_c = ring.charge_max;
        parameters.ring_noise_frequency_hz = ring.frequency;
        parameters.ring_fm_white_hz2_per_hz = ring.bias.white;
        parameters.ring_fm_flicker_hz2 = ring.bias.flicker;
        parameters.pump_noise = measure_pump_noise(context, bias);
        report(context, options, "ring_white_pa2_per_hz", ring.noise.white * 1e24);
        report(context, options, "ring_flicker_corner_mhz", ring.noise.flicker / ring.noise.white * 1e-6);
        report(context, options, "ring_isf_rms", ring.noise.isf_rms);
        report(context, options, "ring_isf_dc", ring.noise.isf_dc);
        report(context, options, "ring_qmax_fc", ring.charge_max * 1e15);
        report(context, options, "ring_fm_vbn_ghz_per_v", ring.sensitivity.per_vbn_hz_per_v * 1e-9);
        report(context, options, "ring_fm_vbp_ghz_per_v", ring.sensitivity.per_vbp_hz_per_v * 1e-9);
        report(context, options, "ring_fm_white_rel_per_hz", ring.bias.white / (ring.frequency * ring.frequency));
        report(context, options, "ring_fm_flicker_corner_mhz", ring.bias.flicker / ring.bias.white * 1e-6);
        report(context, options, "ring_fm_fold_pct", ring.fold * 100);
        report(context, options, "ring_node_cover_db", 10 * std::log10(ring.node_cover));
        report(context, options, "ring_fm_cover_db", 10 * std::log10(ring.bias_cover));
        for (const auto& point : parameters.pump_noise)
            report(context, options, "pump_noise" + std::to_string(point.code) + "_pa_per_rthz",
                   std::sqrt(point.white_a2_per_hz) * 1e12);
    }

    // Wait for the groups beside
    poles_and_filter.get();
    supply_runs.get();
    pump_runs.get();
    delay_runs.get();
    if (options.noise)
        report(context, options, "resistor_noise_pa2_per_hz",
               4 * boltzmann * (context.temperature + 273.15) / parameters.resistance_ohm[middle.zeta] * 1e24);
    report(context, options, "runs", context.runs.load());

    // CPU time of each group of runs
    double total = 0;
    for (const auto& [group, seconds] : context.cpu) {
        report(context, options, "cpu_" + group + "_s", seconds);
        total += seconds;
    }
    report(context, options, "cpu_ngspice_s", total);
    run_group = "main";
    return parameters;
}

model::Parameters phase_step_parameters(const Setting& setting, const Codes& codes) {
    CharacteriseOptions options;
    options.codes = codes;
    options.one_code = true;
    options.vi_tables = false;
    options.supply = false;
    options.noise = false;
    options.delays = false;
    return characterise(setting, options);
}

namespace {

// Characterisation alone, for a look at one corner while designing
int characterise_bench(const Setting& setting) {
    CharacteriseOptions options;
    options.print_figures = true;
    const auto parameters = characterise(setting, options);
    std::ofstream file(setting.dir + "/parameters.txt");
    file << model::to_text(parameters);
    if (!file) fail("cannot write parameters.txt");
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("characterise", characterise_bench);

}  // namespace

}  // namespace pll
