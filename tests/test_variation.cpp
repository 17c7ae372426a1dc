// Mismatch draw tests
#include <cmath>
#include <cstdlib>
#include <regex>
#include <string>
#include <vector>

#include "check.hpp"
#include "variation.hpp"

using namespace pll;

namespace {

std::vector<double> draws_in(const std::string& netlist) {
    static const std::regex pattern("delvtrand=([-+0-9.eE]+)");
    std::vector<double> values;
    for (auto match = std::sregex_iterator(netlist.begin(), netlist.end(), pattern); match != std::sregex_iterator();
         ++match)
        values.push_back(std::stod((*match)[1]));
    return values;
}

const std::string two_stage =
    "* two stages\n"
    ".subckt stage vdd vss in out\n"
    "Nn out in vss vss nmos_lvt l=20n nfin=2\n"
    "Np out in vdd vdd pmos_lvt l=20n\n+ nfin=3\n"
    ".ends\n"
    ".subckt pair vdd vss in out\n"
    "X1 vdd vss in mid stage\n"
    "X2 vdd vss mid out stage\n"
    "Cwire mid vss 0.15f\n"
    ".ends\n"
    ".subckt other vdd vss a\n"
    "Nq a a vss vss nmos_lvt l=20n nfin=1\n"
    ".ends\n";

}  // namespace

TEST_CASE("normal draws have zero mean and unit sigma") {
    Normal normal(7);
    double sum = 0, squares = 0;
    const int count = 20000;
    for (int k = 0; k < count; ++k) {
        const double value = normal.draw();
        sum += value;
        squares += value * value;
    }
    const double mean = sum / count;
    check::near(mean, 0, 0.03, "mean");
    check::near(std::sqrt(squares / count - mean * mean), 1.0, 0.03, "sigma");
}

TEST_CASE("a seed repeats its draws and another seed does not") {
    Normal first(3), again(3), other(4);
    const double value = first.draw();
    check::near(again.draw(), value, 0, "same seed");
    check::require(std::fabs(other.draw() - value) > 1e-9, "another seed gives another draw");
}

TEST_CASE("each instance below a block draws its own offsets") {
    const auto drawn = with_mismatch(two_stage, {"pair"}, 1, 0.015);
    const auto values = draws_in(drawn);
    check::require(values.size() == 4, "four devices drawn, got " + std::to_string(values.size()));
    check::require(values[0] != values[2] && values[1] != values[3], "the two stages differ");
    check::require(drawn.find("Nq a a vss vss nmos_lvt l=20n nfin=1\n") != std::string::npos,
                   "a device outside the block is untouched");
    check::require(drawn.find(".subckt pair ") != std::string::npos, "the block keeps its name");
}

TEST_CASE("draws scale with sigma") {
    std::string wide = ".subckt wide a b\n";
    for (int k = 0; k < 400; ++k) wide += "Nm" + std::to_string(k) + " a b a a nmos_lvt l=20n nfin=1\n";
    wide += ".ends\n";
    for (const double sigma : {0.015, 0.030}) {
        const auto values = draws_in(with_mismatch(wide, {"wide"}, 11, sigma));
        double squares = 0;
        for (const double value : values) squares += value * value;
        check::near(std::sqrt(squares / values.size()), sigma, 0.12 * sigma, "sigma of the draws");
    }
}

TEST_CASE("a missing block, a bad sigma or a broken netlist fails") {
    check::throws([] { with_mismatch(two_stage, {"nothing"}, 1, 0.015); }, "missing block");
    check::throws([] { with_mismatch(two_stage, {"pair"}, 1, NAN); }, "NaN sigma");
    check::throws([] { with_mismatch(".subckt a x\nNn x x 0 0 nmos_lvt\n", {"a"}, 1, 0.015); }, "no .ends");
}

TEST_CASE("a corner parameter must be a number") {
    setenv("SIGNOFF_VTH_SIGMA", "0.015", 1);
    check::near(corner_parameter("vth_sigma"), 0.015, 1e-15, "vth_sigma");
    setenv("SIGNOFF_VTH_SIGMA", "0.015x", 1);
    check::throws([] { corner_parameter("vth_sigma"); }, "garbled");
    setenv("SIGNOFF_VTH_SIGMA", "nan", 1);
    check::throws([] { corner_parameter("vth_sigma"); }, "not finite");
    unsetenv("SIGNOFF_VTH_SIGMA");
    check::throws([] { corner_parameter("vth_sigma"); }, "missing");
}
