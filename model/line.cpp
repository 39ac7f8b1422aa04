#include "blocks.hpp"

#include <algorithm>

namespace model {

namespace {

// line_taps.sp measures the selectors from even tap 32 with no weight on the odd one
constexpr int bench_even_tap = 32;

std::string numbered(const char* stem, int index)
{
    return std::string(stem) + "_" + std::to_string(index);
}

}

int Code::position() const
{
    int low = std::min(even_tap, odd_tap);
    int high_weight = odd_tap > even_tap ? odd_weight : legs - odd_weight;
    return low * legs + high_weight;
}

Code Code::from_position(int position)
{
    if (position < 0 || position > taps * legs)
        throw Error("position " + std::to_string(position) + " is off the line");
    int low = std::min(position / legs, taps - 1);
    int toward_high = position - low * legs;
    Code code;
    if (low % 2 == 0) {
        code.even_tap = low;
        code.odd_tap = low + 1;
        code.odd_weight = toward_high;
    } else {
        code.odd_tap = low;
        code.even_tap = low + 1;
        code.odd_weight = legs - toward_high;
    }
    return code;
}

Line::Line(const Params& params)
{
    for (int k = 0; k <= taps; ++k) {
        tap_rise[k] = params.get(numbered("tap_rise", k));
        tap_fall[k] = params.get(numbered("tap_fall", k));
    }

    double cell_rise = params.get("cell_rise");
    double cell_fall = params.get("cell_fall");
    if (cell_rise <= 0 || cell_fall <= 0)
        throw Error("pi_steps: the interpolator inputs are not one cell apart");
    for (int w = 0; w <= legs; ++w) {
        share_rise[w] = (params.get(numbered("pi_rise", w)) - params.get("pi_rise_0")) / cell_rise;
        share_fall[w] = (params.get(numbered("pi_fall", w)) - params.get("pi_fall_0")) / cell_fall;
    }

    base_rise = params.get("out_rise") - tap_rise[bench_even_tap];
    base_fall = params.get("out_fall") - tap_fall[bench_even_tap];
}

double Line::tap(const Code& code, bool rising) const
{
    const auto& table = rising ? tap_rise : tap_fall;
    return std::min(table.at(code.even_tap), table.at(code.odd_tap));
}

double Line::delay(const Code& code, bool rising) const
{
    const auto& table = rising ? tap_rise : tap_fall;
    const auto& share = rising ? share_rise : share_fall;
    double even = table.at(code.even_tap);
    double odd = table.at(code.odd_tap);
    return (rising ? base_rise : base_fall) + even + (odd - even) * share.at(code.odd_weight);
}

}
