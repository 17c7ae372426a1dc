// Mismatch draw tests
#include <cmath>
#include <cstdlib>
#include <regex>
#include <string>
#include <vector>

#include <gtest/gtest.h>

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

TEST(Variation, NormalDrawsHaveZeroMeanAndUnitSigma) {
    Normal normal(7);
    double sum = 0, squares = 0;
    const int count = 20000;
    for (int k = 0; k < count; ++k) {
        const double value = normal.draw();
        sum += value;
        squares += value * value;
    }
    const double mean = sum / count;
    ASSERT_NEAR(mean, 0, 0.03) << "mean";
    ASSERT_NEAR(std::sqrt(squares / count - mean * mean), 1.0, 0.03) << "sigma";
}

TEST(Variation, ASeedRepeatsItsDrawsAndAnotherSeedDoesNot) {
    Normal first(3), again(3), other(4);
    const double value = first.draw();
    ASSERT_NEAR(again.draw(), value, 0) << "same seed";
    ASSERT_TRUE(std::fabs(other.draw() - value) > 1e-9) << "another seed gives another draw";
}

TEST(Variation, EachInstanceBelowABlockDrawsItsOwnOffsets) {
    const auto drawn = with_mismatch(two_stage, {"pair"}, 1, 0.015);
    const auto values = draws_in(drawn);
    ASSERT_TRUE(values.size() == 4) << "four devices drawn, got " + std::to_string(values.size());
    ASSERT_TRUE(values[0] != values[2] && values[1] != values[3]) << "the two stages differ";
    ASSERT_TRUE(drawn.find("Nq a a vss vss nmos_lvt l=20n nfin=1\n") != std::string::npos)
        << "a device outside the block is untouched";
    ASSERT_TRUE(drawn.find(".subckt pair ") != std::string::npos) << "the block keeps its name";
}

TEST(Variation, DrawsScaleWithSigma) {
    std::string wide = ".subckt wide a b\n";
    for (int k = 0; k < 400; ++k) wide += "Nm" + std::to_string(k) + " a b a a nmos_lvt l=20n nfin=1\n";
    wide += ".ends\n";
    for (const double sigma : {0.015, 0.030}) {
        const auto values = draws_in(with_mismatch(wide, {"wide"}, 11, sigma));
        double squares = 0;
        for (const double value : values) squares += value * value;
        ASSERT_NEAR(std::sqrt(squares / values.size()), sigma, 0.12 * sigma) << "sigma of the draws";
    }
}

TEST(Variation, AMissingBlockABadSigmaOrABrokenNetlistFails) {
    ASSERT_THROW(with_mismatch(two_stage, {"nothing"}, 1, 0.015), std::exception) << "missing block";
    ASSERT_THROW(with_mismatch(two_stage, {"pair"}, 1, NAN), std::exception) << "NaN sigma";
    ASSERT_THROW(with_mismatch(".subckt a x\nNn x x 0 0 nmos_lvt\n", {"a"}, 1, 0.015), std::exception) << "no .ends";
}

TEST(Variation, ACornerParameterMustBeANumber) {
    setenv("SIGNOFF_VTH_SIGMA", "0.015", 1);
    ASSERT_NEAR(corner_parameter("vth_sigma"), 0.015, 1e-15) << "vth_sigma";
    setenv("SIGNOFF_VTH_SIGMA", "0.015x", 1);
    ASSERT_THROW(corner_parameter("vth_sigma"), std::exception) << "garbled";
    setenv("SIGNOFF_VTH_SIGMA", "nan", 1);
    ASSERT_THROW(corner_parameter("vth_sigma"), std::exception) << "not finite";
    unsetenv("SIGNOFF_VTH_SIGMA");
    ASSERT_THROW(corner_parameter("vth_sigma"), std::exception) << "missing";
}
