// Device mismatch draws
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace pll {

// Standard normal draws by Box-Muller on std::mt19937, so that a seed gives
// the same sequence with every standard library.
class Normal {
public:
    explicit Normal(unsigned seed) : engine_(seed) {}
    double draw();

private:
    std::mt19937 engine_;
    bool spare_ready_ = false;
    double spare_ = 0;
};

// Returns the netlist with every kit device (name starting with N) below the
// named subcircuits given `delvtrand` = sigma times its own normal draw.
// Each subcircuit instance below a block becomes a copy of its own, so two
// instances draw independently; the blocks keep their names, so a deck that
// instantiates one block twice gives both the same draws. Throws when a
// block is not defined, or when the netlist nests a definition.
std::string with_mismatch(const std::string& netlist, const std::vector<std::string>& blocks, unsigned seed,
                          double sigma);

// A corner parameter handed over by the sign-off command as
// SIGNOFF_<NAME> (name upper-cased). Throws when it is missing or is not a
// finite number.
double corner_parameter(const std::string& name);

}  // namespace pll
