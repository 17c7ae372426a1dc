// Tuning curves
#include <atomic>
#include <fstream>
#include <stdexcept>
#include <thread>
#include <vector>

#include "bench.hpp"
#include "spice.hpp"

namespace pll {

namespace {

const int band_count = 16;
const std::vector<int> offsets = {0, 64, 128, 192, 255};

// Runs every (band, offset) pair on the ngspice slots, each pair taking the
// frequency at `floor` of its band as its expected frequency
void run_points(const Setting& setting, const std::vector<std::pair<int, int>>& points,
                const std::vector<double>& floor, std::vector<std::vector<double>>& frequency) {
    std::atomic<std::size_t> next{0};
    std::vector<std::string> errors(points.size());
    auto worker = [&] {
        for (std::size_t index = next++; index < points.size(); index = next++) {
            const auto [band, column] = points[index];
            Codes codes;
            codes.band = band;
            codes.offset = offsets[column];
            try {
                frequency[band][column] = oscillate(setting, codes, 0, "", floor[band]).frequency;
            } catch (const std::runtime_error& error) {
                errors[index] = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int slot = 0; slot < ngspice_jobs(); ++slot) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    for (const auto& error : errors)
        if (!error.empty()) throw std::runtime_error(error);
}

// Tuning bench: five offsets in every band, vctrl at vref, gain code 128
int tuning_bench(const Setting& setting) {
    std::vector<std::vector<double>> frequency(band_count, std::vector<double>(offsets.size(), 0));

    // Run offset 0 of every band over the whole 6 ns
    std::vector<std::pair<int, int>> feet, rest;
    for (int band = 0; band < band_count; ++band) {
        feet.emplace_back(band, 0);
        for (std::size_t column = 1; column < offsets.size(); ++column) rest.emplace_back(band, column);
    }
    run_points(setting, feet, std::vector<double>(band_count, 0), frequency);

    // Run the higher offsets, which only raise the frequency, timed from the foot
    std::vector<double> foot(band_count);
    for (int band = 0; band < band_count; ++band) foot[band] = frequency[band][0];
    run_points(setting, rest, foot, frequency);

    // Write the table
    const std::string path = setting.dir + "/tuning_curves.csv";
    std::ofstream table(path);
    table << "band,offset,frequency_ghz\n";
    for (int band = 0; band < band_count; ++band)
        for (std::size_t column = 0; column < offsets.size(); ++column)
            table << band << "," << offsets[column] << "," << frequency[band][column] * 1e-9 << "\n";
    if (!table) throw std::runtime_error("cannot write " + path);

    figure("f_low_ghz", frequency.front().front() * 1e-9);
    figure("f_high_ghz", frequency.back().back() * 1e-9);
    figure("cpu_s", cpu_seconds());
    return 0;
}

const Registration registration("tuning", tuning_bench);

}  // namespace

}  // namespace pll
