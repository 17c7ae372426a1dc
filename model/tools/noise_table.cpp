// Phase noise table by source
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

#include "analysis.hpp"

using namespace pll::model;

int main(int argc, char** argv) {
    if (argc != 5) {
        std::cerr << "usage: pll_noise PARAMETERS.txt ZETA ICP16 GAIN\n";
        return 2;
    }
    try {
        // Read the corner
        std::ifstream file(argv[1]);
        if (!file) throw std::runtime_error(std::string("cannot read ") + argv[1]);
        std::stringstream text;
        text << file.rdbuf();
        const Parameters parameters = from_text(text.str());
        const int zeta = std::stoi(argv[2]), icp16 = std::stoi(argv[3]), gain = std::stoi(argv[4]);
        const LoopCodes codes{16, 0, 0, gain, pump_code(icp16, 16), zeta};

        // Print L(f) = S_phi / 2 for each source at the 4 GHz output
        const JitterEstimate jitter = estimate_jitter(parameters, codes);
        const LinearLoop loop = linearise(parameters, codes);
        std::printf("# corner %s, zeta %d, icp16 %d, gain %d, fc %.3f MHz, pm %.2f deg\n", parameters.corner.c_str(),
                    zeta, icp16, gain, loop.bandwidth_hz * 1e-6, loop.phase_margin_deg);
        const double ring_nodes = std::sqrt(std::max(0.0, jitter.ring_ps * jitter.ring_ps - jitter.ring_bias_ps * jitter.ring_bias_ps));
        std::printf("# jitter estimate 100 kHz to 125 MHz: total %.2f ps; ring nodes %.2f, ring bias %.2f, pump %.2f, "
                    "resistor %.2f, reference path %.2f\n",
                    jitter.total_ps, ring_nodes, jitter.ring_bias_ps, jitter.pump_ps, jitter.resistor_ps, jitter.reference_ps);
        std::printf("# run %s\n", parameters.run.c_str());
        auto dbc = [](double s) { return 10 * std::log10(std::max(s / 2, 1e-30)); };

        // Free-running ring at 1 MHz, its stages' own devices and its bias apart
        const double ring_hz = 16 * parameters.reference_hz;
        const FrequencyNoise node = ring_node_frequency_noise(parameters, ring_hz);
        const FrequencyNoise bias = ring_bias_frequency_noise(parameters, ring_hz);
        std::printf("# free-running ring at 1 MHz: %.1f dBc/Hz, stage nodes %.1f, bias %.1f\n",
                    dbc(ring_open_loop_noise(parameters, ring_hz, 1e6)), dbc(node.at(1e6) / 1e12), dbc(bias.at(1e6) / 1e12));
        std::printf("frequency_hz,ring_dbc,pump_dbc,resistor_dbc,reference_dbc,total_dbc,ring_open_dbc,ring_node_open_dbc,"
                    "ring_bias_open_dbc,ring_bias_dbc,ring_node_dbc\n");
        for (double f = 1e4; f <= 1.01e9; f *= std::pow(10.0, 0.05)) {
            const NoiseDensity density = output_phase_noise(parameters, codes, f);
            std::printf("%.6g,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f\n", f, dbc(density.ring),
                        dbc(density.pump), dbc(density.resistor), dbc(density.reference), dbc(density.total()),
                        dbc(ring_open_loop_noise(parameters, ring_hz, f)), dbc(node.at(f) / (f * f)),
                        dbc(bias.at(f) / (f * f)), dbc(density.ring_bias), dbc(density.ring - density.ring_bias));
        }
    } catch (const std::exception& error) {
        std::cerr << "pll_noise: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
