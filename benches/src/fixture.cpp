// Bench circuits around the blocks
#include "fixture.hpp"

#include <sstream>

#include "spice.hpp"

namespace pll {

std::string oscillator_fixture(const Codes& codes, double control_offset, double ripple, double ripple_frequency) {
    std::ostringstream text;
    text.precision(10);
    text << ".param control_offset=" << control_offset << " ripple=" << ripple
         << " ripple_frequency=" << ripple_frequency << "\n"
         << code_word("gain", 8, codes.gain) << code_word("offset", 8, codes.offset)
         << code_word("band", 4, codes.band) << code_word("fast_settle", 1, 0);
    return text.str();
}

}  // namespace pll
